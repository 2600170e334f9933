.subckt kengro_latch p sample sampleb q tapb vdd vss

* schmitt phase buffer
xmp1 s1 p vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ small, it loads the phase
xmp2 tapb p s1 vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmp3 s1 tapb vss vdd sg13_lv_pmos w=0.45u l=0.3u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ sets the falling threshold
xmn1 n1 p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn2 tapb p n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn3 n1 tapb vdd vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the rising threshold

* clocked inverter, q held on its load while sample is low
xmlp1 l1 tapb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmlp2 q sampleb l1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmln2 q sample l2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmln1 l2 tapb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends
