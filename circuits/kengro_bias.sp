.subckt kengro_bias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iquench idetect vdd vss

* reference diode, 156 nA a unit
xref iref iref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=64 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long thin-oxide units, moderately inverted, match to about 2%

* base and binary weights, sunk from a long pmos diode
xbase db iref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=44 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 44 units, so code 63 carries 2.43 times code 0 and the drawn ring spans 1 ns at every crossing
xw0 d0 iref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xw1 d1 iref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xw2 d2 iref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xw3 d3 iref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xw4 d4 iref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xw5 d5 iref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* steering switches, about 0.075u a unit for an equal drop
xsb vpl vdd db vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u $ always on, matches the switch drop
xs0 vpl code0 d0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs1 vpl code1 d1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs2 vpl code2 d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs3 vpl code3 d3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xs4 vpl code4 d4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xs5 vpl code5 d5 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xt0 dump code0 d0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xt1 dump code1 d1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xt2 dump code2 d2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xt3 dump code3 d3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xt4 dump code4 d4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xt5 dump code5 d5 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* dump diode, holds the idle weights near the dac node
xdd dump dump vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* dac current into long mirrors, whose copies do not follow the drain voltage
xpl vpl vpl vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpn vbn vpl vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 0.75 idac
xpm vnl vpl vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ a quarter of idac
xnl vnl vnl vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnp vbp vnl vss vss sg13_lv_nmos w=2.25u l=0.5u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u $ 0.56 idac
xnv vcp vnl vss vss sg13_lv_nmos w=1.12u l=0.5u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u $ half the reference current

* ring bias at the tails' length
* The pmos reference runs at about the drain voltage of a tail in a transition,
* held there by a cascode, because a short pmos copies its current with a ratio
* that otherwise moves 15% between the slow and fast corners.
xdp pc vbp vdd vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.24u ps=3.24u
xdc vbp vcp pc vdd sg13_lv_pmos w=1.28u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.24u ps=3.24u
xdv vcp vcp vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the cascode gate
xdn vbn vbn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ narrow, its width shift holds the tails against process

* fixed front-end currents
xfold pf iref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 1.25 uA
xdf pf pf vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=5 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xquench iquench pf vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=12 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdetect idetect pf vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sequencer bias, fixed and outside the dac
xseqm vseq pf vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 5 uA
xseqd vseq vseq vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 10 uA per um, as vbn at code 32

.ends
