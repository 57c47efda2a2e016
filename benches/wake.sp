cistern-wake wake after enable

.include $ROOT/benches/coil.sp
.include $ROOT/blocks/offset_core.sp
.include $ROOT/blocks/cistern_wake.sp
.param l_in=8n l_load=24n step_gain=100n

* supply with board decoupling
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.2
Cboard vdd 0 10n

* Hold the clock low, so the logic stays in its wait with code 64, half off and the
* comparator clock gated, and the offset path settles as it does before the search.
Vclk clk 0 0

* Pulse en for 2 ns first: the cosimulated logic sees only edges, so its asynchronous
* reset loads code 64 only on a falling en, where silicon holds it while en is low.
Ven en_drive 0 PWL(0 0 10n 0 10.5n {vdd} 12.5n {vdd} 13n 0 0.5u 0 0.502u {vdd})
Ren en_drive en 1k

* RF port terminated through the off-core coils
Rport port 0 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* current step into det_sig once settled, to refer the baseband difference to the detector
Vstep step 0 PWL(0 0 12u 0 12.05u 1)
Ginj 0 det_sig step 0 {step_gain}

* receiver with thr tied low
Xdut vdd 0 rf_in rf_load en clk 0 0 0 0 rx_data trim_done tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ det_sig det_ref cistern_wake

* always-on domain inputs
Xload1 rx_in rx_data vdd 0 sg13g2_buf_1
Xload2 done_in trim_done vdd 0 sg13g2_buf_1
Ctc6 tc6 0 5f
Ctc5 tc5 0 5f
Ctc4 tc4 0 5f
Ctc3 tc3 0 5f
Ctc2 tc2 0 5f
Ctc1 tc1 0 5f
Ctc0 tc0 0 5f

.control
set wr_singlescale
set wr_vecnames
* the core is extracted, so its inner nets carry flat names (xdet_vgb for xdet.vgb)
save v(en) v(step) v(det_sig) v(det_ref) v(xdut.xcore.bb_p) v(xdut.xcore.bb_n) v(xdut.xcore.xdet_vgb)
+ v(xdut.xcore.xdet_vcl) v(xdut.xcore.vbn) v(xdut.xcore.vcas) v(xdut.ib_core) v(xdut.vb_cs) v(xdut.vb_cg)
tran 4n 14u
let en = v(en)
let step = v(step)
let det = v(det_sig) - v(det_ref)
let bb = v(xdut.xcore.bb_p) - v(xdut.xcore.bb_n)
let vgb = v(xdut.xcore.xdet_vgb)
let vcl = v(xdut.xcore.xdet_vcl)
let vbn = v(xdut.xcore.vbn)
let vcas = v(xdut.xcore.vcas)
let ib_core = v(xdut.ib_core)
let vb_cs = v(xdut.vb_cs)
let vb_cg = v(xdut.vb_cg)
wrdata wake_wave.txt en step det bb vgb vcl vbn vcas ib_core vb_cs vb_cg
.endc
.end
