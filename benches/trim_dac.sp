Wailog trim DAC and bias reference bench

.param code=16
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS GENERATOR, 20 nA PTAT with 1 GOhm || 0.2 pF
Bbias vdd ibias I=20n*(temper+273.15)/300.15
Rbias vdd ibias 1G
Cbias vdd ibias 0.2p

* TRIM REGISTER, 10 kOhm drivers with 1 us edges
Vt4 t4s 0 dc {b4*vdd} pwl(0 0 1u {b4*vdd})
Vt3 t3s 0 dc {b3*vdd} pwl(0 0 1u {b3*vdd})
Vt2 t2s 0 dc {b2*vdd} pwl(0 0 1u {b2*vdd})
Vt1 t1s 0 dc {b1*vdd} pwl(0 0 1u {b1*vdd})
Vt0 t0s 0 dc {b0*vdd} pwl(0 0 1u {b0*vdd})
Rt4 t4s trim4 10k
Rt3 t3s trim3 10k
Rt2 t2s trim2 10k
Rt1 t1s trim1 10k
Rt0 t0s trim0 10k

* BLOCKS UNDER TEST
Xbias vdd 0 ibias pref bias
Xdac vdd 0 trim4 trim3 trim2 trim1 trim0 pref it trim_dac

* RESONATOR INPUT DIODE
Vmeas it load 0
XMload load load 0 0 sg13_lv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TEMPERATURE AS A NODE VOLTAGE
Btemp kelvin 0 V=temper+273.15

.control
set num_threads=1
setplot const
let itv = vector(32)
let iddv = vector(32)
let vsd_min = 10
let vds_bias_min = 10
let leak_off = 0
let k = 0

* CODE SWEEP
while k < 32
  alterparam code = $&k
  reset
  op
  let sample = i(vmeas)
  set it_sample = "$&sample"
  let sample = -i(vdd)
  set idd_sample = "$&sample"

  * unit drain headroom, every group in both states over the sweep
  let sample = v(vdd) - v(xdac.drain_offset)
  foreach bit 4 3 2 1 0
    let sample = min(sample, v(vdd) - v(xdac.drain{$bit}))
  end
  set vsd_sample = "$&sample"

  * reference mirror headroom
  let sample = min(v(xbias.mirror_mid), v(pref) - v(xbias.mirror_mid))
  set vds_bias_sample = "$&sample"

  * leakage into IT, off output switches at code 0 and off dump switches at code 31
  let sample = 0
  if k = 0
    foreach bit 4 3 2 1 0
      let sample = sample + @n.xdac.xout{$bit}.nsg13_lv_pmos[ide]
    end
  end
  if k = 31
    foreach bit 4 3 2 1 0
      let sample = sample + @n.xdac.xdump{$bit}.nsg13_lv_pmos[ise]
    end
  end
  set leak_sample = "$&sample"

  if k = 16
    let sample = @n.xdac.xunit4_00.nsg13_lv_pmos[gm] / @n.xdac.xunit4_00.nsg13_lv_pmos[ids]
    let sample = sample * 8.617333e-5 * v(kelvin)
    set gm_sample = "$&sample"
    let sample = 8.617333e-5 * v(kelvin)
    set ut_sample = "$&sample"
    let sample = v(vdd) - v(pref)
    set vsg_sample = "$&sample"
    let sample = v(ibias)
    set ibias_sample = "$&sample"
  end

  destroy
  setplot const
  let itv[k] = $it_sample
  let iddv[k] = $idd_sample
  let vsd_min = min(vsd_min, $vsd_sample)
  let vds_bias_min = min(vds_bias_min, $vds_bias_sample)
  let leak_off = max(leak_off, abs($leak_sample))
  let k = k + 1
end

* IT LIFTED BY 0.5 V, CODE 31
alterparam code = 31
reset
alter vmeas dc = 0.5
op
let sample = i(vmeas)
set it_lifted_sample = "$&sample"
let sample = v(vdd) - v(xdac.drain_offset)
foreach bit 4 3 2 1 0
  let sample = min(sample, v(vdd) - v(xdac.drain{$bit}))
end
set vsd_lifted_sample = "$&sample"
let sample = v(it)
set it_node_sample = "$&sample"
destroy
setplot const

* FIGURES
let ut = $ut_sample
let iu_target = 20n * ut / 8.617333e-5 / 300.15 / 64
let lsb = (itv[31] - itv[0]) / 31
let steps = vector(31)
let dnl = vector(31)
let inl = vector(32)
let j = 0
while j < 31
  let steps[j] = itv[j + 1] - itv[j]
  let dnl[j] = steps[j] / lsb - 1
  let j = j + 1
end
let j = 0
while j < 32
  let inl[j] = (itv[j] - itv[0]) / lsb - j
  let j = j + 1
end

let it_code0_na = itv[0] * 1e9
let it_code16_na = itv[16] * 1e9
let it_code31_na = itv[31] * 1e9
let it_code16_err_pct = (itv[16] / (44 * iu_target) - 1) * 100
let lsb_na = lsb * 1e9
let dnl_max_lsb = vecmax(abs(dnl))
let dnl_15_16_lsb = dnl[15]
let inl_max_lsb = vecmax(abs(inl))
let monotonic = vecmin(steps) gt 0
let ratio_31_0 = itv[31] / itv[0]
let ratio_31_0_err_pct = (ratio_31_0 / (59 / 28) - 1) * 100
let idd_na = vecmax(iddv) * 1e9
let vsd_unit_min_mv = vsd_min * 1000
let vsd_unit_min_ut = vsd_min / ut
let vds_bias_min_mv = vds_bias_min * 1000
let vds_bias_min_ut = vds_bias_min / ut
let vsg_pref_mv = $vsg_sample * 1000
let v_ibias_mv = $ibias_sample * 1000
let unit_gm_ut_over_id = $gm_sample
let leak_off_pa = leak_off * 1e12
let leak_off_lsb = leak_off / lsb
let it_code31_lifted_na = $it_lifted_sample * 1e9
let it_node_lifted_mv = $it_node_sample * 1000
let it_lifted_change_pct = ($it_lifted_sample / itv[31] - 1) * 100
let vsd_unit_min_lifted_mv = $vsd_lifted_sample * 1000

echo "it_code0_na = $&it_code0_na"
echo "it_code16_na = $&it_code16_na"
echo "it_code31_na = $&it_code31_na"
echo "it_code16_err_pct = $&it_code16_err_pct"
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_15_16_lsb = $&dnl_15_16_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "monotonic = $&monotonic"
echo "ratio_31_0 = $&ratio_31_0"
echo "ratio_31_0_err_pct = $&ratio_31_0_err_pct"
echo "idd_na = $&idd_na"
echo "vsd_unit_min_mv = $&vsd_unit_min_mv"
echo "vsd_unit_min_ut = $&vsd_unit_min_ut"
echo "vds_bias_min_mv = $&vds_bias_min_mv"
echo "vds_bias_min_ut = $&vds_bias_min_ut"
echo "vsg_pref_mv = $&vsg_pref_mv"
echo "v_ibias_mv = $&v_ibias_mv"
echo "unit_gm_ut_over_id = $&unit_gm_ut_over_id"
echo "leak_off_pa = $&leak_off_pa"
echo "leak_off_lsb = $&leak_off_lsb"
echo "it_node_lifted_mv = $&it_node_lifted_mv"
echo "it_code31_lifted_na = $&it_code31_lifted_na"
echo "it_lifted_change_pct = $&it_lifted_change_pct"
echo "vsd_unit_min_lifted_mv = $&vsd_unit_min_lifted_mv"
.endc

.end
