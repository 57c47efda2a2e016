cistern-wake model parameters: detector pair at two carrier levels

* gate peaks asked for, and the times of the two bursts
.param gate1=60m gate2=120m f0=2.45g
.param on1=50n off1=300n on2=450n off2=650n stop=660n
.param source1=0 source2=0
.csparam gate1={gate1} gate2={gate2} stop_time={stop}

* clock and its gate held low, so the comparator stays in precharge
Rclk clk 0 10k
Rcmp cmp_en 0 10k

* carrier at rf_load from a 50 ohm source riding on vdd
* The RF stage is left out, so this source alone sets the tank node. The AC source
* in series gives the gate's share of the source, from which the levels are set.
Venv env 0 PWL(0 0 {on1} 0 {on1+2n} {source1} {off1} {source1} {off1+2n} 0
+ {on2} 0 {on2+2n} {source2} {off2} {source2} {off2+1n} {source2})
Bcarrier carrier 0 V = {vdd} + v(env) * sin(6.2832 * {f0} * time)
Vac carrier carrier_ac dc 0 ac 1
Rsource carrier_ac rf_load 50

* reltol 1e-5, as in the transistor chain: the output step is read on a node near
* 0.6 V, and at 1e-3 the chain's step at -40 dBm came out 1.9% higher
.option method=trap reltol=1e-5

.control
set numdgt=16
set wr_singlescale
set wr_vecnames

* gate share of the source at the carrier frequency
ac lin 1 2.45g 2.45g
let share = mag(v(xcore.xdet.g_sig))
let amplitude1 = gate1 / share
let amplitude2 = gate2 / share
echo "share = $&share"
alterparam source1 = $&amplitude1
alterparam source2 = $&amplitude2
reset

* two bursts
save v(det_sig) v(det_ref)
* Take at most 10 ps a step, about 40 a carrier cycle. The rectified output follows
* the carrier's peaks, and with ngspice's own steps (about 8 a cycle) it read 28% low.
tran 1n $&stop_time 0 10p
let det = v(det_sig) - v(det_ref)
wrdata detector.txt det
.endc
.end
