import re
from pathlib import Path

import pytest

from analysis.startup import CASE_BODY, CASES, RETRY_PATTERN, case_deck, settle_time, startup_figures
from trim.ngspice import BenchFiles, SimulationError, run_batch

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.inc"


# SETTLING TIME

def test_settle_time_read_from_the_log():
    lines = ["Note: Starting dynamic gmin stepping", "settle_case_ms = 5.80092", "ngspice-45 done"]
    assert settle_time(lines, 3) == pytest.approx(5.80092)


@pytest.mark.parametrize("lines", [
    [],
    ["case 6 does not settle by the end of the run, not judged"],
    ["settle_case_ms = 4.1", "settle_case_ms = 4.2"],
    ["settle_case_ms = nan-ish"],
    ["settle_case_ms = nan"],
    ["settle_case_ms = inf"],
    ["settle_case_ms = -1"],
    ["settle_case_ms ="],
])
def test_settle_time_refuses_a_missing_or_garbled_value(lines):
    with pytest.raises(SimulationError):
        settle_time(lines, 6)


# WORST CASE

def test_twelve_cases():
    assert CASES == tuple(range(1, 13))


def test_worst_case_in_both_orders():
    rising = {case: float(case) for case in CASES}
    falling = {case: float(13 - case) for case in CASES}
    assert startup_figures(rising)["settle_ms"] == 12.0
    assert startup_figures(rising)["worst_case"] == 12
    assert startup_figures(falling)["settle_ms"] == 12.0
    assert startup_figures(falling)["worst_case"] == 1
    assert startup_figures(rising)["case3_ms"] == 3.0
    assert startup_figures(rising)["case10_ms"] == 10.0


def test_worst_case_among_the_asymmetric_starts():
    settle = {case: 4.0 for case in CASES}
    settle[9] = 17.5
    figures = startup_figures(settle)
    assert figures["settle_ms"] == 17.5
    assert figures["worst_case"] == 9
    assert sorted(key for key in figures if key.startswith("case")) == sorted(f"case{case}_ms" for case in CASES)


@pytest.mark.parametrize("left_out", [4, 8, 12])
def test_a_missing_case_gives_no_figure(left_out):
    settle = {case: 1.0 for case in CASES if case != left_out}
    with pytest.raises(SimulationError):
        startup_figures(settle)


# CASE DECK

def test_case_deck(tmp_path):
    files = BenchFiles(tmp_path / "header.spice", tmp_path / "cells.spice", ROOT / "ip", FIXTURE, tmp_path)
    path = case_deck(files, 11)
    assert path == tmp_path / "startup_case11.sp"
    lines = path.read_text().splitlines()
    assert lines[0] == "* wailog start-up case 11"
    assert ".param code=16 ipk=0 fsig=1k case=11" in lines
    assert lines[-2:] == [f".include {CASE_BODY}", ".end"]


def test_the_deck_body_knows_every_case():
    text = CASE_BODY.read_text()
    assert "if $case le 5" in text
    branches = [int(number) for number in re.findall(r"^if \$case eq (\d+)$", text, re.MULTILINE)]
    assert branches == list(range(6, 13))
    assert "(1 to 12)" in text.splitlines()[0]


def test_the_deck_body_holds_the_capacitor_nodes_only():
    lines = CASE_BODY.read_text().splitlines()
    assert not [line for line in lines if line.lower().startswith((".ic", ".nodeset"))]
    holds = [line.split()[:3] for line in lines if line.startswith("Bhold")]
    assert holds == [["Bhold_a", "xdut.xcore.xa_cap", "0"], ["Bhold_b", "xdut.xcore.xb_cap", "0"]]


# BIAS GENERATOR
# The fixture's own source line, run alone into 1 Ohm at 27 C where its PTAT current is 20 nA.

def bias_deck(tmp_path, late: str, ramp: str, times: dict) -> Path:
    source = [line for line in FIXTURE.read_text().splitlines() if line.startswith("Bbias ")]
    assert len(source) == 1
    lines = [
        "* bias generator alone",
        f".param late={late} bias_ramp={ramp}",
        "Vdut vdut 0 0",
        source[0],
        "Rload ibias 0 1",
        ".control",
        "set num_threads=1",
        "op",
        "print v(ibias)",
        "tran 1u 5m 0 1u",
        *[f"meas tran {name} find v(ibias) at={time}" for name, time in times.items()],
        ".endc",
        ".end",
    ]
    path = tmp_path / "bias.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(lines, name: str) -> float:
    values = [float(match.group(1)) for match in (re.match(rf"^{name}\s*=\s*(\S+)", line.strip()) for line in lines)
              if match]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


@pytest.mark.parametrize("late, ramp, expected", [
    ("0", "0", {"op": 1.0, "at_2m": 1.0}),
    ("1m", "0", {"op": 0.0, "at_0p99m": 0.0, "at_1p01m": 1.0}),
    ("1m", "0.1m", {"op": 0.0, "at_0p99m": 0.0, "at_1p05m": 0.5, "at_1p2m": 1.0}),
    ("1m", "3m", {"op": 0.0, "at_0p99m": 0.0, "at_2p5m": 0.5, "at_4p5m": 1.0}),
])
def test_bias_generator_step_and_ramp(tmp_path, late, ramp, expected):
    times = {name: name[3:].replace("p", ".") for name in expected if name != "op"}
    lines = run_batch(bias_deck(tmp_path, late, ramp, times))
    for name, fraction in expected.items():
        value = measured(lines, "v\\(ibias\\)" if name == "op" else name)
        assert value == pytest.approx(fraction * 20e-9, abs=1e-12), name


def test_only_the_retried_stop_is_tolerated():
    assert RETRY_PATTERN.search("tran simulation(s) aborted")
    assert not RETRY_PATTERN.search("Error: measure  outa_end  find(AT) : out of interval")
    assert not RETRY_PATTERN.search("case 2 stops early at 0.002 s, not judged")
