import pytest

from analysis.stability import EXTRACTED_LOOPS, SCHEMATIC_LOOPS, BenchError, break_loop, loops_for

SCHEMATIC = """.subckt conveyor VDD VSS X OUT IB
XM2A X2 F VSS VSS sg13_lv_nmos w=0.3u l=100u
.ends
.subckt integrator VDD VSS INP INN OUT R0 RK VG VB NB NC
XT9 OUT F VDD VDD sg13_lv_pmos w=1u l=8u
XT7 F CAP OUT OUT sg13_lv_pmos w=4u l=2u
.ends
.subckt resonator VDD VSS IN OUTA OUTB IT ICONV VG NB
XNR1 NRL NB VSS VSS sg13_lv_nmos w=1u l=20u
XNR2 NRL NB VSS VSS sg13_lv_nmos w=1u l=20u
XNG1 NGL1 NB VSS VSS sg13_lv_nmos w=1u l=20u
XPS NB NB NRL NRL sg13_lv_pmos w=1u l=4u
.ends
"""

EXTRACTED = """.subckt conveyor VDD VSS X OUT IB
XM2A X2 F VSS VSS sg13_lv_nmos w=0.3u l=100u
.ends
.subckt resonator VDD VSS IN OUTA OUTB IT ICONV VG NB
X162 OUTA xa_f VDD VDD sg13_lv_pmos w=1u l=8u
X24 VSS NB nrl VSS sg13_lv_nmos w=1u l=20u
X31 nrl NB VSS VSS sg13_lv_nmos w=1u l=20u
X40 ngl1 NB VSS VSS sg13_lv_nmos w=1u l=20u
X41 nrl NB NB nrl sg13_lv_pmos w=1u l=4u
.ends
"""


def loop(loops, name):
    return next(item for item in loops if item.name == name)


def test_schematic_and_extracted_netlists_pick_their_loops():
    assert loops_for(SCHEMATIC) is SCHEMATIC_LOOPS
    assert loops_for(EXTRACTED) is EXTRACTED_LOOPS


def test_netlist_without_resonator_fails():
    with pytest.raises(BenchError):
        loops_for(".subckt conveyor VDD VSS X OUT IB\n.ends\n")


def test_follower_gate_moves_to_the_probe():
    edited = break_loop(SCHEMATIC, loop(SCHEMATIC_LOOPS, "fvfa"), "schematic")
    assert "XT9 OUT F_GATE VDD VDD" in edited
    assert "XT7 F CAP OUT OUT" in edited
    assert "Vloop F F_GATE dc 0 ac 0" in edited


def test_reference_loop_moves_only_the_gates_beside_nrl():
    reference = loop(EXTRACTED_LOOPS, "reference")
    with pytest.raises(BenchError, match="expects 7"):
        break_loop(EXTRACTED, reference, "extracted")
    two = type(reference)(reference.name, reference.block, reference.node, 2, reference.path, reference.partner)
    edited = break_loop(EXTRACTED, two, "extracted")
    assert "X24 VSS NB_GATE nrl VSS" in edited
    assert "X31 nrl NB_GATE VSS VSS" in edited
    assert "X40 ngl1 NB VSS VSS" in edited
    assert "X41 nrl NB NB nrl" in edited
