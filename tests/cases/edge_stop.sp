comparator and clock gate stopped by a diverged Newton step

* Frozen copy of the comparator as it stood when the stop was found, so that the
* case keeps reproducing after the block changes. At 74 C ngspice stops at the
* clock edge at 875 ns with "timestep too small" (doc/design_notes.md).
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-3
.temp 74
.param vdd=1.2

.subckt comparator_frozen inp inn clk dec vdd vss
Xm0 t clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.84p ad=0.6p ps=5.3u pd=3.2u
Xm1 x1 inp t vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.84p ad=0.6p ps=5.3u pd=3.2u
Xm2 x2 inn t vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.84p ad=0.6p ps=5.3u pd=3.2u
Xm3 on op x1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xm4 op on x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xm5 on op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xm6 op on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xr1 on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xr2 op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xr3 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xr4 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xw1 on vss cparasitic c=2f
Xw2 op vss cparasitic c=2f
Xi1 ion on vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
Xi2 ion on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xi3 iop op vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
Xi4 iop op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
Xw3 ion vss cparasitic c=1f
Xw4 iop vss cparasitic c=1f
Xa1 pa q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xa2 qb ion pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xa3 qb ion vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xa4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xb1 pb qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xb2 q iop pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xb3 q iop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xb4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xo1 dec qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xo2 dec qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xo3 qd q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xo4 qd q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
.ends comparator_frozen

* supply with board decoupling
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.2
Cboard vdd 0 10n

* clock, 8 MHz with 0.5 ns edges from a 50 ohm driver
Vclk clk_drive 0 PULSE(0 {vdd} 125n 0.5n 0.5n 62n 125n)
Rclk clk_drive clk 50
Ven cmp_en 0 {vdd}

* inputs through the baseband's 47 kohm loads, sweeping slowly through balance
Vcm cm 0 0.655
Vd dp cm PWL(0 -1m 24u 1m)
Rp dp inp 47k
Rn cm inn 47k
Cp inp 0 20f
Cn inn 0 20f

* clock gate and comparator
Xclk clk_buf clk cmp_en vdd 0 sg13g2_and2_2
Xcmp inp inn clk_buf dec vdd 0 comparator_frozen
Cw clk_buf 0 5f
Cd dec 0 3f

.control
tran 4n 1u
let end_time = time[length(time)-1]
echo "end_time = $&end_time"
.endc
.end
