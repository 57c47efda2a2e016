* Offset trim DAC

.subckt trim_dac d6 d5 d4 d3 d2 d1 d0 half outp outn vbn vcas vdd vss

* reference, about 1 uA from vbn turned around by a PMOS mirror
* Xr1 is long on purpose. Its threshold sits 10 to 18 mV under that of the 4 um core diode (least
* at fast_hot), so the unit current falls against the baseband tail as temperature rises and cancels
* most of the n U_T growth of the step. Its 5 um width matches the diode's fingers.
Xr1 rp vbn vss vss sg13_lv_nmos w=5u l=32u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
Xr2 rp rp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
Xr3 vdac rp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* unit diode, 30 fingers of 0.8 um by 8 um
* every source below uses the same finger, so the ratios hold in weak inversion, where the narrow-width effect is strong
Xrd vdac vdac vss vss sg13_lv_nmos w=24u l=8u ng=30 as=4.35p ad=4.08p ps=23.7u pd=22.2u
XCd vdac vss cap_cmim w=25.82u l=25.82u

* bit complements
Xi6p d6b d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xi6n d6b d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xi5p d5b d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xi5n d5b d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xi4p d4b d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xi4n d4b d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xi3p d3b d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xi3n d3b d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xi2p d2b d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xi2n d2b d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xi1p d1b d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xi1n d1b d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xi0p d0b d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xi0n d0b d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* binary sources, 2^k fingers each
Xu6 s6 vdac vss vss sg13_lv_nmos w=51.2u l=8u ng=64 as=8.98p ad=8.7p ps=48.8u pd=47.4u
Xu5 s5 vdac vss vss sg13_lv_nmos w=25.6u l=8u ng=32 as=4.62p ad=4.35p ps=25.2u pd=23.7u
Xu4 s4 vdac vss vss sg13_lv_nmos w=12.8u l=8u ng=16 as=2.45p ad=2.18p ps=13.3u pd=11.8u
Xu3 s3 vdac vss vss sg13_lv_nmos w=6.4u l=8u ng=8 as=1.36p ad=1.09p ps=7.4u pd=5.92u
Xu2 s2 vdac vss vss sg13_lv_nmos w=3.2u l=8u ng=4 as=0.816p ad=0.544p ps=4.44u pd=2.96u
Xu1 s1 vdac vss vss sg13_lv_nmos w=1.6u l=8u ng=2 as=0.544p ad=0.272p ps=2.96u pd=1.48u
Xu0 s0 vdac vss vss sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=1.48u pd=1.48u

* steering, a set bit sinks from outp
Xp6 sump d6 s6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xn6 sumn d6b s6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xp5 sump d5 s5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xn5 sumn d5b s5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xp4 sump d4 s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xn4 sumn d4b s4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xp3 sump d3 s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xn3 sumn d3b s3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xp2 sump d2 s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xn2 sumn d2b s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xp1 sump d1 s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xn1 sumn d1b s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xp0 sump d0 s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xn0 sumn d0b s0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* centring unit
* the seven bits always sink 127 units in all, so one more unit into outn puts the zero at code 64
Xuc sc vdac vss vss sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=1.48u pd=1.48u
Xsc sumn vdd sc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* half-step unit
* one unit is half a step because a code step moves two units across; with half low it is dumped to vdd
Xi7p halfb half vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xi7n halfb half vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xuh sh vdac vss vss sg13_lv_nmos w=0.8u l=8u ng=1 as=0.272p ad=0.272p ps=1.48u pd=1.48u
Xsh sumn half sh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xdh vdd halfb sh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* output cascodes on the baseband's cascode bias
* the MSB source's drain is tens of fF and goes to whichever side its bit selects, so without
* these the comparator's kickback met a code-dependent load and the search missed by steps
Xkp outp vcas sump vss sg13_lv_nmos w=10u l=0.5u ng=2 as=1.8p ad=1.7p ps=11.8u pd=10.7u
Xkn outn vcas sumn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=1.8p ad=1.7p ps=11.8u pd=10.7u

* bleed, 8 units a side, keeps both cascodes conducting at codes 0 and 127
Xbp sump vdac vss vss sg13_lv_nmos w=6.4u l=8u ng=8 as=1.36p ad=1.09p ps=7.4u pd=5.92u
Xbn sumn vdac vss vss sg13_lv_nmos w=6.4u l=8u ng=8 as=1.36p ad=1.09p ps=7.4u pd=5.92u

.ends trim_dac
