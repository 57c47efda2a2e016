* StrongARM comparator

.subckt comparator inp inn clk dec vdd vss

* tail switch
Xm0 t clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.84p ad=0.6p ps=5.3u pd=3.2u

* input pair, 2 um2 each; kept small to hold kickback into the 47 kohm baseband loads low
* four 1 um units each, drawn ABBA in each half of the layout
Xm1 x1 inp t vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.36p ad=1.36p ps=10.8u pd=10.8u
Xm2 x2 inn t vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.36p ad=1.36p ps=10.8u pd=10.8u

* regenerative pair
Xm3 on op x1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xm4 op on x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xm5 on op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xm6 op on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* precharge while clk is low
Xr1 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xr2 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xr3 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xr4 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* buffers between the StrongARM and the latch
* the latch's gate capacitance depends on its state, and loading on and op with it
* directly gave a 10 mV hysteresis at the inputs, so each side sees only an inverter
Xi1 ion on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
Xi2 ion on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xi3 iop op vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
Xi4 iop op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* NOR latch, qb falls when on falls
* PMOS 2 um against NMOS 0.5 um balances the two-high stack against the single pull-down
Xa1 pa q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xa2 qb ion pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xa3 qb ion vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xa4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xb1 pb qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xb2 q iop pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xb3 q iop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xb4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* output inverter, with a matching dummy on q to balance the latch
Xo1 dec qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xo2 dec qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xo3 qd q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xo4 qd q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

.ends comparator
