* expects .param vdd, and itail (I_T of code 16 at 27 C)

* SUPPLIES
* Vref feeds I_T alone, so Vdd carries the core and the conveyor.
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* TEMPERATURE PROBE: v(tsense) is the run temperature in C
Btemp tsense 0 V=temper

* I_T AT CODE 16: PTAT through 1 GOhm || 0.2 pF, like the trim DAC's output
Bit vref itsense I={itail}*(temper+273.15)/300.15
Vitsense itsense it 0
Rit vref it 1G
Cit vref it 0.2p

* INPUT STAGE
* The channel's conveyor drives node A from the preamplifier's source impedance. Vconv
* reads its carrier into node A and Viconv the three units of its bias.
Vpre vpre 0 0.5
Rpre x vpre 1G
Cpre x vpre 2p
Isig vpre x dc 0
Xconv vdd 0 x conv_out conv_bias conveyor
Vconv in conv_out 0
Viconv conv_bias iconv 0

* TEST CURRENT INTO NODE A
Itest 0 in dc 0 ac 1

* CORE
Xdut vdd 0 in outa outb it iconv vg nb resonator

.control
set num_threads=1

* OPERATING POINT FROM POWER-UP
* Newton and the homotopies fail on the core alone at some corners with the high clamps'
* latches, so the op is the state that a 30 ms power-up transient settles to, in backward
* Euler because the second-order predictor overshoots where a clamp switches.
option maxord=1
optran 0 0 0 10u 30m 0
op

let ut = 1.380649e-23*(v(tsense)+273.15)/1.602177e-19
let carrier_a = (v(outa) - v(xdut.r0))/ut
let carrier_b = (v(outb) - v(xdut.r0))/ut
let live = 0
let live = (abs(carrier_a - ln(2/9)) lt ln(1.2)) and (abs(carrier_b - ln(4/15)) lt ln(1.2))
if live eq 0
  echo "dead operating point (carriers $&carrier_a and $&carrier_b UT)"
  quit 1
end

* LEVELS AND CURRENTS
* The 1 GOhm beside the source feeds I_T too.
let i_t = i(vitsense) + (v(vref) - v(it))/1e9
let i_conv = i(vconv)
let i_bias_conv = i(viconv)
let i_dd = -i(vdd)
echo "core_ut = $&ut"
echo "core_i_t = $&i_t"
echo "core_i_conv = $&i_conv"
echo "core_i_bias_conv = $&i_bias_conv"
echo "core_i_dd = $&i_dd"
echo "core_v_r0 = $&v(xdut.r0)"
echo "core_v_rk = $&v(xdut.rk)"
echo "core_v_outa = $&v(outa)"
echo "core_v_outb = $&v(outb)"
echo "core_v_in = $&v(in)"
echo "core_v_it = $&v(it)"
echo "core_v_vg = $&v(vg)"
echo "core_v_nb = $&v(nb)"
echo "core_v_iconv = $&v(iconv)"

* TRANSFER FROM NODE A'S INPUT
ac dec 100 10 100k
wrdata core_ac.txt v(outa) v(outb)
.endc
