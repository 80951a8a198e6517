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
* M1 carries the fixed I_b, so X sits at V_BP + V_SG1. Its well at VDD adds body effect to
* V_SG1 and holds V_X within 0.41 V to 0.64 V over corners and crossings, far enough above
* the copies of I_T that the next channel's carrier removal stays saturated against it.
* A long M1 with its well at X gave the same level but broke the operating point at 0 C.
XM1 F VBP X VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CLASS-A PATH AND OUTPUT
* Narrow long units hold the V_GS of M2, and so node F and XNB's drain, above 5 UT at ff
* and 70 C. The cascodes, gated by X itself, put M2 and M3 at the same drain voltage, so
* i' = i_in/5 holds at every corner.
XM2CA X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 5 units
XM2CB X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2CC X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2CD X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2CE X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2A X2 F VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; 5 units
XM2B X2 F VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2C X2 F VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2D X2 F VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2E X2 F VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3C OUT X X3 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1 unit
XM3 X3 F VSS VSS sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COMPENSATION
* The zero sits near the X pole that the preamplifier's 2 pF makes (30 kHz), so the loop
* crosses above it with margin and still has a gain of 6 at 4 kHz for the input impedance.
XCC F ZC cap_cmim w=42.4u l=42.4u                 ; 2.7 pF, dominant pole at F
XRZ ZC VSS VSS rhigh w=0.5u l=100u b=9            ; 3 MOhm in 10 segments, zero at 20 kHz
.ends
