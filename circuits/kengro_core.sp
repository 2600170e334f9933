.subckt kengro_core vbn vbp run rst sample q0 q1 q2 q3 q4 q5 q6 q7 tap0 vdd vss

xring vbn vbp run rst p0 p1 p2 p3 p4 p5 p6 p7 vdd vss kengro_ring

* sample buffer
xsp sampleb sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsn sampleb sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp samplei sampleb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtn samplei sampleb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* phase latches
xl0 p0 samplei sampleb q0 tapb0 tap0 vdd vss kengro_latch
xl1 p1 samplei sampleb q1 tapb1 tapd1 vdd vss kengro_latch
xl2 p2 samplei sampleb q2 tapb2 tapd2 vdd vss kengro_latch
xl3 p3 samplei sampleb q3 tapb3 tapd3 vdd vss kengro_latch
xl4 p4 samplei sampleb q4 tapb4 tapd4 vdd vss kengro_latch
xl5 p5 samplei sampleb q5 tapb5 tapd5 vdd vss kengro_latch
xl6 p6 samplei sampleb q6 tapb6 tapd6 vdd vss kengro_latch
xl7 p7 samplei sampleb q7 tapb7 tapd7 vdd vss kengro_latch
.ends
