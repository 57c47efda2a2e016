* cistern-wake RIC start-up from an enable edge and from a supply ramp

* stimulus: ramp = 0 gives an enable edge at 1 us on a steady supply,
* ramp = 1 a 1 us supply ramp from zero with en tied high
.param ramp=0
.param t_edge={1u - ramp*(1u - 1n)}
.param t_rise={2n + ramp*(1u - 2n)}
Vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 1u {vdd})
Ven en_drive 0 pwl(0 0 {t_edge} 0 {t_edge + t_rise} {vdd})
Ren en_drive en 1k

* bias, stage and detector load
Xbias en vb_cs vb_cg ib_core vdd 0 ric_bias
Xstage rf_in rf_load vb_cs vb_cg stage_vdd 0 rf_stage
* the offset core loads the tank and the bias as in the receiver: DAC at code 64,
* comparator clock gated off, so dec only floats on its own wiring
Xcore rf_load det_sig det_ref vdd 0 0 0 0 0 0 0 0 0 dec ib_core vdd 0 offset_core

* stage current probe: load coil and de-Q resistor together carry the cascode drain current
Vprobe vdd stage_vdd 0

* off-core coils at Q = 10 and the terminated 50 ohm port
.param f0=2.45g l_in=8n l_load=24n
Rport port1 0 50
Lin port1 in_loss {l_in}
Rin in_loss rf_in {6.2832*f0*l_in/10}
Lload stage_vdd load_loss {l_load}
Rload load_loss rf_load {6.2832*f0*l_load/10}

.control
set wr_singlescale
set wr_vecnames
save v(en) v(vdd) vprobe#branch

* Run 20 us past each event, so that a slow start is measured and fails on
* its figure instead of ending the run before the current settles.

* enable edge from the powered-down operating point
tran 2n 21u 0 10n
wrdata start_enable.dat v(en) vprobe#branch

* supply ramp with every node at zero
alterparam ramp=1
reset
tran 2n 20u 0 10n uic
wrdata start_ramp.dat v(vdd) vprobe#branch
.endc
.end
