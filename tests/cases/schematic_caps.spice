.subckt integrator VDD VSS INP INN OUT R0 RK VG VB NB NC
XT2 CAP INP RK VDD sg13_lv_pmos w=20u l=2u
XC1 CAP VSS cap_cmim w=32u l=62.5u
XC2 CAP VSS cap_cmim w=32u l=62.5u
.ends
.subckt resonator VDD VSS IN OUTA OUTB IT ICONV VG NB
XA VDD VSS IN INNA OUTA R0 RK VG VB NB IT integrator
XB VDD VSS INPB INNB OUTB R0 RK VG VB NB IT integrator
.ends
