import math

import numpy as np
import pytest

from analysis.loopgain import LoopGainError, loop_gain, phase_margin, raw_vector, read_raw

FREQUENCY = np.logspace(1, 8, 141)


def poles(frequency, dc_gain, *corners):
    gain = np.full(frequency.shape, dc_gain, dtype=complex)
    for corner in corners:
        gain /= 1.0 + 1j * frequency / corner
    return gain


def unity_frequency(dc_gain, *corners):
    low, high = 1e-3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(poles(np.array([middle]), dc_gain, *corners)[0]) > 1.0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def expected_margin(dc_gain, *corners):
    unity = unity_frequency(dc_gain, *corners)
    return unity, 180.0 - sum(math.degrees(math.atan(unity / corner)) for corner in corners)


# PHASE MARGIN

def test_two_pole_loop():
    unity, margin = expected_margin(1000.0, 100.0, 1e6)
    result = phase_margin(FREQUENCY, poles(FREQUENCY, 1000.0, 100.0, 1e6))
    assert result.phase_margin_deg == pytest.approx(margin, abs=1.0)
    assert result.unity_hz == pytest.approx(unity, rel=0.02)
    assert result.dc_gain_db == pytest.approx(60.0, abs=0.05)
    assert len(result.crossings) == 1


def test_two_pole_loop_at_45_degrees():
    unity = 1e5
    second = unity / math.tan(math.radians(135.0 - math.degrees(math.atan(unity / 10.0))))
    dc_gain = abs((1 + 1j * unity / 10.0) * (1 + 1j * unity / second))
    result = phase_margin(FREQUENCY, poles(FREQUENCY, dc_gain, 10.0, second))
    assert result.phase_margin_deg == pytest.approx(45.0, abs=1.0)
    assert result.unity_hz == pytest.approx(unity, rel=0.02)


def test_lag_past_180_degrees_gives_a_negative_margin():
    unity, margin = expected_margin(1000.0, 1e3, 1e3, 1e3)
    assert margin < -60.0
    result = phase_margin(FREQUENCY, poles(FREQUENCY, 1000.0, 1e3, 1e3, 1e3))
    assert result.phase_margin_deg == pytest.approx(margin, abs=1.0)


def test_positive_feedback_is_not_a_margin():
    _, margin = expected_margin(1000.0, 100.0, 1e6)
    result = phase_margin(FREQUENCY, -poles(FREQUENCY, 1000.0, 100.0, 1e6))
    assert result.phase_margin_deg == pytest.approx(margin - 180.0, abs=1.0)


def test_whole_turns_below_the_crossing_are_ignored():
    gain = poles(FREQUENCY, 1000.0, 100.0, 1e6)
    turn = np.exp(1j * np.radians(np.interp(np.log10(FREQUENCY), [2.5, 3.5], [0.0, 360.0])))
    _, margin = expected_margin(1000.0, 100.0, 1e6)
    assert phase_margin(FREQUENCY, gain * turn).phase_margin_deg == pytest.approx(margin, abs=1.0)


def test_crossing_between_samples_either_side_of_180_degrees():
    decades = np.log10(FREQUENCY)
    gain_db = -40.0 * (decades - 3.52)
    phase = -179.5 - 20.0 * (decades - 3.52)
    gain = 10.0 ** (gain_db / 20.0) * np.exp(1j * np.radians(phase))
    result = phase_margin(FREQUENCY, gain)
    assert result.unity_hz == pytest.approx(10**3.52, rel=1e-6)
    assert result.phase_margin_deg == pytest.approx(0.5, abs=1e-6)


def two_crossings(first_margin, second_margin):
    decades = np.log10(FREQUENCY)
    gain_db = -20.0 + 40.0 * (0.5 - np.abs(decades - 4.0)) + 20.0
    phase = np.interp(decades, [3.5, 4.5], [first_margin - 180.0, second_margin - 180.0])
    return 10.0 ** (gain_db / 20.0) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_worst_of_two_crossings(first, second):
    result = phase_margin(FREQUENCY, two_crossings(first, second))
    assert [crossing[0] for crossing in result.crossings] == pytest.approx([10**3.5, 10**4.5], rel=1e-6)
    assert [crossing[1] for crossing in result.crossings] == pytest.approx([first, second], abs=1e-6)
    assert result.phase_margin_deg == pytest.approx(30.0, abs=1e-6)
    assert result.unity_hz == pytest.approx(10**3.5 if first < second else 10**4.5, rel=1e-6)


def test_gain_below_unity_has_no_crossing():
    gain = poles(FREQUENCY, 0.5, 1e4)
    result = phase_margin(FREQUENCY, gain)
    assert result.phase_margin_deg == 180.0
    assert result.unity_hz is None
    assert result.dc_gain_db == pytest.approx(20 * math.log10(abs(gain[0])), abs=1e-9)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(0.5), abs=1e-3)


def test_gain_above_unity_at_the_end_raises():
    with pytest.raises(LoopGainError, match="above unity at the end of the sweep"):
        phase_margin(FREQUENCY, poles(FREQUENCY, 1e12, 100.0))


# DOUBLE INJECTION

def probe_runs(frequency, transconductance, output, load, across):
    # Drive node a, gate node b, probe from a to b, an admittance across the probe.
    drive, gate, current = [], [], []
    for gm, ya, yb, yf in zip(transconductance, output, load, across):
        system = np.array([
            [ya + yf, gm - yf, 1.0],
            [-yf, yb + yf, -1.0],
            [1.0, -1.0, 0.0],
        ])
        voltage_run = np.linalg.solve(system, [0.0, 0.0, 1.0])
        current_run = np.linalg.solve(system, [1.0, 0.0, 0.0])
        drive.append(voltage_run[0])
        gate.append(voltage_run[1])
        current.append(current_run[2])
    return np.array(drive), np.array(gate), np.array(current)


def test_double_injection_recovers_the_loop_gain():
    s = 2j * np.pi * FREQUENCY
    transconductance = 1e-3 / (1 + s / (2 * np.pi * 1e6))
    output = 1e-6 + s * 1e-12
    load = 1e-7 + s * 3e-12
    across = s * 0.2e-12
    drive, gate, current = probe_runs(FREQUENCY, transconductance, output, load, across)

    expected = transconductance / (output + load)
    measured = loop_gain(FREQUENCY, drive, gate, current)
    np.testing.assert_allclose(measured, expected, rtol=1e-9)

    # Either injection alone is off where the two sides load each other.
    alone = -drive / gate
    assert np.max(np.abs(alone / expected - 1)) > 0.05


def test_double_injection_sign():
    s = 2j * np.pi * FREQUENCY
    drive, gate, current = probe_runs(FREQUENCY, np.full(s.shape, 1e-3), 1e-6 + s * 1e-12, 1e-7 + s * 1e-12, 0 * s)
    gain = loop_gain(FREQUENCY, drive, gate, current)
    assert gain[0].real == pytest.approx(1e-3 / 1.1e-6, rel=1e-6)
    assert phase_margin(FREQUENCY, gain).phase_margin_deg == pytest.approx(90.0, abs=1.0)


# BAD INPUT

@pytest.mark.parametrize(
    "frequency, gain, message",
    [
        ([], [], "empty"),
        ([10.0], [1.0], "single point"),
        ([10.0, 20.0, 15.0, 40.0], [2.0, 1.5, 1.0, 0.5], "not increasing at point 2"),
        ([10.0, 20.0, 20.0, 40.0], [2.0, 1.5, 1.0, 0.5], "not increasing"),
        ([0.0, 20.0, 30.0], [2.0, 1.0, 0.5], "must be positive"),
        ([10.0, np.nan, 30.0], [2.0, 1.0, 0.5], "not finite"),
        ([10.0, 20.0, 30.0], [2.0, np.nan, 0.5], "gain is not finite at 1 points, the first at 20 Hz"),
        ([10.0, 20.0, 30.0], [2.0, 1.0], "gain has 2 points for 3 frequencies"),
        ([10.0, 20.0, 30.0], [2.0, 0.0, 0.5], "zero at 20 Hz"),
        ([10.0, 20.0, 30.0], ["2", "x", "0.5"], "gain holds values that are not numbers"),
        ([[10.0, 20.0], [30.0, 40.0]], [2.0, 1.0], "2 dimensions"),
    ],
)
def test_bad_sweep_raises(frequency, gain, message):
    with pytest.raises(LoopGainError, match=message):
        phase_margin(frequency, gain)


