* wiring capacitors of a made-up core, for tests/pair_caps.test
.subckt core det_sig det_ref bb_p bb_n vdd vss
Cw0 det_sig vss 10f
Cw1 det_ref vss 1.1e-14
Cw2 det_sig vdd 2f
Cw3 det_ref vdd 5f
Cw4 det_sig det_ref 1f
Cw5 det_sig bb_p 3f
Cw6 bb_p vss 20f
Cw7 bb_n vss 20f
Cw8 bb_p bb_n 4f
Cw9 det_sig vss 0.5f
Xm1 det_sig bb_p vss vss sg13_lv_nmos w=1u l=1u
.ends
