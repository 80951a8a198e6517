Wailog supply rejection bench: output current per mV on the channel's supply
.include $ROOT/ip/wailog_channel.spice
.param code=16 ipk=0 fsig=1k
.include $ROOT/benches/fixture.inc

* The ripple is on vdut alone, which feeds the channel and its bias generator. The
* preamplifier's return and the next channel stay on the clean rail.
.param acin=0 acsupply=1

.control
set num_threads=1

* LIVE OPERATING POINT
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

* RIPPLE 100 HZ TO 10 KHZ
* 1 V of ripple in the small-signal run, so pA per mV is 1e9 times the current in A.
ac dec 50 100 10k
let iout_pa_per_mv = 1e9*mag(i(vmeas))
meas ac worst max iout_pa_per_mv
let worst_hz = vecmax((iout_pa_per_mv ge 0.999999*worst)*real(frequency))
meas ac at_1k find iout_pa_per_mv at=1k
echo "iout_pa_per_mv = $&worst"
echo "worst_hz = $&worst_hz"
echo "iout_1k_pa_per_mv = $&at_1k"
.endc
.end
