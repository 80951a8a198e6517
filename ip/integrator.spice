.subckt integrator VDD VSS INP INN OUT R0 RK VG VB NB NC

* COMPRESSING PAIRS
* Sources at OUT and RK: the gain exp((V(RK)-V(OUT))/UT) is exact with the bulk at VDD.
XT1 INP INP OUT VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u    ; k pair, 40 um2, IC < 0.1 at 12 nA
XT2 CAP INP RK VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XT3 INN INN OUT VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XT4 DM INN RK VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* DISCHARGE MIRROR
* The bottoms are series stacks of four 1u/10u units, 40 um2 a side, so the ratio spreads
* about 2 % in mismatch runs. At ff and 70 C a long NMOS carries its current at 1 to 2 UT of
* V_GS, so the follower XT5F hangs their gate DG below DM and lifts the drains DL and DO to
* at least 5 UT. XT5N runs the follower at about six times the mirror's own current, which
* damps the loop through DM and DG alike in A and B.
* The channel delay of the stacks lies inside that loop: 1u/20u units left it 20 degrees of
* phase margin on the schematic, so the stacks stay short.
XT5C DM DM DL VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; input cascode
XT6C CAP DM DO VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT5F VDD DM DG VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; level-shifting follower
XT5N DG DG VSS VSS sg13_lv_nmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT5_0 DL DG T5S1 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 4 x 1u/10u in series
XT5_1 T5S1 DG T5S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT5_2 T5S2 DG T5S3 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT5_3 T5S3 DG VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT6_0 DO DG T6S1 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT6_1 T6S1 DG T6S2 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT6_2 T6S2 DG T6S3 VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT6_3 T6S3 DG VSS VSS sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CAPACITOR
* The bottom plates return to R0, which VG and RK follow, so supply ripple moves the
* capacitor with every pseudo-voltage.
XC1 CAP R0 cap_cmim w=32u l=62.5u    ; 4 x 3 pF units for the common-centroid layout, 12 pF for the noise
XC2 CAP R0 cap_cmim w=32u l=62.5u
XC3 CAP R0 cap_cmim w=32u l=62.5u
XC4 CAP R0 cap_cmim w=32u l=62.5u

* FOLLOWER
* Flipped follower: T7 carries a fixed current, so OUT = CAP + V_SG7 whatever OUT sources.
* XT9 carries the whole output current, so F falls from 10 UT under VDD at ff and 70 C to
* 22 UT under it at ss and 0 C, while FL follows NRL up from 5 UT to 21 UT. The cascode is
* made of 0.15 um fingers, whose threshold rises more at ss and cold than that of the wide
* units, so FL sits 0.6 UT above NRL at ff and 70 C and 4.2 UT below it at ss and 0 C.
XT7 F CAP OUT OUT sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; well at source, no body effect in the shift
XT8C_0 F NC FL VSS sg13_lv_nmos w=0.3u l=1u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u    ; two devices, so the layout routes FL from every column
XT8C_1 F NC FL VSS sg13_lv_nmos w=0.3u l=1u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XT8 FL NB VSS VSS sg13_lv_nmos w=8u l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XT9 OUT F VDD VDD sg13_lv_pmos w=1u l=8.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1u/9u and longer lost the op at ff 0 C and 27 C

* START-UP CLAMPS
* The high clamp sinks the current of one G* unit reading OUT at HS, against copies of
* I_T/8. It trips at 5 to 9 units, about 2 UT above the operating point, and lets go at
* 4/3 of a unit, 0.2 to 0.3 UT above the operating point of A and under 0.2 UT above that
* of B. A clamp on A must let go above A's operating point, because B's own balance holds
* A there while the clamp discharges it, and the two would latch. B must let go below
* about +0.45 UT, or A stays at the floor and B creeps back for milliseconds.
* HS swings from VSS to OUT, so every gate on it is small: a thin-oxide gate of 20 um2
* draws several nA at 1 V. The gates on NB are kept small too, because their channel
* charge follows HS and carries the signal into every copy of I_T.
XH1 HS VG OUT VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u          ; one G* unit, as the gyrator's
XH2C HS NC HC VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; short, so little channel charge kicks IT when HS falls
XH2 HC NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; release sink, one unit
XH3_0 HC NB H3S1 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; and three units in series, a third
XH3_1 H3S1 NB H3S2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH3_2 H3S2 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH4 HT NB VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; trip sink, 4 to 7 units, need not be exact
XH8 HS HD HT VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; adds the trip sink while HD is high
XH9 VDD HS HT VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u      ; feeds it once HS is high, holds XH8 off

* HD falls only when HS is high and the NMOS copies are live. A PMOS copy of I_T from VB
* holds HD at VDD until about twice its current in NMOS units pulls it down. Without it,
* gmin stepping, which weakens NB before VG, found the clamps tripped and latched and
* did not reach the operating point at 0 C.
XH7P HD HS VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u    ; HD falls once HS is within 0.35 to 0.5 V of VDD, above the sinks' knee
XH10 HD VB VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; half of XR1, about 4 units
XH7A HD HS H7 VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u      ; no current while HS is low
XH7N H7 NB VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; 10 to 15 units, at least twice XH10
XH5 HL HD CAP VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; switch, off by VDD - V(CAP) while HD is high
XH6 HL NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; limits the discharge to about one unit

* The low clamp charges the capacitor from R0 once OUT falls about a threshold below R0.
* At the operating point it leaks about 30 fA at tt.
XL1 CAP OUT R0 VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends
