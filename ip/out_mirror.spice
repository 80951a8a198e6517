.subckt out_mirror VDD VSS VA IOUT VG NB IT

* G_O*
* Four units against the two of the gyrator: I_o = 2 I_G.
XGO1 IOUT VG VA VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XGO2 IOUT VG VA VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XGO3 IOUT VG VA VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XGO4 IOUT VG VA VDD sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* CARRIER REMOVAL
* The carrier of G_o* is twice I_B0, 4 units of I_T/8.
XDCC1 IOUT IT DCL1 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDC1 DCL1 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDCC2 IOUT IT DCL2 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDC2 DCL2 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDCC3 IOUT IT DCL3 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDC3 DCL3 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDCC4 IOUT IT DCL4 VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDC4 DCL4 NB VSS VSS sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