def test_bad_injection_raises():
    frequency = [10.0, 20.0, 30.0]
    with pytest.raises(LoopGainError, match="probe_current is not finite"):
        loop_gain(frequency, [1.0, 1.0, 1.0], [-0.01, -0.01, -0.01], [1e-5, np.inf, 1e-5])
    with pytest.raises(LoopGainError, match="does not appear across the probe"):
        loop_gain(frequency, [1.0, 1.0, 1.0], [-0.01, 1.0, -0.01], [1e-5, 1e-5, 1e-5])
    with pytest.raises(LoopGainError, match="gate_voltage is empty|empty"):
        loop_gain([], [], [], [])


# RAW FILES

# ngspice ascii raw output of a resistor divider and a three-point sweep, written by
# each test into its own folder.
AC_RAW = 'Title: * tian check\nDate: Sun Dec 20 17:26:34  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 3\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tv(f)\tvoltage\n\t2\tv(fg)\tvoltage\nValues:\n 0\t1.000000000000000e+02,0.000000000000000e+00\n\t9.990010987897602e-01,-6.251203857306537e-07\n\t-9.989012102398220e-04,-6.251203857306537e-07\n\n 1\t1.000000000000000e+03,0.000000000000000e+00\n\t9.990010986343926e-01,-6.251203853406006e-06\n\t-9.989013656074297e-04,-6.251203853406006e-06\n\n 2\t1.000000000000000e+04,0.000000000000000e+00\n\t9.990010830976049e-01,-6.251203463353007e-05\n\t-9.989169023950639e-04,-6.251203463353007e-05\n\n'

OP_RAW = 'Title: * divider\nDate: Sun Dec 20 17:26:35  2026\nCommand: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970\nPlotname: Operating Point\nFlags: real\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\n\t2\ti(v1)\tcurrent\nValues:\n 0\t1.200000000000000e+00\n\t9.000000000000001e-01\n\t-2.999999999999999e-04\n\n'


def raw_file(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_ac_raw(tmp_path):
    vectors = read_raw(raw_file(tmp_path, "loop_ac.raw", AC_RAW))
    assert list(vectors) == ["frequency", "v(f)", "v(fg)"]
    np.testing.assert_allclose(vectors["frequency"].real, [100.0, 1e3, 1e4])
    assert vectors["v(fg)"][1] == pytest.approx(-9.989013656074297e-04 - 6.251203853406006e-06j)


def test_read_op_raw(tmp_path):
    vectors = read_raw(raw_file(tmp_path, "loop_op.raw", OP_RAW))
    assert vectors["v(b)"][0] == pytest.approx(0.9)
    assert raw_vector(vectors, "I(V1)")[0] == pytest.approx(-3e-4)
    with pytest.raises(LoopGainError, match="no vector v\\(c\\)"):
        raw_vector(vectors, "v(c)", "loop_op.raw")


def garble(tmp_path, edit):
    path = tmp_path / "garbled.raw"
    path.write_text(edit(AC_RAW))
    return path


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text[: text.index("Values:") + 40], "value fields"),
        (lambda text: text[: text.index("\t2\tv(fg)")], "cut short"),
        (lambda text: text.replace("9.990010986343926e-01", "abc"), "not a number"),
        (lambda text: text.replace(" 1\t1.0", " 2\t1.0"), "out of order"),
        (lambda text: text.replace("No. Points: 3", "No. Points: x"), "not an ngspice ascii raw file"),
        (lambda text: "", "not an ngspice ascii raw file"),
    ],
)
def test_garbled_raw_raises(tmp_path, edit, message):
    with pytest.raises(LoopGainError, match=message):
        read_raw(garble(tmp_path, edit))


def test_nan_in_raw_reaches_the_checks(tmp_path):
    path = garble(tmp_path, lambda text: text.replace("-9.989169023950639e-04", "nan"))
    vectors = read_raw(path)
    with pytest.raises(LoopGainError, match="gate_voltage is not finite at 1 points, the first at 10000 Hz"):
        loop_gain(vectors["frequency"].real, vectors["v(f)"], vectors["v(fg)"], np.ones(3) * 1e-5)


def test_missing_raw_raises(tmp_path):
    with pytest.raises(LoopGainError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
