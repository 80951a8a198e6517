* resonator, extracted by Magic
.subckt resonator VDD VSS IN OUTA OUTB IT ICONV VG NB
X0 fab VG OUTA VDD sg13_lv_pmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u
X73 xb_cap VSS cap_cmim l=62.5u w=32u
X77 xa_cap VSS cap_cmim l=62.5u w=32u
X90 VSS VSS cap_cmim l=62.5u w=32u
X135 xa_cap VSS cap_cmim l=62.5u w=32u
X20 xa_cap IN rk VDD sg13_lv_pmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=2u
Cw27 IN xa_cap 9.2936e-16
Cw360 VSS xa_cap 89.3217f
Cw361 xb_cap VDD 1.5e-15
.ends
