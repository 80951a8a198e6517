Wailog main bench: selectivity at code 16, 1 kHz against 4 kHz
.include $ROOT/ip/resonator.spice
.include $ROOT/ip/wailog_channel.spice
.param code=16 ipk=0 fsig=1k
.include $ROOT/benches/fixture.inc

.control
set num_threads=1

* LIVE OPERATING POINT
* Carriers of the gyrator halves from their source voltages against R0, in UT.
op
let ut = 1.380649e-23*(v(tsense)+273.15)/1.602177e-19
let carrier_a = (v(xdut.outa) - v(xdut.xcore.r0))/ut
let carrier_b = (v(xdut.outb) - v(xdut.xcore.r0))/ut
* A failed op leaves these vectors undefined, so live starts at 0.
let live = 0
let live = (abs(carrier_a - ln(2/9)) lt ln(1.2)) and (abs(carrier_b - ln(4/15)) lt ln(1.2))
let preamp_dc = 1e12*(v(iin) - 0.5)/1e9
echo "carrier_a_ut = $&carrier_a"
echo "carrier_b_ut = $&carrier_b"
echo "preamp_dc_pa = $&preamp_dc" 
if live eq 0
  echo "dead operating point, no figure"
  quit 1
end

* INPUT STAGE BIAS
* The conveyor's class-A path, five cascodes XM2C, read from this run's operating point.
* A read that fails, or lands outside half to twice the design 1.5 I_T, stops the deck.
let input_bias = 0
let input_bias = @n.xdut.xconv.xm2ca.nsg13_lv_nmos[ids] + @n.xdut.xconv.xm2cb.nsg13_lv_nmos[ids] + @n.xdut.xconv.xm2cc.nsg13_lv_nmos[ids] + @n.xdut.xconv.xm2cd.nsg13_lv_nmos[ids] + @n.xdut.xconv.xm2ce.nsg13_lv_nmos[ids]
let input_design = 1.5*44/64*20e-9*(v(tsense)+273.15)/300.15
let input_ratio = input_bias/input_design
if (input_ratio lt 0.5) or (input_ratio gt 2)
  echo "input stage bias not read, no figure"
  quit 1
end
let input_bias_na = 1e9*input_bias
echo "input_bias_na = $&input_bias_na"

* TEST LEVEL
let ipk_now = input_bias/4
alterparam ipk = $&ipk_now

* 1 KHZ TONE
* Five envelope time constants (2Q/w0, 0.6 ms) settle it before two periods are read.
alterparam fsig = 1k
reset
tran 10u 5m 0 10u
meas tran high1 max i(vmeas) from=3m to=5m
meas tran low1 min i(vmeas) from=3m to=5m
set swing1 = "$&high1"
set trough1 = "$&low1"

* 4 KHZ TONE
alterparam fsig = 4k
reset
tran 2.5u 4m 0 2.5u
meas tran high4 max i(vmeas) from=3.5m to=4m
meas tran low4 min i(vmeas) from=3.5m to=4m
let select = 20*log10(($swing1 - $trough1)/(high4 - low4))
echo "select_db = $&select"
.endc
.end
