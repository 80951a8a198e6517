import csv
from pathlib import Path

import numpy as np
import pytest

from trim.procedure import SweepError, measure_resonance, read_sweep, search_code

CASES = Path(__file__).parent / "cases"
BENCH_GRID = np.logspace(np.log10(300.0), np.log10(3500.0), 854)


def bandpass(frequency, centre_hz, q):
    return 1.0 / np.sqrt(1.0 + q * q * (frequency / centre_hz - centre_hz / frequency) ** 2)


def read_family(name):
    with open(CASES / name) as table:
        rows = list(csv.DictReader(table))
    return {int(row["code"]): (float(row["fc_hz"]), float(row["q"])) for row in rows}


def trim_family(name):
    family = read_family(name)
    measured = []

    def measure(code):
        measured.append(code)
        centre_hz, q = family[code]
        return measure_resonance(BENCH_GRID, bandpass(BENCH_GRID, centre_hz, q))

    return search_code(measure), family, measured


# MEASUREMENT

def test_exact_bandpass():
    resonance = measure_resonance(*read_sweep(CASES / "bandpass_exact.txt"))
    assert resonance.centre_hz == pytest.approx(1187.3, rel=0.005)
    assert resonance.q == pytest.approx(2.37, rel=0.005)
    assert resonance.peak == pytest.approx(0.83, rel=0.005)
    assert resonance.low_hz < 1187.3 < resonance.high_hz
    assert np.sqrt(resonance.low_hz * resonance.high_hz) == pytest.approx(1187.3, rel=0.005)


def test_centre_between_grid_points():
    grid = np.logspace(np.log10(300.0), np.log10(3500.0), 86)
    resonance = measure_resonance(grid, bandpass(grid, 1013.7, 2.0))
    assert resonance.centre_hz == pytest.approx(1013.7, rel=0.001)


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_truncated.txt", "truncated"),
        ("garbled_nan.txt", "NaN"),
        ("garbled_nonmonotonic.txt", "not strictly increasing"),
        ("garbled_edge_peak.txt", "edge of the sweep"),
    ],
)
def test_bad_sweep_fails(name, message):
    with pytest.raises(SweepError, match=message):
        measure_resonance(*read_sweep(CASES / name))


def test_missing_file_fails():
    with pytest.raises(SweepError, match="not found"):
        read_sweep(CASES / "no_such_sweep.txt")


def test_text_in_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 3.0e+02  1.0e-01 \n 3.1e+02  peak \n")
    with pytest.raises(SweepError, match="not a number"):
        read_sweep(path)


# CODE SEARCH

def test_typical_family_picks_known_code():
    result, family, measured = trim_family("family_typical.csv")
    assert result.code == 14
    assert result.error_pct == pytest.approx(-0.68, abs=0.005)
    assert result.resonances[14].q == pytest.approx(2.0, rel=0.005)
    assert measured[0] == 16
    assert len(measured) <= 7


def test_closer_code_below_target():
    result, family, measured = trim_family("family_lower_closer.csv")
    assert result.code == 19
    assert result.centre_hz < 1000.0
    assert result.error_pct == pytest.approx(-0.30, abs=0.005)
    assert result.resonances[19].q == pytest.approx(family[19][1], rel=0.005)


def test_closer_code_above_target():
    result, family, measured = trim_family("family_upper_closer.csv")
    assert result.code == 10
    assert result.centre_hz > 1000.0
    assert result.error_pct == pytest.approx(0.20, abs=0.005)


def test_backward_step_at_carry():
    result, family, measured = trim_family("family_carry_step.csv")
    assert result.code == 15
    assert result.error_pct == pytest.approx(0.10, abs=0.005)
    assert {15, 16, 17} <= set(measured)
