.subckt kengro_ring vbn vbp run rst p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* stage 0, p(k) driven from p(k+3)
xmph0 cp0 runb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 ad=4.08p as=8.16p pd=12.68u ps=25.36u $ run switch on the rail side, its node sits at vdd while running
xmps0 ap0 vbp cp0 vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u $ tail, short so the floor stays low
xmpi0 p0 p3 ap0 vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u $ input, strong against the tail at 1.08 V and ss
xmpi4 p4 p7 ap0 vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xmni0 p0 p3 an0 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmni4 p4 p7 an0 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmns0 an0 vbn cn0 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u
xmnf0 cn0 run vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u

* stage 1
xmph1 cp1 runb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 ad=4.08p as=8.16p pd=12.68u ps=25.36u
xmps1 ap1 vbp cp1 vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u
xmpi1 p1 p4 ap1 vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xmpi5 p5 p0 ap1 vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xmni1 p1 p4 an1 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmni5 p5 p0 an1 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmns1 an1 vbn cn1 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u
xmnf1 cn1 run vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u

* stage 2
xmph2 cp2 runb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 ad=4.08p as=8.16p pd=12.68u ps=25.36u
xmps2 ap2 vbp cp2 vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u
xmpi2 p2 p5 ap2 vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xmpi6 p6 p1 ap2 vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xmni2 p2 p5 an2 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmni6 p6 p1 an2 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmns2 an2 vbn cn2 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u
xmnf2 cn2 run vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u

* stage 3
xmph3 cp3 runb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2 ad=4.08p as=8.16p pd=12.68u ps=25.36u
xmps3 ap3 vbp cp3 vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u
xmpi3 p3 p6 ap3 vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xmpi7 p7 p2 ap3 vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xmni3 p3 p6 an3 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmni7 p7 p2 an3 vss sg13_lv_nmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u
xmns3 an3 vbn cn3 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u
xmnf3 cn3 run vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u

* keepers, cross-coupled on the rails
xmkp0 p0 p4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, enough to hold the pair complementary while running
xmkn0 p0 p4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkp4 p4 p0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkn4 p4 p0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkp1 p1 p5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkn1 p1 p5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkp5 p5 p1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkn5 p5 p1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkp2 p2 p6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkn2 p2 p6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkp6 p6 p2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkn6 p6 p2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkp3 p3 p7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkn3 p3 p7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkp7 p7 p3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkn7 p7 p3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* stop keepers, a pair on every phase whose own switches tie it to the
* supplies while run is low, so a frozen stage resolves at once. Each has its
* own source node: a node shared by two phases would join them through the
* keepers while the ring runs.
xmsp0 p0 p4 kp0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, the least load on the phase
xmsh0 kp0 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsn0 p0 p4 kn0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsf0 kn0 runb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmsp1 p1 p5 kp1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsh1 kp1 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsn1 p1 p5 kn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsf1 kn1 runb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmsp2 p2 p6 kp2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsh2 kp2 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsn2 p2 p6 kn2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsf2 kn2 runb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmsp3 p3 p7 kp3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsh3 kp3 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsn3 p3 p7 kn3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsf3 kn3 runb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmsp4 p4 p0 kp4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsh4 kp4 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsn4 p4 p0 kn4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsf4 kn4 runb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmsp5 p5 p1 kp5 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsh5 kp5 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsn5 p5 p1 kn5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsf5 kn5 runb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmsp6 p6 p2 kp6 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsh6 kp6 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsn6 p6 p2 kn6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsf6 kn6 runb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xmsp7 p7 p3 kp7 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsh7 kp7 run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsn7 p7 p3 kn7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmsf7 kn7 runb vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* run inverter for the pmos switches
xmrp runb run vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u
xmrn runb run vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* bias charge return
* When run rises, the pending stage's tails turn on from cut-off and draw gate
* charge from vbn and vbp. A replica tail on each line does the reverse at the
* same edge, on while stopped with no drain voltage and cut off while running,
* so the first periods are not stretched at any corner.
xmcbp runbb runb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the replica after its switch has opened
xmcbn runbb runb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmcn runbb vbn ccn vss sg13_lv_nmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u
xmcnf ccn runb vss vss sg13_lv_nmos w=4.4u l=0.13u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u
xmcp runb vbp ccp vdd sg13_lv_pmos w=6.6u l=0.13u ng=1 ad=2.244p as=2.244p pd=14.88u ps=14.88u
xmcph ccp run vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=1 ad=2.992p as=2.992p pd=18.28u ps=18.28u

* reset to p0=1, p1=p2=p3=0, the keepers set the complements
xmr1 p1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr2 p2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr3 p3 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr4 p4 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phase wires
xcw0 p0 vss cparasitic c=2.5f
xcw1 p1 vss cparasitic c=2.5f
xcw2 p2 vss cparasitic c=2.5f
xcw3 p3 vss cparasitic c=2.5f
xcw4 p4 vss cparasitic c=2.5f
xcw5 p5 vss cparasitic c=2.5f
xcw6 p6 vss cparasitic c=2.5f
xcw7 p7 vss cparasitic c=2.5f
.ends
