kengro tuning range, ring period over the dac codes and with the tails fully on
.include $ROOT/circuits/kengro_core.sp
.csparam vddc={vdd}
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 full=0

.subckt binv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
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
xbias iref code0 code1 code2 code3 code4 code5 vbias_n vbias_p vseq iq idt vdd vss kengro_bias
xiq iq iq vss vss sg13_hv_nmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xidt idt idt vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xseq vseq vseq vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwn vbias_n vss cparasitic c=6f
xwp vbias_p vss cparasitic c=6f

* The floor run ties the tail gates to the rails instead of the bias. These two
* bench links are 1 ohm in every other run.
rlinkn vbias_n vbn {full > 0.5 ? 1e12 : 1}
rfulln vdd vbn {full > 0.5 ? 1 : 1e12}
rlinkp vbias_p vbp {full > 0.5 ? 1e12 : 1}
rfullp vss vbp {full > 0.5 ? 1 : 1e12}

* reset released at 1 ns, run at 1.5 ns, latches opaque as in a conversion
vrstn rstn 0 pwl(0 0 1n 0 1.06n {vdd})
vrunn runn 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0)
vsn samplen 0 {vdd}
xir rstn rst vdd vss binv
xiu runn run vdd vss binv
xis samplen sample vdd vss binv

xcore vbn vbp run rst sample q0 q1 q2 q3 q4 q5 q6 q7 tap0 vdd vss kengro_core

* counter clock input and standard-cell loads
xct tap0 vss cparasitic c=3f
xit tap0 tapb vdd vss binv
xlq0 q0 vss cparasitic c=2f
xlq1 q1 vss cparasitic c=2f
xlq2 q2 vss cparasitic c=2f
xlq3 q3 vss cparasitic c=2f
xlq4 q4 vss cparasitic c=2f
xlq5 q5 vss cparasitic c=2f
xlq6 q6 vss cparasitic c=2f
xlq7 q7 vss cparasitic c=2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* codes 0, 1, the major carries and 63, then the tails fully on
let codes = vector(11)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 15
let codes[3] = 16
let codes[4] = 31
let codes[5] = 32
let codes[6] = 47
let codes[7] = 48
let codes[8] = 62
let codes[9] = 63
let codes[10] = 64
let n = 0
repeat 11
  let c = codes[n]
  if c > 63
    alterparam full = 1
    let c = 63
  end
  let k = 0
  repeat 6
    let bit = floor(c/2^k) - 2*floor(c/2^(k+1))
    alterparam b$&k = $&bit
    let k = k + 1
  end
  reset
  save v(run) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3)
  let tag = codes[n]
  if tag > 63
    tran 10p 9n
  else
    tran 10p 14n
  end
  wrdata tuning_$&tag v(run) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3)
  destroy all
  let n = n + 1
end
.endc
.end
