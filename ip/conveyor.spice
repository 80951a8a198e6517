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
* M1 carries the fixed I_b, so X sits at V_BP + V_SG1. The long M1 keeps V_X within 0.43 V
* to 0.66 V over the corners, far enough above the copies of I_T that the next
* channel's carrier removal stays saturated against it.
XM1 F VBP X X sg13_lv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; well at source

* CLASS-A PATH AND OUTPUT
* Each unit is a series stack of six minimum-length devices: the halo implants hold its
* V_GS, and so node F and XNB's drain, above 5 UT at ff and 70 C. The cascodes, gated by X
* itself, put M2 and M3 at the same drain voltage, so i' = i_in/5 holds at every corner.
XM2CA X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 5 units
XM2CB X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2CC X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2CD X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2CE X X X2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2A_0 X2 F M2AS1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2A_1 M2AS1 F M2AS2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2A_2 M2AS2 F M2AS3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2A_3 M2AS3 F M2AS4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2A_4 M2AS4 F M2AS5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2A_5 M2AS5 F VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2B_0 X2 F M2BS1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2B_1 M2BS1 F M2BS2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2B_2 M2BS2 F M2BS3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2B_3 M2BS3 F M2BS4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2B_4 M2BS4 F M2BS5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2B_5 M2BS5 F VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2C_0 X2 F M2CS1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2C_1 M2CS1 F M2CS2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2C_2 M2CS2 F M2CS3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2C_3 M2CS3 F M2CS4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2C_4 M2CS4 F M2CS5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2C_5 M2CS5 F VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2D_0 X2 F M2DS1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2D_1 M2DS1 F M2DS2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2D_2 M2DS2 F M2DS3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2D_3 M2DS3 F M2DS4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2D_4 M2DS4 F M2DS5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2D_5 M2DS5 F VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2E_0 X2 F M2ES1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2E_1 M2ES1 F M2ES2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2E_2 M2ES2 F M2ES3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2E_3 M2ES3 F M2ES4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2E_4 M2ES4 F M2ES5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2E_5 M2ES5 F VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3C OUT X X3 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1 unit
XM3_0 X3 F M3S1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_1 M3S1 F M3S2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_2 M3S2 F M3S3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_3 M3S3 F M3S4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_4 M3S4 F M3S5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3_5 M3S5 F VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPENSATION
* The zero sits near the X pole that the preamplifier's 2 pF makes (30 kHz), so the loop
* crosses above it with margin and still has a gain of 6 at 4 kHz for the input impedance.
XCC F ZC cap_cmim w=42.4u l=42.4u                 ; 2.7 pF, dominant pole at F
XRZ ZC VSS VSS rhigh w=0.5u l=100u b=9            ; 3 MOhm in 10 segments, zero at 20 kHz
.ends
