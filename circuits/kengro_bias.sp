.subckt kengro_bias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iquench idetect vdd vss

* reference diode
xref iref iref vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ thick oxide lifts the diode near the dac drains

* base and binary weights, sunk from the vbp diode at twice idac
xbase db iref vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=96 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw0 d0 iref vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw1 d1 iref vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw2 d2 iref vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw3 d3 iref vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw4 d4 iref vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xw5 d5 iref vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* steering switches, about 0.075u a unit for an equal drop
xsb vbp vdd db vss sg13_lv_nmos w=7.2u l=0.13u ng=1 ad=2.448p as=2.448p pd=15.08u ps=15.08u $ always on, matches the switch drop
xs0 vbp code0 d0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs1 vbp code1 d1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs2 vbp code2 d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs3 vbp code3 d3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xs4 vbp code4 d4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xs5 vbp code5 d5 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xt0 dump code0 d0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xt1 dump code1 d1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xt2 dump code2 d2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xt3 dump code3 d3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xt4 dump code4 d4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xt5 dump code5 d5 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* dump diode, holds the idle weights near the vbp level
xdd dump dump vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ring bias diodes
xdp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ carries 2 idac
xmn vbn vbp vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xdn vbn vbn vss vss sg13_lv_nmos w=2u l=0.3u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u $ carries 2 idac

* fixed front-end currents
xfold pf iref vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 1.25 uA
xdf pf pf vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquench iquench pf vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=12 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdetect idetect pf vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sequencer bias, fixed and outside the dac
xseqm vseq pf vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 5 uA
xseqd vseq vseq vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 10 uA per um, as vbn at code 32

.ends
