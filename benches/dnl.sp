kengro fine dnl, ring phases in the core after an in-run trim of the dac code
.include $ROOT/circuits/kengro_core.sp
.csparam vddc={vdd}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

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

* bias with its code pins driven through inverters
iref vdd iref 10u
vc0 c0n 0 {vdd*(1-b0)}
vc1 c1n 0 {vdd*(1-b1)}
vc2 c2n 0 {vdd*(1-b2)}
vc3 c3n 0 {vdd*(1-b3)}
vc4 c4n 0 {vdd*(1-b4)}
vc5 c5n 0 {vdd*(1-b5)}
xd0 c0n code0 vdd vss binv
xd1 c1n code1 vdd vss binv
xd2 c2n code2 vdd vss binv
xd3 c3n code3 vdd vss binv
xd4 c4n code4 vdd vss binv
xd5 c5n code5 vdd vss binv
xbias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iq idt vdd vss kengro_bias
xiq iq iq vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xidt idt idt vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset released at 1 ns, run at 1.5 ns, latches open throughout so the trim can
* read the period on q0
vrstn rstn 0 pwl(0 0 1n 0 1.06n {vdd})
vrunn runn 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0)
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
save v(q0) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7)
let half = vddc/2

* trim, msb first, a bit kept while the period stays at or above 1 ns
let code = 0
let weight = 32
repeat 6
  let trial = code + weight
  let k = 0
  repeat 6
    let bit = floor(trial/2^k) - 2*floor(trial/2^(k+1))
    alterparam b$&k = $&bit
    let k = k + 1
  end
  reset
  tran 10p 15n
  let ta = -1
  let tb = -1
  meas tran ta when v(q0)=$&half rise=5
  meas tran tb when v(q0)=$&half rise=8
  let per = (tb-ta)/3
  if per >= 1e-9
    let code = trial
  end
  destroy all
  let weight = weight/2
end
let trim_code = code
print trim_code

* 27 periods at the trimmed code, the post reads the last 20
let k = 0
repeat 6
  let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
  alterparam b$&k = $&bit
  let k = k + 1
end
reset
tran 10p 30n
wrdata dnl_p.txt v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7)
.endc
.end
