from pathlib import Path

import pytest

from crossings import run

OP_FIGURES = ["carrier_a_ut", "carrier_b_ut", "vx_v"]


def test_figures_from_log():
    log = "Circuit: x\ncarrier_a_ut = -1.52186\n peak  =  1.2e-09 at=  1.0e+03\nvx_v = 0.547769\n"
    assert run.read_figures(log) == {"carrier_a_ut": "-1.52186", "vx_v": "0.547769"}


def test_complete_run_passes():
    figures = {"carrier_a_ut": "-1.5", "carrier_b_ut": "-1.3", "vx_v": "0.55"}
    assert run.judge_run("", figures, OP_FIGURES, 0) == ""


def test_missing_figure_fails():
    figures = {"carrier_a_ut": "-1.5", "vx_v": "0.55"}
    assert run.judge_run("", figures, OP_FIGURES, 0) == "no figure carrier_b_ut"


@pytest.mark.parametrize("text", ["nan", "$&carrier_b", "-1.3e"])
def test_garbled_figure_fails(text):
    figures = {"carrier_a_ut": "-1.5", "carrier_b_ut": text, "vx_v": "0.55"}
    assert run.judge_run("", figures, OP_FIGURES, 0).startswith("garbled figure carrier_b_ut")


def test_ngspice_error_fails_with_its_line():
    log = "carrier_a_ut = -1.5\nError: no such vector xdut.outb\n"
    assert run.judge_run(log, {"carrier_a_ut": "-1.5"}, OP_FIGURES, 0) == "Error: no such vector xdut.outb"


def test_dead_operating_point_fails():
    log = "carrier_a_ut = -1.2\ncarrier_b_ut = -1.61\ndead operating point, no figure\n"
    assert run.judge_run(log, {}, ["thd_pct"], 1) == "dead operating point, no figure"


def test_exit_status_alone_fails():
    assert run.judge_run("", {"thd_pct": "0.5"}, ["thd_pct"], 1) == "exit status 1"


def test_code_is_set():
    deck = "Title\n.param code=16 ipk=0 fsig=1k\n.include $ROOT/benches/fixture.inc\n"
    composed = run.compose_deck(deck, "* header\n", Path("/run/cells.spice"), Path("/project"), code=31)
    assert composed.splitlines() == [
        "Title",
        "* header",
        ".include /run/cells.spice",
        ".param code=31 ipk=0 fsig=1k",
        ".include /project/benches/fixture.inc",
    ]


def test_deck_without_code_fails():
    with pytest.raises(run.CrossingError, match="found 0"):
        run.set_code("Title\n.param ipk=0\n", 0)


def test_cap_crossing_keeps_typical_passives():
    config = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}]}
    crossing = run.Crossing("tt_cap_wcs", "tt", {"cap": "wcs"}, ("op",))
    settings = run.corner_settings(config, crossing)
    text = run.header(settings, "gmin=1e-15", Path("/models"))
    assert ".lib /models/cornerCAP.lib cap_wcs" in text
    assert ".lib /models/cornerRES.lib res_typ" in text
    assert ".lib /models/cornerHBT.lib hbt_typ" in text
    assert ".lib /models/cornerMOSlv.lib mos_tt" in text
    assert text.endswith(".option seed=1 gmin=1e-15\n.temp 27\n.param vdd=1.2\n")


def test_unknown_corner_fails():
    with pytest.raises(run.CrossingError, match="no corner"):
        run.corner_settings({"corner": []}, run.Crossing("x", "slow_hot", {}, ("op",)))


def test_every_crossing_names_real_benches():
    config = run.load_config()
    benches = {bench["name"] for bench in config["bench"]}
    corners = {corner["name"] for corner in config["corner"]}
    for crossing in run.CROSSINGS:
        assert crossing.corner in corners
        assert set(crossing.benches) <= benches
    assert run.expected_figures(config, "trim_dac") == ["monotonic", "ratio_31_0"]


def test_a_cell_with_its_own_schematic_list():
    config = {
        "library": {"cells": ["bias", "resonator"], "schematic": "ip/{cell}.spice"},
        "cell": [{"name": "resonator", "schematic": ["ip/resonator.spice", "ip/integrator.spice"]}],
    }
    names = [path.name for path in run.schematic_files(config)]
    assert names == ["bias.spice", "resonator.spice", "integrator.spice"]


def test_a_drawn_cell_runs_from_its_extraction(tmp_path):
    config = {
        "library": {"cells": ["bias", "resonator"], "schematic": "ip/{cell}.spice"},
        "cell": [{"name": "resonator", "layout": "build/layout/resonator.gds"}],
    }
    with pytest.raises(run.CrossingError, match="no extraction of resonator"):
        run.schematic_files(config, extracted=tmp_path)
    (tmp_path / "resonator.spice").write_text("* extracted\n")
    paths = run.schematic_files(config, extracted=tmp_path)
    assert [path.name for path in paths] == ["bias.spice", "resonator.spice"]
    assert paths[1].parent == tmp_path
