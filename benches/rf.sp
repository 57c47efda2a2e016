* cistern-wake RF stage gain, S11 and stability

* supply and enable
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* bias, stage and the offset core as its load
Xbias en vb_cs vb_cg ib_core vdd 0 ric_bias
Xstage rf_in rf_load vb_cs vb_cg vdd 0 rf_stage
* the offset core loads the tank and the bias as in the receiver: DAC at code 64,
* comparator clock gated off, so dec only floats on its own wiring
Xcore rf_load det_sig det_ref vdd 0 0 0 0 0 0 0 0 0 dec ib_core vdd 0 offset_core

* off-core coils, Q = 10 at 2.45 GHz
.param f0=2.45g l_in=8n l_load=24n
Lin port1 in_loss {l_in}
Rin in_loss rf_in {6.2832*f0*l_in/10}
Lload vdd load_loss {l_load}
Rload load_loss rf_load {6.2832*f0*l_load/10}

* port 1 is the 50 ohm source, port 2 looks into rf_load through a DC block
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cport2 rf_load port2 1e-18
V2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control

* gain and S11 with port 2 open, so only the detector loads the tank
ac lin 1 2.45g 2.45g
let gain_db = db(mag(v(xcore.xdet.g_sig)) / 0.5)
print gain_db
sp lin 1 2.45g 2.45g 0
let s11_db = db(mag(s_1_1))
print s11_db

* stability with port 2 coupled in
alter cport2 = 100p
sp dec 40 0.1g 10g 0
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * s11_conj) + mag(s_1_2 * s_2_1))
let mu_min = vecmin(mu)
print mu_min
.endc
.end
