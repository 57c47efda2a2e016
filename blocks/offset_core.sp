* Offset core

.subckt offset_core rf_load det_sig det_ref d6 d5 d4 d3 d2 d1 d0 half clk cmp_en dec ib_core vdd vss

* detector pair
Xdet rf_load det_sig det_ref vbn vdd vss det_pair

* baseband and trim DAC on the same loads
Xbb det_sig det_ref bb_p bb_n ib_core vbn vcas vdd vss baseband
Xdac d6 d5 d4 d3 d2 d1 d0 half bb_p bb_n vbn vcas vdd vss trim_dac

* comparator, clock gated by the trim logic
* cmp_en rises only while clk is low and falls with en; while it is low the StrongARM stays in precharge
* drive 2, as the buffer it replaced: 8 um of tail and precharge gates plus the wire, about 20 fF
Xclk clk_buf clk cmp_en vdd vss sg13g2_and2_2
Xcmp bb_p bb_n clk_buf dec vdd vss comparator

.ends offset_core
