import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.deck import DESIGN_PARAMETERS, model_subckt

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CODES = (16, 0, 31)

F0_DESIGN = 1101.7      # Hz at code 16, 27 C and 20 nA into IBIAS
Q_DESIGN = 2.0
GAIN_DESIGN = 0.8


def channel_deck(run: Path) -> str:
    models = KIT / "models"
    sweeps = []
    for code in CODES:
        sweeps += [
            f"alterparam code={code}",
            "reset",
            "op",
            "let ipin = 20e-9 + (v(vdut) - v(ibias))/1e9",
            f'echo "ipin_{code} = $&ipin"',
            "ac dec 500 200 5k",
            f"wrdata {run / f'ac_{code}.txt'} mag(i(Vmeas)) ph(i(Vmeas))",
            "destroy all",
        ]
    lines = [
        "* wailog model test",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".option gmin=1e-15 abstol=1e-12 reltol=1e-4 method=gear",
        ".temp 27",
        ".param vdd=1.2",
        model_subckt(DESIGN_PARAMETERS).rstrip(),
        f".include {ROOT / 'ip' / 'conveyor.spice'}",
        ".param code=16 ipk=0 fsig=1k",
        f".include {ROOT / 'benches' / 'fixture.inc'}",
        ".control",
        "set num_threads=1",
        *sweeps,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def resonance(path: Path) -> tuple[float, float, float, float]:
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 4 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: no usable sweep")
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
    peak = int(np.argmax(gain))
    if peak in (0, len(gain) - 1):
        raise ValueError(f"{path.name}: peak at the edge of the sweep")

    # PEAK BY PARABOLA IN LOG F
    a, b, c = np.polyfit(np.log(frequency[peak - 1:peak + 2]), gain[peak - 1:peak + 2], 2)
    log_f0 = -b / (2 * a)
    f0 = math.exp(log_f0)
    top = float(np.polyval([a, b, c], log_f0))

    # -3 DB BANDWIDTH
    half = top / math.sqrt(2)
    if gain[0] >= half or gain[-1] >= half:
        raise ValueError(f"{path.name}: a band edge lies outside the sweep")
    low = np.interp(half, gain[:peak + 1], frequency[:peak + 1])
    high = np.interp(-half, -gain[peak:], frequency[peak:])
    return f0, top, f0 / (high - low), math.degrees(phase[peak])


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    run = tmp_path_factory.mktemp("model")

    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "wailog_channel.va"), "-o", str(run / "wailog_channel.osdi")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    # ngspice reads .spiceinit from the run folder, so the kit's models and ours load there
    spiceinit = (KIT / ".spiceinit").read_text()
    (run / ".spiceinit").write_text(spiceinit + f"\nosdi {run / 'wailog_channel.osdi'}\n")
    (run / "channel.sp").write_text(channel_deck(run))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=run, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "channel.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"error|could not|cannot|no such", log, re.IGNORECASE), log[-2000:]

    pin_currents = {int(code): float(value) for code, value in re.findall(r"ipin_(\d+) = (\S+)", log)}
    assert set(pin_currents) == set(CODES), log[-2000:]
    return {code: (resonance(run / f"ac_{code}.txt"), pin_currents[code]) for code in CODES}


# SMALL SIGNAL

def test_centre_frequency(sweeps):
    (f0, *_), pin_current = sweeps[16]
    # The fixture's 1 GOhm adds about 0.5 nA to the 20 nA source, and every bias scales with it.
    assert 20e-9 <= pin_current <= 21.2e-9
    assert f0 == pytest.approx(F0_DESIGN * pin_current / 20e-9, rel=5e-3)


def test_trim_span(sweeps):
    assert sweeps[31][0][0] / sweeps[0][0][0] == pytest.approx(59 / 28, rel=5e-3)


def test_quality_factor(sweeps):
    assert sweeps[16][0][2] == pytest.approx(Q_DESIGN, rel=0.03)


def test_peak_gain(sweeps):
    assert sweeps[16][0][1] == pytest.approx(GAIN_DESIGN, rel=0.03)


# A swapped output, input or damping sign leaves the magnitude alone and turns the phase at the peak by 180 degrees.
def test_phase_at_peak(sweeps):
    for code in CODES:
        assert abs(sweeps[code][0][3]) < 10


# SWEEP READER

def test_sweep_with_edge_peak_fails(tmp_path):
    frequency = np.logspace(np.log10(200), np.log10(5000), 400)
    path = tmp_path / "rising.txt"
    np.savetxt(path, np.column_stack([frequency, frequency / 5000, frequency, 0 * frequency]))
    with pytest.raises(ValueError, match="edge"):
        resonance(path)


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1000 0.8 1000 0\n1010 0.79 1010 0\n")
    with pytest.raises(ValueError, match="no usable sweep"):
        resonance(path)


# WRAPPER

def test_wrapper_names_every_parameter():
    text = model_subckt(DESIGN_PARAMETERS)
    card = text.splitlines()[0].split()
    assert card[:3] == [".model", "wailog_va", "wailog_channel"]
    assert [item.split("=")[0] for item in card[3:]] == list(DESIGN_PARAMETERS)
    assert "N1 VDD VSS IIN IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IOUT wailog_va" in text


def test_wrapper_rejects_missing_parameter():
    parameters = dict(DESIGN_PARAMETERS)
    del parameters["r_q"]
    with pytest.raises(ValueError, match="r_q"):
        model_subckt(parameters)


def test_wrapper_rejects_unknown_parameter():
    with pytest.raises(ValueError, match="r_qq"):
        model_subckt(dict(DESIGN_PARAMETERS, r_qq=0.6))
