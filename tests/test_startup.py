import pytest

from analysis.startup import CASES, settle_time, startup_figures
from trim.ngspice import SimulationError


def test_settle_time_read_from_the_log():
    lines = ["Note: Starting dynamic gmin stepping", "settle_case_ms = 5.80092", "ngspice-45 done"]
    assert settle_time(lines, 3) == pytest.approx(5.80092)


@pytest.mark.parametrize("lines", [
    [],
    ["case 6 does not settle by the end of the run, not judged"],
    ["settle_case_ms = 4.1", "settle_case_ms = 4.2"],
    ["settle_case_ms = nan-ish"],
    ["settle_case_ms = -1"],
])
def test_settle_time_refuses_a_missing_or_garbled_value(lines):
    with pytest.raises(SimulationError):
        settle_time(lines, 6)


def test_worst_case_in_both_orders():
    rising = {case: float(case) for case in CASES}
    falling = {case: float(8 - case) for case in CASES}
    assert startup_figures(rising)["settle_ms"] == 7.0
    assert startup_figures(rising)["worst_case"] == 7
    assert startup_figures(falling)["settle_ms"] == 7.0
    assert startup_figures(falling)["worst_case"] == 1
    assert startup_figures(rising)["case3_ms"] == 3.0


def test_a_missing_case_gives_no_figure():
    settle = {case: 1.0 for case in CASES if case != 4}
    with pytest.raises(SimulationError):
        startup_figures(settle)
