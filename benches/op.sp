Wailog operating point bench: carriers, input level and saturation margins at code 16
.include $ROOT/ip/resonator.spice
.include $ROOT/ip/wailog_channel.spice
.param code=16 ipk=0 fsig=1k
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
op
let ut = 1.380649e-23*(v(tsense)+273.15)/1.602177e-19

* CARRIERS
* The gyrator halves from their source voltages against R0, in UT: ln(2/9) and ln(4/15)
* by design. The damping and G_o* read node A like the A-to-B half.
let carrier_a = (v(xdut.outa) - v(xdut.xcore.r0))/ut
let carrier_b = (v(xdut.outb) - v(xdut.xcore.r0))/ut
let k_shift = (v(xdut.xcore.r0) - v(xdut.xcore.rk))/ut
echo "carrier_a_ut = $&carrier_a"
echo "carrier_b_ut = $&carrier_b"
echo "k_shift_ut = $&k_shift"

* INPUT AND OUTPUT LEVELS
let preamp_dc = abs(v(iin) - 0.5)/1e9*1e12
let iout_dc = abs(i(vmeas))*1e9
echo "vx_v = $&v(iin)"
echo "preamp_dc_pa = $&preamp_dc"
echo "iout_dc_na = $&iout_dc"

* SATURATION MARGINS
* Drain-source voltage over UT of the devices that must saturate.
let m1 = (v(xdut.xcore.rk) - v(xdut.xcore.xa.cap))/ut
let m2 = (v(xdut.xcore.rk) - v(xdut.xcore.xb.cap))/ut
let m3 = (v(xdut.xcore.rk) - v(xdut.xcore.xa.dm))/ut
let m4 = (v(xdut.outa) - v(xdut.xcore.fab))/ut
let m5 = (v(xdut.outb) - v(xdut.xcore.fba))/ut
let m6 = (v(xdut.outa) - v(xdut.xcore.xa.f))/ut
let m7 = (v(xdut.outb) - v(xdut.xcore.xb.f))/ut
let m8 = (v(xdut.outa) - v(iout))/ut
let m9 = (v(iin) - v(xdut.xconv.f))/ut
let m10 = v(xdut.xconv.f)/ut
let m11 = (v(xdut.xcore.xa.f) - v(xdut.xcore.xa.fl))/ut
let margins = vector(11)
let margins[0] = m1
let margins[1] = m2
let margins[2] = m3
let margins[3] = m4
let margins[4] = m5
let margins[5] = m6
let margins[6] = m7
let margins[7] = m8
let margins[8] = m9
let margins[9] = m10
let margins[10] = m11
let vds_min = minimum(margins)
echo "vds_min_ut = $&vds_min"
.endc
.end
