.subckt kengro_core vbn vbp run rst sample q0 q1 q2 q3 q4 q5 q6 q7 tap0 vdd vss

xring vbn vbp run rst p0 p1 p2 p3 p4 p5 p6 p7 vdd vss kengro_ring

* sample buffer
xsp sampleb sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsn sampleb sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp samplei sampleb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtn samplei sampleb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* phase latches
xl0 p0 samplei sampleb q0 tapb0 vdd vss kengro_latch
xl1 p1 samplei sampleb q1 tapb1 vdd vss kengro_latch
xl2 p2 samplei sampleb q2 tapb2 vdd vss kengro_latch
xl3 p3 samplei sampleb q3 tapb3 vdd vss kengro_latch
xl4 p4 samplei sampleb q4 tapb4 vdd vss kengro_latch
xl5 p5 samplei sampleb q5 tapb5 vdd vss kengro_latch
xl6 p6 samplei sampleb q6 tapb6 vdd vss kengro_latch
xl7 p7 samplei sampleb q7 tapb7 vdd vss kengro_latch

* counter tap on phase 0, its gate load on the others
xtap0p tap0 tapb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xtap0n tap0 tapb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xtapb1 tapb1 vss cparasitic c=0.6f $ gate of the tap inverter, 0.45 um2 of thin oxide with overlap
xtapb2 tapb2 vss cparasitic c=0.6f
xtapb3 tapb3 vss cparasitic c=0.6f
xtapb4 tapb4 vss cparasitic c=0.6f
xtapb5 tapb5 vss cparasitic c=0.6f
xtapb6 tapb6 vss cparasitic c=0.6f
xtapb7 tapb7 vss cparasitic c=0.6f
.ends
