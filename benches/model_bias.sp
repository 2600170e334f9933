kengro model characterisation, bias lines at every dac code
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

.control
set num_threads=1
option numdgt=9

* bias lines at every code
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

.endc
.end
