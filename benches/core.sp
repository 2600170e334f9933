kengro core, phase skew at DAC code 32 with the latches open
.include $ROOT/circuits/kengro_core.sp
.include $ROOT/circuits/kengro_bias.sp
.csparam vddc={vdd}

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

* starving bias from the bias block at DAC code 32, its code pins driven through
* inverters as in the tuning bench
iref vdd iref 10u
vcl cl 0 {vdd}
vch ch 0 0
xd0 cl code0 vdd vss binv
xd1 cl code1 vdd vss binv
xd2 cl code2 vdd vss binv
xd3 cl code3 vdd vss binv
xd4 cl code4 vdd vss binv
xd5 ch code5 vdd vss binv
xbias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iq idt vdd vss kengro_bias
xiq iq iq vss vss sg13_hv_nmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xidt idt idt vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xseq vseq vseq vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwn vbn vss cparasitic c=6f
xwp vbp vss cparasitic c=6f

* reset released at 1 ns, run at 1.5 ns, latches open throughout
vrstn rstn 0 pwl(0 0 1n 0 1.06n {vdd})
vrunn runn 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0)
vsn samplen 0 0
xir rstn rst vdd vss binv
xiu runn run vdd vss binv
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
option numdgt=9
save v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7)
tran 5p 45n
let half = vddc/2

* skew on the ring phases, with the latches and their loads in place
* A conversion latches a frozen ring, so the latch delays never enter a code.
let ta = -1
let tb = -1
meas tran ta when v(xcore.p0)=$&half rise=10
meas tran tb when v(xcore.p0)=$&half rise=16
let period = (tb - ta)/6
let lsb = period/8
let skew = vector(8)
let k = 1
repeat 7
  let tk = -1
  meas tran tk when v(xcore.p$&k)=$&half rise=1 td=$&ta
  let skew[k] = abs(tk - ta - k*lsb)/lsb
  let k = k + 1
end
let period_ns = period*1e9
let skew_lsb = vecmax(skew)
print period_ns skew_lsb
.endc
.end
