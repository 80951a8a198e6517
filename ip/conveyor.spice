.subckt conveyor VDD VSS X OUT IB

* BIAS
* IB is sunk by 3 units of I_T/8. PMOS units multiply it: 6 into X give I_in + I_b.
XPB IB IB VDD VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPS1 X IB VDD VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPS2 X IB VDD VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPS3 X IB VDD VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPS4 X IB VDD VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPS5 X IB VDD VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPS6 X IB VDD VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPV VBP IB VDD VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNV VBP VBP VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB1 F VBP VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; I_b = 2 x I_T/8 x 3
XNB2 F VBP VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT LOOP
* M1 carries the fixed I_b, so X sits at V_BP + V_SG1 and M2 takes I_in plus the signal.
XM1 F VBP X X sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; well at source
XM2A X F VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; class-A path, 5 units
XM2B X F VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2C X F VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2D X F VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2E X F VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 OUT F VSS VSS sg13_lv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; i' = i_in/5

* COMPENSATION
* The zero sits near the X pole that the preamplifier's 2 pF makes (30 kHz), so the loop
* crosses above it with margin and still has a gain of 6 at 4 kHz for the input impedance.
XCC F ZC cap_cmim w=42.4u l=42.4u                 ; 2.7 pF, dominant pole at F
XRZ ZC VSS VSS rhigh w=0.5u l=100u b=9            ; 3 MOhm in 10 segments, zero at 20 kHz
.ends
