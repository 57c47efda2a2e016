cistern-wake residual offset with a held trim code

.include $ROOT/benches/coil.sp
.include $ROOT/blocks/offset_core.sp
.include $ROOT/benches/held.sp
.param l_in=8n l_load=24n ramp_gain=92n

* held code: code in the nominal run, code_1 to code_3 in mismatch samples 1 to 3
.param code=64 code_1=64 code_2=64 code_3=64 seed=0
.param sample={seed - 10000*floor(seed/10000)}
.param nominal_code={code} sample1_code={code_1} sample2_code={code_2} sample3_code={code_3}
.param held={sample == 1 ? sample1_code : sample == 2 ? sample2_code : sample == 3 ? sample3_code : nominal_code}

* supply with board decoupling
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.2
Cboard vdd 0 10n

* clock, 8 MHz with 0.5 ns edges from a 50 ohm driver
Vclk clk_drive 0 PULSE(0 {vdd} 125n 0.5n 0.5n 62n 125n)
Rclk clk_drive clk 50

* enable high from the start, so the run begins at the enabled operating point
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* RF port terminated through the off-core coils
Rport port 0 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* current into det_sig: hold, down, then up and down at about 50 uV a clock
* The turn sits 63.75 ns after an edge, as in the trim bench, so the points of the two
* ramps interleave. The swing is about twice the trim bench's, as the residual drifts
* well past 0.4 mV over temperature.
Vramp ramp 0 PWL(0 0 1.75u 0 2.25u -1 6.43875u 1.03091 10.6275u -1)
Ginj 0 det_sig ramp 0 {ramp_gain}

* receiver
Xdut vdd 0 rf_in rf_load en clk rx_data trim_done tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ det_sig det_ref cistern_wake_held code={held}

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

* mismatch witness, drawn after every other device; its threshold shift names the draw
Vwitness witness 0 {vdd/2}
Xwitness witness witness 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* as in the trim bench, which moved its residual by under 0.1 uV against 1e-4
.option reltol=1e-3

.control
* XSPICE breakpoints can place two accepted points closer than ten digits resolve
set numdgt=16
set wr_singlescale
set wr_vecnames

* A mismatch sample's seed is its number (plus 10000 times --seed), and the witness is
* drawn only in a sample, so a sample takes its own code here. The draw survives the reset.
op
let witness_mv = @n.xwitness.nsg13_lv_nmos[delvto] * 1e3
echo "witness_mv = $&witness_mv"
if witness_mv ne 0
  alterparam seed = $rndseed
  reset
  op
end
let witness_held_mv = @n.xwitness.nsg13_lv_nmos[delvto] * 1e3
let held_code = (64*v(tc6) + 32*v(tc5) + 16*v(tc4) + 8*v(tc3) + 4*v(tc2) + 2*v(tc1) + v(tc0)) / v(vdd)
echo "seed = $rndseed"
echo "witness_held_mv = $&witness_held_mv"
echo "held_code = $&held_code"

save v(clk) v(det_sig) v(det_ref) v(xdut.dec) v(ramp)
tran 4n 10.6275u
let clk = v(clk)
let sig = v(det_sig)
let ref = v(det_ref)
let dec = v(xdut.dec)
let ramp = v(ramp)
wrdata retrim_wave.txt clk sig ref dec ramp
.endc
.end
