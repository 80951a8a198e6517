Wailog operating point bench: carriers, input level and saturation margins at code 16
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
* Drain-source voltage over UT of every device that must saturate. The bottom unit of
* every copy of I_T sits at NRL, as the reference's do, because they share the cascode gate.
let margins = vector(36)
let margins[0] = (v(xdut.xcore.rk) - v(xdut.xcore.xa_cap))/ut    ; k pair, capacitor side A
let margins[1] = (v(xdut.xcore.rk) - v(xdut.xcore.xb_cap))/ut    ; k pair, capacitor side B
let margins[2] = (v(xdut.xcore.rk) - v(xdut.xcore.xa_dm))/ut    ; k pair, mirror side A
let margins[3] = (v(xdut.xcore.rk) - v(xdut.xcore.xb_dm))/ut    ; k pair, mirror side B
let margins[4] = (v(xdut.outa) - v(xdut.xcore.fab))/ut    ; gyrator A to B
let margins[5] = (v(xdut.outb) - v(xdut.xcore.fba))/ut    ; gyrator B to A
let margins[6] = (v(xdut.outa) - v(xdut.xcore.xa_f))/ut    ; follower A
let margins[7] = (v(xdut.outb) - v(xdut.xcore.xb_f))/ut    ; follower B
let margins[8] = (v(xdut.xcore.xa_f) - v(xdut.xcore.xa_fl))/ut    ; follower sink A, cascode
let margins[9] = (v(xdut.xcore.xa_fl))/ut    ; follower sink A
let margins[10] = (v(xdut.outa) - v(iout))/ut    ; G_o*
let margins[11] = (v(iout) - v(xdut.xout.dcl1))/ut    ; carrier removal, cascode
let margins[12] = (v(xdut.xout.dcl1))/ut    ; carrier removal
let margins[13] = (v(xdut.xcore.nrl))/ut    ; I_T reference bottoms
let margins[14] = (v(xdut.vg) - v(xdut.xcore.nrl))/ut    ; I_G copy, cascode
let margins[15] = (v(xdut.xcore.inpb) - v(xdut.xcore.nrl))/ut    ; I_B0 copy, cascode
let margins[16] = (v(xdut.xcore.inna) - v(xdut.xcore.nrl))/ut    ; minus input A copy, cascode
let margins[17] = (v(xdut.iconv) - v(xdut.xcore.nrl))/ut    ; conveyor bias copy, cascode
let margins[18] = (v(xdut.xcore.fr) - v(xdut.xcore.nrl))/ut    ; R0 reference copy, cascode
let margins[19] = (v(xdut.xcore.nk2l))/ut    ; k reference sink at FK, bottom
let margins[20] = (v(xdut.xcore.innb) - v(xdut.xcore.fab))/ut    ; fold A to B, cascode
let margins[21] = (v(xdut.xcore.fab))/ut    ; fold A to B, bottoms
let margins[22] = (v(xdut.nodea) - v(xdut.xcore.fba))/ut    ; fold B to A, cascode
let margins[23] = (v(xdut.xcore.fba))/ut    ; fold B to A, bottoms
let margins[24] = (v(xdut.xcore.xa_dl))/ut    ; discharge mirror A, both stacks (DO runs above DL at fast_hot)
let margins[25] = (v(xdut.xcore.xb_dl))/ut    ; discharge mirror B, both stacks
let margins[26] = (v(xdut.xcore.xa_cap) - v(xdut.xcore.xa_do))/ut    ; discharge mirror A, output cascode
let margins[27] = (v(xdut.xcore.xb_cap) - v(xdut.xcore.xb_do))/ut    ; discharge mirror B, output cascode
let margins[28] = (v(iin) - v(xdut.xconv.f))/ut    ; conveyor M1
let margins[29] = (v(xdut.xconv.f))/ut    ; conveyor bias sink
let margins[30] = (v(xdut.xconv.x2))/ut    ; conveyor class-A path
let margins[31] = (v(xdut.nodea) - v(xdut.xconv.x3))/ut    ; conveyor output, cascode
let margins[32] = (v(xdut.xcore.rk) - v(xdut.xcore.fk))/ut    ; k reference XK2
let margins[33] = (v(xdut.xcore.r0) - v(xdut.xcore.fr))/ut    ; R0 reference XR2
let margins[34] = (v(xdut.xcore.vk) - v(xdut.xcore.nk1l))/ut    ; k reference sinks at VK, cascode
let margins[35] = (v(xdut.xcore.nk1l))/ut    ; k reference sinks at VK, bottoms
let vds_min = minimum(margins)
let worst = 0
let index = 0
while index lt length(margins)
  if margins[index] eq vds_min
    let worst = index
  end
  let index = index + 1
end
echo "vds_min_ut = $&vds_min"
echo "vds_min_index = $&worst"
.endc
.end
