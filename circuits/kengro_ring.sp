.subckt kengro_ring vbn vbp run rst p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* stage 0, p(k) driven from p(k+3)
xmph0 cp0 runb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=3.36u ps=7.36u
xmps0 ap0 vbp cp0 vdd sg13_lv_pmos w=14.4u l=0.3u ng=4 ad=2.448p as=3.672p pd=8.56u ps=15.76u $ tail of the stage, 7.2 Idac
xmpi0 p0 p3 ap0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpi4 p4 p7 ap0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmni0 p0 p3 an0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmni4 p4 p7 an0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmns0 an0 vbn cn0 vss sg13_lv_nmos w=7.2u l=0.3u ng=4 ad=1.224p as=1.836p pd=4.96u ps=8.56u $ tail of the stage, 7.2 Idac
xmnf0 cn0 run vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.36u ps=4.36u

* stage 1
xmph1 cp1 runb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=3.36u ps=7.36u
xmps1 ap1 vbp cp1 vdd sg13_lv_pmos w=14.4u l=0.3u ng=4 ad=2.448p as=3.672p pd=8.56u ps=15.76u
xmpi1 p1 p4 ap1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpi5 p5 p0 ap1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmni1 p1 p4 an1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmni5 p5 p0 an1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmns1 an1 vbn cn1 vss sg13_lv_nmos w=7.2u l=0.3u ng=4 ad=1.224p as=1.836p pd=4.96u ps=8.56u
xmnf1 cn1 run vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.36u ps=4.36u

* stage 2
xmph2 cp2 runb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=3.36u ps=7.36u
xmps2 ap2 vbp cp2 vdd sg13_lv_pmos w=14.4u l=0.3u ng=4 ad=2.448p as=3.672p pd=8.56u ps=15.76u
xmpi2 p2 p5 ap2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpi6 p6 p1 ap2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmni2 p2 p5 an2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmni6 p6 p1 an2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmns2 an2 vbn cn2 vss sg13_lv_nmos w=7.2u l=0.3u ng=4 ad=1.224p as=1.836p pd=4.96u ps=8.56u
xmnf2 cn2 run vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.36u ps=4.36u

* stage 3
xmph3 cp3 runb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=3.36u ps=7.36u
xmps3 ap3 vbp cp3 vdd sg13_lv_pmos w=14.4u l=0.3u ng=4 ad=2.448p as=3.672p pd=8.56u ps=15.76u
xmpi3 p3 p6 ap3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpi7 p7 p2 ap3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmni3 p3 p6 an3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmni7 p7 p2 an3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmns3 an3 vbn cn3 vss sg13_lv_nmos w=7.2u l=0.3u ng=4 ad=1.224p as=1.836p pd=4.96u ps=8.56u
xmnf3 cn3 run vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.36u ps=4.36u

* cross-coupled keepers
xmkp0 p0 p4 kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn0 p0 p4 kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp4 p4 p0 kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn4 p4 p0 kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp1 p1 p5 kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn1 p1 p5 kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp5 p5 p1 kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn5 p5 p1 kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp2 p2 p6 kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn2 p2 p6 kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp6 p6 p2 kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn6 p6 p2 kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp3 p3 p7 kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn3 p3 p7 kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkp7 p7 p3 kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkn7 p7 p3 kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* keeper rails, weak while running
xmkpw kp vss vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmknw kn vdd vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmkps kp run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ strong while run is low
xmkns kn runb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong while run is low

* run inverter
xmrp runb run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrn runb run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reset to p0=1, p1=p2=p3=0
xmr0 p0 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ dummy for equal phase load
xmr1 p1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr2 p2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr3 p3 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr4 p4 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr5 p5 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr6 p6 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmr7 p7 vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phase wires
xcw0 p0 vss cparasitic c=2f
xcw1 p1 vss cparasitic c=2f
xcw2 p2 vss cparasitic c=2f
xcw3 p3 vss cparasitic c=2f
xcw4 p4 vss cparasitic c=2f
xcw5 p5 vss cparasitic c=2f
xcw6 p6 vss cparasitic c=2f
xcw7 p7 vss cparasitic c=2f
.ends
