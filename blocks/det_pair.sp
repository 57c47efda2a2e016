* Envelope detector pair

.subckt det_pair rf_load det_sig det_ref vbn vdd vss

* gate bias generator
* mirror 2 uA from vbn into a PMOS diode and back out into the stack
Xmb1 pg vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xmp1 pg pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xmp2 vgb pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* half-width replica of a follower at half its current, so vgb sits one follower Vgs above x
Xmr vgb vgb x vss sg13_lv_nmos w=10u l=1u ng=2 as=1.7p ad=1.8p ps=11.4u pd=10.7u
* this diode sets the output level, about 0.45 V at typ (0.45 to 0.48 V over the corners), which keeps the baseband tail and cascodes in saturation at every corner
Xmd x x vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XCb vgb vss cap_cmim w=18u l=18u

* gate feeds, 50 kohm each: 1% load on a 500 ohm tank, 55 ns with the coupling capacitor
* After a strong carrier the follower gate comes back about 14 mV high, from its nonlinear gate
* charge, and decays with this time constant; at 100 kohm it was still 2 to 3 mV high 200 ns later.
XRs vgb g_sig vss rppd w=0.5u l=98u b=0
XRr vgb g_ref vss rppd w=0.5u l=98u b=0

* coupling, 1 pF each
* the reference gate is coupled to vdd, not vss, so a supply step reaches both gates alike
XCs rf_load g_sig cap_cmim w=25.82u l=25.82u
XCr vdd g_ref cap_cmim w=25.82u l=25.82u

* followers, matched pair in weak inversion
Xms vdd g_sig det_sig vss sg13_lv_nmos w=20u l=1u ng=4 as=3.6p ad=3.6p ps=22.2u pd=21.4u
Xmf vdd g_ref det_ref vss sg13_lv_nmos w=20u l=1u ng=4 as=3.6p ad=3.6p ps=22.2u pd=21.4u

* sinks, 4 uA each from vbn; long devices keep the current match near 1%
* four separate 1 um fingers each, so that each half of the layout holds an ABBA group
Xns det_sig vbn vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.8u pd=10.8u
Xnf det_ref vbn vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=10.8u pd=10.8u

* output filters, 2 pF each; with 4 uA the fall time constant n U_T C / I is about 18 ns
* each is two halves, as the kit's cap_cmim is at most 30 um a side
XFs1 det_sig vss cap_cmim w=25.81u l=25.81u
XFs2 det_sig vss cap_cmim w=25.81u l=25.81u
XFr1 det_ref vss cap_cmim w=25.81u l=25.81u
XFr2 det_ref vss cap_cmim w=25.81u l=25.81u

* strong-carrier clamps, one PMOS a side, each in a well on its own output
* Each turns on exponentially once its output rises above the rest level, and so discharges the filter
* after a strong carrier far faster than the 4 uA sink. At rest each carries about 1.6% of the sink current at typ (0.9% at slow_cold),
* so it adds about 1% to the output conductance at typ and the same on both sides.
Xks vss vcl det_sig det_sig sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xkf vss vcl det_ref det_ref sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* clamp gate bias
* a replica four times a clamp, fed from x at the output level, sets vcl one clamp Vsg below it;
* the 80 kohm drop from vcl to vcp lowers the clamp current a further 40 mV, PTAT with the 0.5 uA
* the drop resistor is drawn as eight bars of 19.6 um
Xkr vcl vcp x x sg13_lv_pmos w=20u l=0.5u ng=4 as=4.1p ad=3.4p ps=26.7u pd=21.4u
XRk vcl vcp vss rppd w=0.5u l=156.8u b=0
* sink 0.5 uA from vbn, an eighth of a follower sink
Xkn vcp vbn vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* return the replica current to x, so the level diode keeps its 2 uA
Xkp x pg vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hold vcl against the clamps' gate coupling during a carrier edge
XCk vcl vss cap_cmim w=18u l=18u

.ends det_pair
