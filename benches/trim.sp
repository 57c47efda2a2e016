cistern-wake trim time and residual offset

.include $ROOT/benches/coil.sp
.include $ROOT/blocks/offset_core.sp
.include $ROOT/blocks/cistern_wake.sp
.param l_in=8n l_load=24n ramp_gain=40n

* supply with board decoupling
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.2
Cboard vdd 0 10n

* clock, 8 MHz with 0.5 ns edges from a 50 ohm driver
Vclk clk_drive 0 PULSE(0 {vdd} 125n 0.5n 0.5n 62n 125n)
Rclk clk_drive clk 50

* enable between clock edges, after a 2 ns pulse: the cosimulated logic sees only edges, so
* its asynchronous reset loads code 64 only on a falling en, where silicon holds it while en is low
Ven en_drive 0 PWL(0 0 10n 0 10.5n {vdd} 12.5n {vdd} 13n 0 0.56u 0 0.562u {vdd})
Ren en_drive en 1k

* RF port terminated through the off-core coils
Rport port 0 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* current into det_sig after trim: hold, down, then up and down at 0.1 of the swing a clock
* ramp_gain sweeps about +-0.34 mV at typ and +-0.28 mV at fast_hot, where the follower's
* conductance is highest, which still reaches past the 250 uV row there.
* A decision reads the node about 30 ns back (detector and baseband lags), so the down ramp's
* points sit at 2 x (turn + lag) from the up ramp's, modulo a clock. The turn 63.75 ns after
* an edge puts them about halfway between at typical, and the mean of the two flips is then
* within a quarter of a clock's step; a lag that differs by an eighth of a clock (16 ns) at a
* corner moves that to three eighths, and grids that coincide would leave half a step.
Vramp ramp 0 PWL(0 0 6u 0 6.25u -1 8.81375u 1.051 11.3775u -1)
Ginj 0 det_sig ramp 0 {ramp_gain}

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

* The header's reltol of 1e-4 stays: at 1e-3 the sign-off draw met the clock-edge stop once, and
* the frozen case stopped 6 of 90 times against 1 (doc/design_notes.md, "Mismatch runs stop at a
* clock edge"); a run takes about 2.4 times as long
.control
* XSPICE breakpoints can place two accepted points closer than ten digits resolve
set numdgt=16
set wr_singlescale
set wr_vecnames
save v(en) v(trim_done) v(clk) v(det_sig) v(det_ref) v(xdut.dec) v(ramp)
+ v(tc6) v(tc5) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
* A 4 ns largest step: with 5 ns ngspice stopped the slow_cold run at 23.501 us with
* "timestep too small" (doc/design_notes.md, "Mismatch runs stop at a clock edge")
tran 4n 11.3775u
let en = v(en)
let done = v(trim_done)
let clk = v(clk)
let sig = v(det_sig)
let ref = v(det_ref)
let dec = v(xdut.dec)
let ramp = v(ramp)
let code6 = v(tc6)
let code5 = v(tc5)
let code4 = v(tc4)
let code3 = v(tc3)
let code2 = v(tc2)
let code1 = v(tc1)
let code0 = v(tc0)
wrdata trim_wave.txt en done clk sig ref dec ramp code6 code5 code4 code3 code2 code1 code0
.endc
.end
