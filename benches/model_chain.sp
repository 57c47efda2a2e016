cistern-wake model check: transistor chain from the 50 ohm source to the baseband

.param pin_dbm=-40 burst_on=50n burst_off=350n stop=360n
.param l_in=8n l_load=24n f0=2.45g
.param emf={sqrt(400*1e-3*10^(pin_dbm/10))}
.csparam stop_time={stop}

* clock and its gate held low, so the comparator stays in precharge
Rclk clk 0 10k
Rcmp cmp_en 0 10k

* RF stage on the RIC's bias lines
Xrf rf_in rf_load vb_cs vb_cg vdd 0 rf_stage

* carrier burst from a 50 ohm source through the off-core coils, 2 ns envelope edges
Venv env 0 PWL(0 0 {burst_on} 0 {burst_on+2n} 1 {burst_off} 1 {burst_off+2n} 0)
Bsource source 0 V = v(env) * {emf} * sin(6.2832 * {f0} * time)
Rsource source port 50
Xlin port rf_in coil l={l_in}
Xlload vdd rf_load coil l={l_load}

* reltol 1e-5: the output step is a fraction of a millivolt on a node near 0.6 V at
* -60 dBm, and at 1e-3 the chain read it 58% high (0.322 against 0.203 mV at typ)
.option method=trap reltol=1e-5

.control
set numdgt=16
set wr_singlescale
set wr_vecnames
save v(det_sig) v(det_ref) v(xcore.bb_p) v(xcore.bb_n)
* Take at most 10 ps a step, about 40 a carrier cycle. The rectified output follows
* the carrier's peaks, and with ngspice's own steps (about 8 a cycle) it read 28% low.
tran 1n $&stop_time 0 10p
let det = v(det_sig) - v(det_ref)
let bb = v(xcore.bb_p) - v(xcore.bb_n)
wrdata chain.txt det bb
.endc
.end
