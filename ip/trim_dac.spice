.subckt trim_dac VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PREF IT

* BIT INVERTERS
XINVP4 trim4_b TRIM4 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L for low off current
XINVN4 trim4_b TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum L, halo keeps off current lowest
XINVP3 trim3_b TRIM3 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINVN3 trim3_b TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINVP2 trim2_b TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINVN2 trim2_b TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINVP1 trim1_b TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINVN1 trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINVP0 trim0_b TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XINVN0 trim0_b TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OFFSET GROUP, ALWAYS ON IT
XUNIT_OFFSET_00 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 40 um2 for matching, IC about 0.05
XUNIT_OFFSET_01 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_02 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_03 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_04 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_05 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_06 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_07 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_08 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_09 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_10 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_11 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_12 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_13 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_14 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_15 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_16 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_17 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_18 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_19 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_20 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_21 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_22 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_23 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_24 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_25 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_26 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT_OFFSET_27 drain_offset PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUT_OFFSET IT VSS drain_offset VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ always on, same drain voltage as a steered group

* BIT 4, SIXTEEN UNITS
* One switch pair per bit rather than per unit, because every off switch leaks about
* 1 pA at fast_hot through gate tunnelling, GIDL and its junction. Per-unit switches
* would take most of the 0.1 LSB leakage budget.
XUNIT4_00 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_01 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_02 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_03 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_04 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_05 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_06 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_07 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_08 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_09 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_10 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_11 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_12 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_13 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_14 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT4_15 drain4 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUT4 IT trim4_b drain4 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum W for least leakage
XDUMP4 VSS TRIM4 drain4 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BIT 3, EIGHT UNITS
XUNIT3_00 drain3 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT3_01 drain3 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT3_02 drain3 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT3_03 drain3 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT3_04 drain3 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT3_05 drain3 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT3_06 drain3 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT3_07 drain3 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUT3 IT trim3_b drain3 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDUMP3 VSS TRIM3 drain3 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BIT 2, FOUR UNITS
XUNIT2_00 drain2 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT2_01 drain2 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT2_02 drain2 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT2_03 drain2 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUT2 IT trim2_b drain2 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDUMP2 VSS TRIM2 drain2 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BIT 1, TWO UNITS
XUNIT1_00 drain1 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUNIT1_01 drain1 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUT1 IT trim1_b drain1 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDUMP1 VSS TRIM1 drain1 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BIT 0, ONE UNIT
XUNIT0_00 drain0 PREF VDD VDD sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOUT0 IT trim0_b drain0 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDUMP0 VSS TRIM0 drain0 VDD sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends trim_dac
