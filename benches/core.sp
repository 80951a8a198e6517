Wailog resonator core bench: quality factor of node A at code 16, resonator alone
.include $ROOT/ip/integrator.spice
.include $ROOT/ip/resonator.spice
.include $ROOT/ip/conveyor.spice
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

* INPUT STAGE
* The channel's own conveyor drives node A and takes its bias from ICONV, fed by the
* preamplifier's source impedance, 1 GOhm || 2 pF returned to 0.5 V.
Vpre vpre 0 0.5
Rpre x vpre 1G
Cpre x vpre 2p
Isig vpre x dc 0 ac 1
Xconv vdd 0 x in iconv conveyor

* CORE
Xdut vdd 0 in outa outb it iconv vg nb resonator

.control
set num_threads=1

* OPERATING POINT FROM POWER-UP
* With the high clamps' latches, Newton and the gmin and source stepping of ngspice fail on
* the core alone at some corners. The op is taken as the state that the core settles to from
* power-up instead: a 30 ms transient from zero, five times the slowest start-up, in
* backward Euler, because the second-order predictor overshoots where a clamp switches.
* The deck runs no transient of its own, so the integration method costs no accuracy.
option maxord=1
optran 0 0 0 10u 30m 0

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
