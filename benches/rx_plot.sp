cistern-wake receive 101100, with the waveforms for its plot

.include $ROOT/benches/coil.sp
.include $ROOT/blocks/offset_core.sp
.include $ROOT/blocks/cistern_wake.sp
.param pin_dbm=-40 step_mv=0
.param l_in=8n l_load=24n f0=2.45g
.param emf={sqrt(400*1e-3*10^(pin_dbm/10))}

* supply with board decoupling, stepped during bits 1 to 3 when step_mv is set
Vsupply supply 0 PWL(0 {vdd} 8.5u {vdd} 8.55u {vdd+step_mv*1m} 10.5u {vdd+step_mv*1m} 10.55u {vdd})
Rsupply supply vdd 0.2
Cboard vdd 0 10n

* clock, 8 MHz with 0.5 ns edges from a 50 ohm driver
Vclk clk_drive 0 PULSE(0 {vdd} 125n 0.5n 0.5n 62n 125n)
Rclk clk_drive clk 50

* enable between clock edges after a 2 ns reset pulse, as in the trim bench; thr = 3
Ven en_drive 0 PWL(0 0 10n 0 10.5n {vdd} 12.5n {vdd} 13n 0 0.56u 0 0.562u {vdd})
Ren en_drive en 1k
Vthr thr_drive 0 {vdd}
Rthr thr_drive thr_high 1k

* carrier keyed 101100 from 7.5 us, bit edges on clock edges, 2 ns envelope edges
Venv env 0 PWL(0 0 7.5u 0 7.502u 1 8.5u 1 8.502u 0 9.5u 0 9.502u 1 11.5u 1 11.502u 0)
Bsource source 0 V = v(env) * {emf} * sin(6.2832 * {f0} * time)
Rsource source port 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* receiver
Xdut vdd 0 rf_in rf_load en clk 0 0 thr_high thr_high rx_data trim_done
+ tc6 tc5 tc4 tc3 tc2 tc1 tc0 det_sig det_ref cistern_wake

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
Cdet1 det_sig 0 5f
Cdet2 det_ref 0 5f

* Use trapezoidal integration at reltol 1e-3 to follow the carrier in fewer points.
* At typical a run took 10.6 CPU-minutes with gear and 6.2 with trap, with the same
* decisions and the same power within 0.1%.
.option method=trap reltol=1e-3

.control
* XSPICE breakpoints can place two accepted points closer than ten digits resolve
set numdgt=16
set wr_singlescale
set wr_vecnames
save v(clk) v(rx_data) v(env) v(trim_done) v(supply) i(vsupply) v(det_sig) v(det_ref) v(xdut.xcore.bb_p) v(xdut.xcore.bb_n)
tran 5n 13.7u
meas tran supply_current avg i(vsupply) from=7.5u to=13.5u
meas tran supply_voltage avg v(supply) from=7.5u to=13.5u
let power_mw = -supply_current * supply_voltage * 1e3
echo "power_mw = $&power_mw"
let clk = v(clk)
let rx = v(rx_data)
let env = v(env)
let done = v(trim_done)
wrdata rx_wave.txt clk rx env done

* plot table on the 5 ns grid of the tran line
let det = v(det_sig) - v(det_ref)
let out = v(xdut.xcore.bb_p) - v(xdut.xcore.bb_n)
linearize det out rx env clk
wrdata rx_plot.txt det out rx env clk
.endc
.end
