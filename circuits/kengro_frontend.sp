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
xq_out mid iquench sink vss sg13_hv_nmos w=25u l=3u ng=4 ad=4.25p as=6.375p pd=13.86u ps=20.79u $ 1:4.17, centres 9 to 15 uA over corners and mismatch
xq_sw sink arm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cuts the sink from vddh while gated
xq_byp vss iquench vss vss sg13_hv_nmos w=20u l=10u ng=2 ad=3.4p as=6.8p pd=20.68u ps=41.36u $ gate bypass, see below

* Every avalanche lifts mid from 0 V to vdd minus a gate-source voltage, so
* xq_out leaves triode and kicks the mirror gate up. Without the bypass the
* sink peaked at 18.9 uA, close to the 20 uA latching current of the spad.

* detector
xd_ref idetect idetect vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u $ wide diode, so the load sits near weak inversion
xd_load det kick vss vss sg13_hv_nmos w=1.25u l=0.5u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u $ 1:8 of the diode
xr_kick kick idetect vss rhigh w=0.5e-6 l=150e-6
xc_kick anode kick cap_cmim w=2.5u l=2.5u
xr_det det vss vss rhigh w=0.5e-6 l=80e-6 $ about 240 kOhm at typical
xd_in det anode vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xc_det det vss cparasitic c=0.5f

* The avalanche lifts the load gate through xc_kick, so det falls in well under
* a nanosecond. xr_kick keeps the kick off the diode, so the load can idle at
* under half a microamp and still draw about 100 uA when kicked.

* The trip current is the load plus det over xr_det. det trips near vdd minus
* the pmos threshold, and rhigh is lowest at the fast corner and hot, so the
* trip current grows from 0.7 uA at slow to 4 uA at fast. This holds the
* threshold, vdd minus the source-gate voltage of xd_in at that current, inside
* 0.3 to 0.8 V over process, supply and temperature.

* hit buffer
xb1_p n1 det vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ thick gates take the anode step that det carries above vdd
xb1_n n1 iquench vss vss sg13_hv_nmos w=1.2u l=1u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 2 uA from the quench mirror
xb2_p n2 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xb2_n n2 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb3_p hit n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xb3_n hit n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* n1 feeds thin gates and must stay within vdd. As det rises slowly at the end
* of a recharge, the channel charge of xb1_p pushes n1 up, and an nmos on det
* left n1 floating at slow while det crossed from one threshold to the other.
* The fixed sink takes that charge, and n1 rests 25 to 60 mV below vdd.

* anode bond and wire
xc_anode anode vss cparasitic c=10f

.ends
