.subckt resonator VDD VSS IN OUTA OUTB IT ICONV VG NB

* I_T REFERENCE
* Seven cascoded units and the shift branch XPS-XNS carry I_T. The bottom units sit at
* V(NB) plus the V_SG of XPS, at least 6 UT at every corner, because the NMOS V_GS alone
* falls to 1.5 UT at ff and 70 C. The copies share the cascode gate IT and so hold their
* bottom units at the same drain voltage. XNS sits at V_DS = V(NB), unsaturated at ff and
* 70 C, so its share of I_T moves with temperature there. A quarter-unit XNS keeps that
* move to about 0.8 % of every copy from 27 C to 70 C at ff, and a copy is about I_T/7.2.
XNRC1 IT IT NRL VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; cascode diodes, sources joined at NRL
XNRC2 IT IT NRL VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRC3 IT IT NRL VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRC4 IT IT NRL VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRC5 IT IT NRL VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRC6 IT IT NRL VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRC7 IT IT NRL VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR1 NRL NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR2 NRL NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR3 NRL NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR4 NRL NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR5 NRL NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR6 NRL NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR7 NRL NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS NB NB NRL NRL sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; shift, NRL at 6.5 UT at ff 70 C
XNS1 NB NB NS1 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; four units in series, a quarter unit
XNS2 NS1 NB NS2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS3 NS2 NB NS3 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNS4 NS3 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COPIES OF I_T
XNGC1 VG IT NGL1 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; I_G, 9 units
XNG1 NGL1 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGC2 VG IT NGL2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG2 NGL2 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGC3 VG IT NGL3 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG3 NGL3 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGC4 VG IT NGL4 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG4 NGL4 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGC5 VG IT NGL5 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG5 NGL5 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGC6 VG IT NGL6 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG6 NGL6 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGC7 VG IT NGL7 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG7 NGL7 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGC8 VG IT NGL8 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG8 NGL8 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGC9 VG IT NGL9 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG9 NGL9 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCVC1 ICONV IT NCVL1 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; conveyor bias, 3 units
XNCV1 NCVL1 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCVC2 ICONV IT NCVL2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCV2 NCVL2 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCVC3 ICONV IT NCVL3 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCV3 NCVL3 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB0C1 INPB IT NB0L1 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; I_B0, 2 units on the plus input of B
XNB01 NB0L1 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB0C2 INPB IT NB0L2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB02 NB0L2 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNYC1 INNA IT NYL1 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; minus input of A, 5 units, balances IN
XNY1 NYL1 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNYC2 INNA IT NYL2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNY2 NYL2 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNYC3 INNA IT NYL3 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNY3 NYL3 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNYC4 INNA IT NYL4 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNY4 NYL4 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNYC5 INNA IT NYL5 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNY5 NYL5 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PSEUDO-GROUND R0
* XR2 runs at 1/48 of the current density of XR1, so R0 sits about UT ln 48 below VDD.
* Only headroom depends on it, so the widths need not be units. The integrator capacitors
* return to R0, so its noise moves them with VG and RK and reaches no carrier. It ran at
* 12 units for that noise while they returned to VSS.
XR1 VB VB VDD VDD sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNR1C1 VB IT NR1L1 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR11 NR1L1 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR1C2 VB IT NR1L2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR12 NR1L2 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR1C3 VB IT NR1L3 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR13 NR1L3 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR1C4 VB IT NR1L4 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR14 NR1L4 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR1C5 VB IT NR1L5 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR15 NR1L5 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR1C6 VB IT NR1L6 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR16 NR1L6 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR1C7 VB IT NR1L7 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR17 NR1L7 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR1C8 VB IT NR1L8 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR18 NR1L8 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2 FR VB R0 VDD sg13_lv_pmos w=48u l=2u ng=4 as=12.7p ad=9.1p ps=74.1u pd=49.5u    ; 4 fingers, one 48 um finger is outside the model
XNR2C1 FR IT NR2L1 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR21 NR2L1 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR2C2 FR IT NR2L2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR22 NR2L2 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR2C3 FR IT NR2L3 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR23 NR2L3 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR2C4 FR IT NR2L4 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNR24 NR2L4 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR3 R0 FR VDD VDD sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; weak shunt, wide enough to stay near weak inversion at ss and 0 C

* K REFERENCE
* RK = R0 - UT ln 8 sets k: one PMOS unit at R0 carries 8 NMOS units, one at RK carries 1.
* XK2 needs its drain FK 11 UT under VDD, more than the shunt XK3 takes at fast_hot, so
* XK3's gate is driven from FK through the follower XKF, which puts FK one more V_SG down.
* FK then falls to 0.38 V at slow_cold, below NRL, so both sinks take their cascode gate
* from FK itself. XNK2C is a diode at FK and XNK1C copies its level onto the eight units,
* so the bottom units of both sides sit at the same drain voltage at every corner.
XK1 VK VK R0 VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNK1C VK FK NK1L VSS sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; eight units at 2.7 times the unit density, 5 UT across it at ff 1.08 V 70 C code 0
XNK11 NK1L NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK12 NK1L NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK13 NK1L NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK14 NK1L NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK15 NK1L NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK16 NK1L NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK17 NK1L NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNK18 NK1L NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK2 FK VK RK VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XNK2C FK FK NK2L VSS sg13_lv_nmos w=0.375u l=2u as=0.1275p ad=0.1275p ps=1.43u pd=1.43u    ; one unit at the density of XNK1C
XNK21 NK2L NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKF VSS FK GK GK sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; well at its source, 0.08 to 0.25 V of shift
XKB GK VB VDD VDD sg13_lv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; one unit from the R0 diode's gate
XK3 RK GK VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; shunt of the RK follower, strong enough for code 31

* G* BIAS
* Two units at R0 carry I_G, so one unit reading a node at R0 would carry I_G/2.
XPG1 VG VG R0 VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPG2 VG VG R0 VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* INTEGRATORS
XA VDD VSS IN INNA OUTA R0 RK VG VB NB IT integrator
XB VDD VSS INPB INNB OUTB R0 RK VG VB NB IT integrator

* GYRATOR A TO B
* Folded cascode: FAB is held by its cascodes, so the bottom units sink a fixed 4 units
* and the cascodes pass (4 units - gyrator) from INNB. That adds the gyrator to B exactly.
XGAB1 FAB VG OUTA VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XGAB2 FAB VG OUTA VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XFABC1 INNB IT FAB VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 2 units, 2 units of current at rest
XFABC2 INNB IT FAB VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFAB1 FAB NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFAB2 FAB NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFAB3 FAB NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFAB4 FAB NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GYRATOR B TO A AND DAMPING
* Q = I_G/I_Q is the count of gyrator units over damping units. The folded cascode
* passes (6 units - gyrator - damping) from IN, which subtracts both from A.
XGBA1 FBA VG OUTB VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XGBA2 FBA VG OUTB VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XGQ1 FBA VG OUTA VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XFBAC1 IN IT FBA VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 3 units, 2.6 units of current at rest
XFBAC2 IN IT FBA VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFBAC3 IN IT FBA VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFBA1 FBA NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFBA2 FBA NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFBA3 FBA NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFBA4 FBA NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFBA5 FBA NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFBA6 FBA NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
