* cistern-wake RF gain and S11 from 1.5 to 3.5 GHz

* supply and enable
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* bias, stage and the offset core as its load, DAC at code 64 and comparator clock gated off
Xbias en vb_cs vb_cg ib_core vdd 0 ric_bias
Xstage rf_in rf_load vb_cs vb_cg vdd 0 rf_stage
Xcore rf_load det_sig det_ref vdd 0 0 0 0 0 0 0 0 0 dec ib_core vdd 0 offset_core

* off-core coils, Q = 10 at 2.45 GHz
.param f0=2.45g l_in=8n l_load=24n
Lin port1 in_loss {l_in}
Rin in_loss rf_in {6.2832*f0*l_in/10}
Lload vdd load_loss {l_load}
Rload load_loss rf_load {6.2832*f0*l_load/10}

* port 1 is the 50 ohm source; port 2 stays open, so only the detector loads the tank
V1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cport2 rf_load port2 1e-18
V2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* gain from the source's EMF/2 to the detector gate
ac lin 201 1.5g 3.5g
let gain_db = db(mag(v(xcore.xdet.g_sig)) / 0.5)
meas ac gain_peak_db max gain_db
wrdata rf_gain.txt gain_db

* input reflection on the same grid
sp lin 201 1.5g 3.5g 0
let s11_db = db(mag(s_1_1))
meas sp s11_least_db min s11_db
wrdata rf_s11.txt s11_db
.endc
.end
