.subckt kengro_seq hit arm cal_mode cal_start cal_stop stop clear vseq run rst sample strobe valid vdd vss

* cal_mode complement
xmcalp calb cal_mode vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmcaln calb cal_mode vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* hit edge window
xmh1p hitd1 hit vdd vdd sg13_lv_pmos w=0.3u l=0.8u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long l sets a window of 0.7 ns, 0.9 ns at slow
xmh1n hitd1 hit vss vss sg13_lv_nmos w=0.3u l=0.8u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmh2p hitd2 hitd1 vdd vdd sg13_lv_pmos w=0.3u l=0.8u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmh2n hitd2 hitd1 vss vss sg13_lv_nmos w=0.3u l=0.8u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmh3p hitd3 hitd2 vdd vdd sg13_lv_pmos w=0.3u l=0.8u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmh3n hitd3 hitd2 vss vss sg13_lv_nmos w=0.3u l=0.8u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* start set by a hit edge while armed, out of calibration and not stopped
xmsh1 startb hit sh1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ five high, wide because the stack sets most of the start latency
xmsh2 sh1 hitd3 sh2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsh3 sh2 arm sh3 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsh4 sh3 calb sh4 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsh5 sh4 stoppedb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* start set by cal_start, which the logic raises only in calibration
xmsc1 startb cal_start vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* start latch
xmsap started startb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ flips the latch inside the hit window at slow, the 2u resets still win
xmsan started startb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsbp startb started vdd vdd sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak so the set stacks win, short enough to clear startb within the dead time
xmsbn startb started vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsr1 started done vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsr2 started clear vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* stop edge window
xmt1p stopd1 stop vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt1n stopd1 stop vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt2p stopd2 stopd1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt2n stopd2 stopd1 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt3p stopd3 stopd2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmt3n stopd3 stopd2 vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stop set by a laser edge out of calibration
xmth1 stoppedb stop th1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmth2 th1 stopd3 th2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmth3 th2 calb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stop set by cal_stop once started
xmtc1 stoppedb cal_stop tc1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cal_stop stays high past the reset, so it needs started
xmtc2 tc1 started tc2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtc3 tc2 cal_mode vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stop latch
xmtap stopped stoppedb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong, stopped carries the freeze
xmtan stopped stoppedb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtbp stoppedb stopped vdd vdd sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak so the set stacks win, short so stoppedb is clear before the reset ends
xmtbn stoppedb stopped vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmtr1 stopped done tr1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ stopped clears only after started, so run cannot glitch
xmtr3 tr1 startb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtr2 stopped clear vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* run is started and not stopped
xmrp1 runp startb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrp2 runi stopped runp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmrn1 runi startb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrn2 runi stopped vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* run buffer
* run carries about 80 um of switch and inverter gate in the ring, so the
* gate above drove it with edges of 0.5 ns at slow and the ring ran on after a stop
xmbp1 runn runi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=2.68u ps=5.36u
xmbn1 runn runi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbp2 run runn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=8.68u ps=17.36u $ fanout near 4 on the ring's run pin
xmbn2 run runn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u

* valid and reset of ring and counter
xmvp valid startb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmvn valid startb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrsp rst valid vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ring and counter reset gates
xmrsn rst valid vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* settle delay, starved from the fixed vseq
xmd1p ramp1 stopped vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ wide, the chain unwinds through the three precharges
xmd1n ramp1 stopped foot1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmd1s foot1 vseq vss vss sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 5 uA
xcd1 ramp1 vss cap_cmim w=3.25u l=3.25u $ sample after the drawn core's phase buffers resolve at slow, with 30% to spare
xma1p settled ramp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xma1n settled ramp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* sample window
xmd2p ramp2 settled vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmd2n ramp2 settled foot2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmd2s foot2 vseq vss vss sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcd2 ramp2 vss cap_cmim w=1.2u l=1.2u $ strobe after a late count edge and 1.3 times the full ripple at slow, counted from the freeze
xma2p strobe ramp2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xma2n strobe ramp2 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* hold after strobe
xmd3p ramp3 strobe vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmd3n ramp3 strobe foot3 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmd3s foot3 vseq vss vss sg13_lv_nmos w=0.5u l=0.3u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcd3 ramp3 vss cap_cmim w=1.2u l=1.2u $ near the smallest mim, the hold is mostly the latch reset
xma3p done ramp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xma3n done ramp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* sample is settled and not strobe
xmop1 samp1 ramp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ reads the ramp, the core's buffer squares the edge
xmop2 sample strobe samp1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmon1 sample ramp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmon2 sample strobe vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wire loads
xcw1 run vss cparasitic c=3f
xcw6 runi vss cparasitic c=0.5f
xcw2 rst vss cparasitic c=3f
xcw3 sample vss cparasitic c=2f
xcw4 startb vss cparasitic c=0.5f
xcw5 stoppedb vss cparasitic c=0.5f

.ends
