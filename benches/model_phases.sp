kengro model characterisation, phase boundaries of the core with its latches open
.csparam vddc={vdd}
.csparam tendc={tend}

.subckt binv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

.subckt qload in vdd vss
xc in vss cparasitic c=1.5f
xp out in vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn out in vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* bias with its code pins driven through a cell's output impedance
iref vdd iref 10u
vcode0 code0_cell 0 {vdd * (floor(dac_code) - 2 * floor(dac_code / 2))}
vcode1 code1_cell 0 {vdd * (floor(dac_code / 2) - 2 * floor(dac_code / 4))}
vcode2 code2_cell 0 {vdd * (floor(dac_code / 4) - 2 * floor(dac_code / 8))}
vcode3 code3_cell 0 {vdd * (floor(dac_code / 8) - 2 * floor(dac_code / 16))}
vcode4 code4_cell 0 {vdd * (floor(dac_code / 16) - 2 * floor(dac_code / 32))}
vcode5 code5_cell 0 {vdd * (floor(dac_code / 32) - 2 * floor(dac_code / 64))}
rcode0 code0_cell code0 2k
rcode1 code1_cell code1 2k
rcode2 code2_cell code2 2k
rcode3 code3_cell code3 2k
rcode4 code4_cell code4 2k
rcode5 code5_cell code5 2k
xbias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iq idt vdd vss kengro_bias
xiq iq iq vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xidt idt idt vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset released at 0.3 ns, run at 0.5 ns, latches open throughout
vrstn rstn 0 pwl(0 0 0.3n 0 0.36n {vdd})
vrunn runn 0 pwl(0 {vdd} 0.5n {vdd} 0.56n 0)
vsn samplen 0 0
xir rstn rst vdd vss binv
* run through the sequencer's output stage
xiup run runn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=8.68u ps=17.36u
xiun run runn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u
xis samplen sample vdd vss binv

xcore vbn vbp run rst sample q0 q1 q2 q3 q4 q5 q6 q7 tap0 vdd vss kengro_core

* loads
xl0 q0 vdd vss qload
xl1 q1 vdd vss qload
xl2 q2 vdd vss qload
xl3 q3 vdd vss qload
xl4 q4 vdd vss qload
xl5 q5 vdd vss qload
xl6 q6 vdd vss qload
xl7 q7 vdd vss qload
xct tap0 vss cparasitic c=3f
xit tap0 tapb vdd vss binv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7)
tran 10p $&tendc
wrdata model_phases.txt v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7)
.endc
.end
