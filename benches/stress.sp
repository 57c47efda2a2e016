cistern-wake device voltages under a strong carrier

.include $ROOT/benches/coil.sp
.param l_in=8n l_load=24n f0=2.45g
.param emf0={sqrt(400*1e-3)}

* supply and enable
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* bias, RF stage and the offset core, DAC at code 64 and comparator clock gated off
Xbias en vb_cs vb_cg ib_core vdd 0 ric_bias
Xstage rf_in rf_load vb_cs vb_cg vdd 0 rf_stage
Xcore rf_load det_sig det_ref vdd 0 0 0 0 0 0 0 0 0 dec ib_core vdd 0 offset_core
Xw1 vb_cs 0 cparasitic c=10f
Xw2 vb_cg 0 cparasitic c=10f
Xw3 ib_core 0 cparasitic c=20f

* carrier in 0.6 us steps of -30, -25, -20, -15, -10 and -5 dBm from 1 us, amplitude relative to 0 dBm
Venv env 0 PWL(0 0 1u 0 1.002u 0.03162 1.6u 0.03162 1.602u 0.05623 2.2u 0.05623 2.202u 0.1 2.8u 0.1 2.802u 0.1778
+ 3.4u 0.1778 3.402u 0.3162 4u 0.3162 4.002u 0.5623 4.6u 0.5623 4.602u 0)
Bsource source 0 V = v(env) * {emf0} * sin(6.2832 * {f0} * time)
Rsource source port 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

.option method=trap reltol=1e-3

.control
set numdgt=6
save v(rf_load) v(rf_in) v(vdd) v(det_sig) v(det_ref) v(vb_cg) v(vb_cs)
+ v(xstage.g) v(xstage.x) v(xcore.xdet.g_sig) v(xcore.xdet.vcl)
+ v(xcore.xbb.tail) v(xcore.xbb.da) v(xcore.xbb.db)
tran 0.1n 4.6u

* name the terminal differences of the devices that the carrier reaches
* Each name ends in an underscore because ngspice has no string join, so the level is appended in echo.
let mi_gs_ = v(xstage.g)
let mi_ds_ = v(xstage.x)
let mi_gd_ = v(xstage.g) - v(xstage.x)
let mc_gs_ = v(vb_cg) - v(xstage.x)
let mc_ds_ = v(rf_load) - v(xstage.x)
let mc_gd_ = v(vb_cg) - v(rf_load)
let mc_db_ = v(rf_load)
let ms_gs_ = v(xcore.xdet.g_sig) - v(det_sig)
let ms_gd_ = v(xcore.xdet.g_sig) - v(vdd)
let ms_gb_ = v(xcore.xdet.g_sig)
let ms_ds_ = v(vdd) - v(det_sig)
let ns_ds_ = v(det_sig)
let ks_sg_ = v(det_sig) - v(xcore.xdet.vcl)
let ks_sd_ = v(det_sig)
let bb_gs_ = v(det_sig) - v(xcore.xbb.tail)
let bb_gd_ = v(det_sig) - v(xcore.xbb.da)

* report the largest magnitude of each in every carrier step
let start = 1.1u
let index = 0
foreach level m30 m25 m20 m15 m10 m5
  let from = start + index * 0.6u
  let to = from + 0.5u
  foreach name mi_gs_ mi_ds_ mi_gd_ mc_gs_ mc_ds_ mc_gd_ mc_db_ ms_gs_ ms_gd_ ms_gb_ ms_ds_ ns_ds_ ks_sg_ ks_sd_ bb_gs_ bb_gd_
    meas tran high_$name max $name from=$&from to=$&to
    meas tran low_$name min $name from=$&from to=$&to
    let peak = abs(high_$name)
    if abs(low_$name) > peak
      let peak = abs(low_$name)
    end
    echo "$name$level = $&peak"
  end
  let index = index + 1
end
.endc
.end
