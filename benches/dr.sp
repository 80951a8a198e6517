Wailog dynamic range bench: signal at the THD level over integrated output noise
.include $ROOT/ip/wailog_channel.spice
.param code=16 ipk=0 fsig=1k
.include $ROOT/benches/fixture.inc

* NOISELESS READ-OUT
* The output current through Vmeas as a voltage, 1 mV per nA. A larger gain swings this
* node to kilovolts during gmin stepping and the operating point fails.
Hsense sense 0 Vmeas 1e6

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
echo "carrier_a_ut = $&carrier_a"
echo "carrier_b_ut = $&carrier_b"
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
set input_bias_text = "$&input_bias"

* SIGNAL AT THE CENTRE FREQUENCY
ac dec 200 300 3k
let gain = mag(v(sense))
meas ac peak max gain
wrdata signal_gain.txt gain
let ipk_now = $input_bias_text/4
let signal_rms = peak*ipk_now/sqrt(2)
set signal_text = $&signal_rms

* OUTPUT NOISE 100 HZ TO 10 KHZ
* The last argument keeps the integrated contribution of every device for the group shares.
noise v(sense) Iin dec 50 100 10k 100000
setplot noise2
let dr = 20*log10($signal_text / onoise_total)
let noise_pa = 1e12*onoise_total/1e6
echo "noise_rms_pa = $&noise_pa"
echo "dr_db = $&dr"
print all > noise_contrib.txt

* OUTPUT NOISE SPECTRUM
* A run with the device summary keeps one point of the spectrum, so it runs again without.
noise v(sense) Iin dec 20 100 10k
setplot noise3
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
