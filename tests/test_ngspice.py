import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from trim.ngspice import BenchFiles, ChannelSession, SimulationError, channel_deck, sweep_commands

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
HAVE_NGSPICE = shutil.which("ngspice") is not None and MODELS.is_dir()
HAVE_CHANNEL = (ROOT / "ip" / "wailog_channel.spice").is_file() and (ROOT / "ip" / "resonator.spice").is_file()


LEAF_CELLS = ("bias", "trim_dac", "conveyor", "integrator", "resonator", "out_mirror")


def bench_files(tmp_path, header, ip_dir=ROOT / "ip", run="run"):
    netlist = tmp_path / "cells.spice"
    if not netlist.exists():
        cells = [ROOT / "ip" / f"{cell}.spice" for cell in LEAF_CELLS]
        netlist.write_text("".join(path.read_text() + "\n" for path in cells if path.is_file()))
    return BenchFiles(header, netlist, ip_dir, ROOT / "benches" / "fixture.inc", tmp_path / run, 27.0)


def mismatch_header(tmp_path, seed):
    sections = [
        ("cornerMOSlv.lib", "mos_tt_mismatch"),
        ("cornerMOShv.lib", "mos_tt_mismatch"),
        ("cornerRES.lib", "res_typ_mismatch"),
        ("cornerCAP.lib", "cap_typ_mismatch"),
        ("cornerHBT.lib", "hbt_typ_mismatch"),
        ("cornerDIO.lib", "dio_tt"),
    ]
    lines = [f".lib {MODELS / name} {section}" for name, section in sections]
    lines += [f".option seed={seed} gmin=1e-15 abstol=1e-12 reltol=1e-4 method=gear", ".temp 27", ".param vdd=1.2"]
    header = tmp_path / f"header_{seed}.spice"
    header.write_text("* tt with mismatch\n" + "\n".join(lines) + "\n")
    return header


# DECK

def test_deck_layout(tmp_path):
    files = bench_files(tmp_path, tmp_path / "header.spice")
    lines = channel_deck(files, "wailog search", 5, sweep_commands("out.txt", 70.0)).splitlines()
    assert lines[0] == "* wailog search"
    assert lines[1:4] == [
        f".include {files.header}",
        f".include {files.netlist}",
        f".include {ROOT / 'ip' / 'wailog_channel.spice'}",
    ]
    assert lines[4] == ".param code=5 ipk=0 fsig=1k"
    assert lines[5] == f".include {files.fixture}"
    assert lines[6:8] == [".control", "set num_threads=1"]
    assert "option temp=70" in lines
    assert "wrdata out.txt mag(i(Vmeas))" in lines
    assert lines[-2:] == [".endc", ".end"]


# SIMULATION

@pytest.mark.skipif(not HAVE_NGSPICE, reason="needs ngspice and the IHP models")
def test_missing_channel_netlist_fails(tmp_path):
    files = bench_files(tmp_path, mismatch_header(tmp_path, 1), ip_dir=tmp_path / "missing")
    with pytest.raises(SimulationError, match="Could not find include file"):
        ChannelSession(files, "search", 16)


@pytest.mark.skipif(not (HAVE_NGSPICE and HAVE_CHANNEL), reason="needs ngspice, the IHP models and the channel netlist")
def test_mismatch_draw_kept_across_codes(tmp_path):
    files = bench_files(tmp_path, mismatch_header(tmp_path, 3))
    with ChannelSession(files, "search", 16) as session:
        in_session = session.sweep(8)
        session.check_repeat(16)

    fresh_files = bench_files(tmp_path, files.header, run="fresh")
    with ChannelSession(fresh_files, "fresh", 8) as fresh:
        alone = fresh.sweep(8)
    assert np.allclose(in_session, alone, rtol=1e-6, atol=0.0)

    other_files = bench_files(tmp_path, mismatch_header(tmp_path, 4), run="other")
    with ChannelSession(other_files, "other", 8) as other:
        assert not np.allclose(other.sweep(8), alone, rtol=1e-6, atol=0.0)
