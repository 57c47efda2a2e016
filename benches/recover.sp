cistern-wake recovery after a strong burst

.include $ROOT/benches/coil.sp
.include $ROOT/blocks/offset_core.sp
.include $ROOT/benches/held.sp
.param pin_dbm=-10
.param l_in=8n l_load=24n f0=2.45g
.param emf={sqrt(400*1e-3*10^(pin_dbm/10))}

* Hold the code that the receiver slices with at slow_cold: the nominal trim there
* finds 65, and thr = 3 adds 3. Other corners pass their own code.
.param code=68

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

* one 1 us burst after eight clocks, bit edges on clock edges, 2 ns envelope edges
Venv env 0 PWL(0 0 1u 0 1.002u 1 2u 1 2.002u 0)
Bsource source 0 V = v(env) * {emf} * sin(6.2832 * {f0} * time)
Rsource source port 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* receiver with the code held
Xdut vdd 0 rf_in rf_load en clk rx_data trim_done tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ det_sig det_ref cistern_wake_held code={code}

* loads as in the receive bench
Ctc6 tc6 0 5f
Ctc5 tc5 0 5f
Ctc4 tc4 0 5f
Ctc3 tc3 0 5f
Ctc2 tc2 0 5f
Ctc1 tc1 0 5f
Ctc0 tc0 0 5f
Cdet1 det_sig 0 5f
Cdet2 det_ref 0 5f

* Use trapezoidal integration at reltol 1e-3, as the receive bench does, to follow
* the carrier in fewer points. At slow_cold and -10 dBm, reltol 1e-4 read the same
* decisions, with 1.27 against 1.32 mV on the detectors at the 0's first judged
* decision, in 3.2 times the CPU time.
.option method=trap reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(env) v(xdut.dec) v(det_sig) v(det_ref)
tran 5n 3u
let clk = v(clk)
let dec = v(xdut.dec)
let env = v(env)
let sig = v(det_sig)
let ref = v(det_ref)
wrdata recover_wave.txt clk dec env sig ref
.endc
.end
