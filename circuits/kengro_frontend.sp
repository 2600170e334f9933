.subckt kengro_frontend anode arm hit iquench idetect vdd vddh vss

* arm up-shifter
xinv_p armb arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv_n armb arm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup_n1 gate armb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.2 V drive must overpower the long pmos
xup_n2 gateb arm vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xup_p1 gate gateb vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup_p2 gateb gate vddh vddh sg13_hv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc_gate gate vss cparasitic c=1f

* gate switch
xgate anode gate vddh vddh sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small drain on the anode

* quench sink
xq_ref iquench iquench vss vss sg13_hv_nmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ large area for matching
xq_cas anode vdd mid vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ output resistance, small drain on the anode
xq_out mid iquench sink vss sg13_hv_nmos w=24u l=3u ng=4 ad=4.08p as=6.12p pd=13.36u ps=20.04u
xq_sw sink arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cuts the sink from vddh while gated
xq_byp vss iquench vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u $ gate bypass, see below

* Every avalanche lifts mid from 0 V to vdd minus a gate-source voltage, so
* xq_out leaves triode and kicks the mirror gate up. Without the bypass the
* sink peaked at 18.9 uA, close to the 20 uA latching current of the spad.

* detector
xd_ref idetect idetect vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd_load det idetect vss vss sg13_hv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ 4 uA
xd_in det anode vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ width and load set the trip near 0.45 V
xc_det det vss cparasitic c=0.5f
xc_kick anode idetect cap_cmim w=2u l=2u $ 6 ff, the avalanche lifts the load gate so det falls in under 1 ns

* hit buffer
xb1_p n1 det vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ thick gates take the anode step that det carries above vdd
xb1_n n1 det vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb2_p n2 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb2_n n2 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb3_p hit n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb3_n hit n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* anode bond and wire
xc_anode anode vss cparasitic c=10f

.ends
