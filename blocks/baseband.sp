* Baseband differential stage

.subckt baseband inp inn outp outn ib_core vbn vcas vdd vss

* core bias diode
Xdio ib_core ib_core vss vss sg13_lv_nmos w=10u l=4u ng=2 as=1.8p ad=1.7p ps=12.6u pd=10.7u

* vbn filter, 10 kohm and 1 pF
* the resistor joins the two ports and keeps mirror noise from the RIC off the shared gate line
XRf ib_core vbn vss rppd w=0.5u l=19.6u b=0
XCf vbn vss cap_cmim w=25.82u l=25.82u

* tail, 20 uA
Xt tail vbn vss vss sg13_lv_nmos w=20u l=4u ng=4 as=3.6p ad=3.4p ps=22.2u pd=21.4u

* input pair, 40 um2 each, weak inversion
Xa da inp tail vss sg13_lv_nmos w=80u l=0.5u ng=16 as=14.1p ad=13.6p ps=87.3u pd=85.4u
Xb db inn tail vss sg13_lv_nmos w=80u l=0.5u ng=16 as=14.1p ad=13.6p ps=87.3u pd=85.4u

* cascodes
* the lv devices have an Early voltage near 1 V in weak inversion, which alone would cost a third of the gain
Xca outn vcas da vss sg13_lv_nmos w=40u l=0.5u ng=8 as=7.2p ad=6.8p ps=44.2u pd=42.6u
Xcb outp vcas db vss sg13_lv_nmos w=40u l=0.5u ng=8 as=7.2p ad=6.8p ps=44.2u pd=42.6u

* cascode bias, 1 uA into a two-diode stack
* the lower diode copies the follower level diode in det_pair, so the pair keeps about one Vgs across it
* the upper diode runs at the cascode current density
Xk1 pc vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xk2 pc pc vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xk3 vcas pc vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xk4 vcas vcas vk vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
Xk5 vk vk vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XCc vcas vss cap_cmim w=18u l=18u

* loads
XRa vdd outn vss rppd w=1u l=180u b=0
XRb vdd outp vss rppd w=1u l=180u b=0

* output filter, 250 fF a side, 12 ns with the loads
* it holds the comparator's kickback to a few tens of mV
XCa outn vss cap_cmim w=12.9u l=12.9u
XCb outp vss cap_cmim w=12.9u l=12.9u

.ends baseband
