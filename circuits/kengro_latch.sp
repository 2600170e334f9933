.subckt kengro_latch p sample sampleb q tapb tap vdd vss

* schmitt phase buffer
xmp1 s1 p vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ tapb reaches the rail at 1 GHz at ss, 1.08 V with the drawn wiring
xmp2 tapb p s1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmp3 s1 tapb vss vdd sg13_lv_pmos w=0.45u l=0.3u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ sets the falling threshold
xmn1 n1 p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn2 tapb p n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn3 n1 tapb vdd vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the rising threshold

* clocked inverter, q held on its load while sample is low
xmlp1 l1 tapb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlp2 q sampleb l1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmln2 q sample l2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmln1 l2 tapb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* tap inverter
* Every cell has one, so all eight phases see the same latch. Only the tap of
* phase 0 clocks the counter.
xmtp tap tapb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmtn tap tapb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* wiring of the drawn cell
xwt tapb vss cparasitic c=1.4f
xwn n1 vss cparasitic c=1.8f
xwq q vss cparasitic c=3f
.ends
