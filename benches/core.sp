Wailog resonator core bench: quality factor of node A at code 16, resonator alone
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/resonator.spice
.param itail={44*20e-9/64}

* SUPPLY
Vdd vdd 0 {vdd}

* TEMPERATURE PROBE: v(tsense) is the run temperature in C
Btemp tsense 0 V=temper

* I_T AT CODE 16: PTAT, through 1 GOhm || 0.2 pF like the bias generator's output
Bit vdd itsense I={itail}*(temper+273.15)/300.15
Vitsense itsense it 0
Rit vdd it 1G
Cit vdd it 0.2p

* CONVEYOR OUTPUT
* The conveyor sinks I_in/5, 2.4 units of I_T/8, from node A through a cascode gated by X
* over one 0.3u/100u device gated by F. X is rebuilt as V_BP plus the V_SG of M1 at I_b,
* with M1's well at VDD as in the conveyor, and F as a diode-connected 0.3u/100u device at
* the unit current, so the copy holds its drain voltage like the conveyor's output. The
* signal comes through 1 GOhm || 2 pF, returned to the 0.83 V that node A takes in the
* channel at tt.
Fbp vdd vbp Vitsense 0.375
XNV vbp vbp 0 0 sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Fx vdd x Vitsense 0.75
XM1 0 vbp x vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ff vdd f Vitsense 0.3
XF f f 0 0 sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3C in x x3 0 sg13_lv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 x3 f 0 0 sg13_lv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Vret ret 0 0.83
Rin in ret 1G
Cin in ret 2p
Isig ret in dc 0 ac 1

* CONVEYOR BIAS DIODE ON ICONV
XPB iconv iconv vdd vdd sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* CORE
Xdut vdd 0 in outa outb it iconv vg nb resonator

.control
set num_threads=1

* LIVE OPERATING POINT
* The gyrator carriers against R0 in UT, within 20 % of ln(2/9) and ln(4/15) in current.
op
let ut = 1.380649e-23*(v(tsense)+273.15)/1.602177e-19
let carrier_a = (v(outa) - v(xdut.r0))/ut
let carrier_b = (v(outb) - v(xdut.r0))/ut
let live = 0
let live = (abs(carrier_a - ln(2/9)) lt ln(1.2)) and (abs(carrier_b - ln(4/15)) lt ln(1.2))
if live eq 0
  echo "dead operating point (carriers $&carrier_a and $&carrier_b UT), no figure"
  quit 1
end
echo "carrier_a_ut = $&carrier_a"
echo "carrier_b_ut = $&carrier_b"

* BAND-PASS AT NODE A
ac dec 400 10 100k
meas ac peak_db max vdb(outa)
meas ac centre max_at vdb(outa)
let edge = peak_db - 10*log10(2)
meas ac low when vdb(outa)=edge rise=1
meas ac high when vdb(outa)=edge fall=1
let q = centre/(high - low)
echo "centre_hz = $&centre"
echo "q = $&q"
.endc
.end
