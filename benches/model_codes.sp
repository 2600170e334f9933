kengro model characterisation, bias at every dac code and the ring period at nine of them
.csparam vddc={vdd}

.subckt binv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* bias with its code pins driven through inverters
iref vdd iref 10u
vc0 c0n 0 {vdd}
vc1 c1n 0 {vdd}
vc2 c2n 0 {vdd}
vc3 c3n 0 {vdd}
vc4 c4n 0 {vdd}
vc5 c5n 0 {vdd}
xd0 c0n code0 vdd vss binv
xd1 c1n code1 vdd vss binv
xd2 c2n code2 vdd vss binv
xd3 c3n code3 vdd vss binv
xd4 c4n code4 vdd vss binv
xd5 c5n code5 vdd vss binv
xbias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iq idt vdd vss kengro_bias
xiq iq iq vss vss sg13_hv_nmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xidt idt idt vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xseq vseq vseq vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwn vbn vss cparasitic c=6f
xwp vbp vss cparasitic c=6f

* reset released at 0.3 ns, run at 0.5 ns, latches opaque as in a conversion
vrstn rstn 0 pwl(0 0 0.3n 0 0.36n {vdd})
vrunn runn 0 pwl(0 {vdd} 0.5n {vdd} 0.56n 0)
vsn samplen 0 {vdd}
xir rstn rst vdd vss binv
* run through the sequencer's output stage
xiup run runn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=8.68u ps=17.36u
xiun run runn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u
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
let half = vddc/2

* bias lines at every code, the ring held in reset
let code = 0
repeat 64
  let k = 0
  repeat 6
    let level = vddc * (1 - (floor(code/2^k) - 2*floor(code/2^(k+1))))
    alter vc$&k dc = $&level
    let k = k + 1
  end
  op
  let vbn_op = v(vbn)
  let vbp_op = v(vbp)
  echo "model_bias code=$&code vbn=$&vbn_op vbp=$&vbp_op"
  set code_s = "$&code"
  setplot const
  destroy all
  let code = $code_s + 1
end

* ring period at every eighth code and 63
* Each window ends a little after the seventh rise of p0, sized from the
* period of the code below, because the period falls with the code. Code 0
* gets 12 ns, room for seven periods of the slowest ring at the slow crossings.
let codes = vector(9)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 32
let codes[5] = 40
let codes[6] = 48
let codes[7] = 56
let codes[8] = 63
let tend = 12n
let n = 0
repeat 9
  let code = codes[n]
  let k = 0
  repeat 6
    let level = vddc * (1 - (floor(code/2^k) - 2*floor(code/2^(k+1))))
    alter vc$&k dc = $&level
    let k = k + 1
  end
  save v(xcore.p0)
  tran 10p $&tend
  wrdata model_code_$&code v(xcore.p0)
  let ta = -1
  let tb = -1
  meas tran ta when v(xcore.p0)=$&half rise=3
  meas tran tb when v(xcore.p0)=$&half rise=7
  if ta < 0 or tb < 0
    echo "model_codes: code $&code has fewer than seven rises of p0 in $&tend s"
    quit 1
  end
  let tend = tb + (tb - ta) / 4 * 1.3
  set tend_s = "$&tend"
  set n_s = "$&n"
  setplot const
  destroy all
  let tend = $tend_s
  let n = $n_s + 1
end
.endc
.end
