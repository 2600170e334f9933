kengro bias settling, dac steps and reference currents
.csparam vddc={vdd}

.subckt binv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

* tail current sense, one ring tail of each type at a drain voltage of 0.2 V
.subckt sense vbn vbp in ip vdd vss
vtn tn vss 0.2
xtn tn vbn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u
etp tp vss vdd vss 1
vtp tpm tp -0.2
xtp tpm vbp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u
bin in vss v=-i(vtn)*1e6
bip ip vss v=i(vtp)*1e6
.ends

vdd vdd 0 {vdd}
vbias vdda 0 {vdd}

* code 32, 0, 32, 16, 63, 0 in 50 ns steps, inverted at the drivers
vmsb msb 0 pwl(0 0 40n 0 40.08n {vdd} 90n {vdd} 90.08n 0 140n 0 140.08n {vdd} 190n {vdd} 190.08n 0 240n 0 240.08n {vdd})
vmid mid 0 pwl(0 {vdd} 140n {vdd} 140.08n 0 240n 0 240.08n {vdd})
vlow low 0 pwl(0 {vdd} 190n {vdd} 190.08n 0 240n 0 240.08n {vdd})
xd0 low code0 vdd 0 binv
xd1 low code1 vdd 0 binv
xd2 low code2 vdd 0 binv
xd3 low code3 vdd 0 binv
xd4 mid code4 vdd 0 binv
xd5 msb code5 vdd 0 binv

* bias under test, loaded by the ring held at run low and the channel's wires
iref vdda iref 10u
xdut iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iquench idetect vdda 0 kengro_bias
vrun run 0 0
vrst rst 0 0
xring vbn vbp run rst p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 kengro_ring
xwn vbn 0 cparasitic c=6f
xwp vbp 0 cparasitic c=6f
xsense vbn vbp in ip vdd 0 sense

* front-end and sequencer receiving diodes
vq iquench q 0
xq q q 0 0 sg13_hv_nmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
vdt idetect dt 0
xdt dt dt 0 0 sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsq vseq vseq 0 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* same bias with twice the ring's load on its lines, for margin
iref2 vdd iref2 10u
xmax iref2 code0 code1 code2 code3 code4 code5 vbn2 vbp2 vseq2 iq2 id2 vdd 0 kengro_bias
xring2 vbn2 vbp2 run rst r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 kengro_ring
xring3 vbn2 vbp2 run rst s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 kengro_ring
xwn2 vbn2 0 cparasitic c=12f
xwp2 vbp2 0 cparasitic c=12f
xiq2 iq2 iq2 0 0 sg13_hv_nmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xid2 id2 id2 0 0 sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsq2 vseq2 vseq2 0 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsense2 vbn2 vbp2 in2 ip2 vdd 0 sense

* dc code sweep on a third copy, bits decoded from one swept source
vcode code 0 0
bb0 b0 0 v={vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bb1 b1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bb2 b2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bb3 b3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bb4 b4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bb5 b5 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
iref3 vdd iref3 10u
xdc iref3 b0 b1 b2 b3 b4 b5 vbn3 vbp3 vseq3 iq3 id3 vdd 0 kengro_bias
xiq3 iq3 iq3 0 0 sg13_hv_nmos w=6u l=3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xid3 id3 id3 0 0 sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsq3 vseq3 vseq3 0 0 sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsense3 vbn3 vbp3 in3 ip3 vdd 0 sense

.control
set num_threads=1

* dac transfer, in percent of the code 32 tail current
dc vcode 0 63 1
let n = length(v(in3))
let step = (v(in3)[1,n-1] - v(in3)[0,n-2]) / v(in3)[32] * 100
let stepp = (v(ip3)[1,n-1] - v(ip3)[0,n-2]) / v(ip3)[32] * 100
let dac_step_min_pct = vecmin(step)
let dac_step_max_pct = vecmax(step)
if vecmin(stepp) < dac_step_min_pct
  let dac_step_min_pct = vecmin(stepp)
end
if vecmax(stepp) > dac_step_max_pct
  let dac_step_max_pct = vecmax(stepp)
end
let itail0_ua = v(in3)[0]
let itail32_ua = v(in3)[32]
let itail63_ua = v(in3)[63]
let itailp0_ua = v(ip3)[0]
let itailp32_ua = v(ip3)[32]
let itailp63_ua = v(ip3)[63]
if n < 64
  echo "bias: dc code sweep incomplete"
  let dac_step_min_pct = -1000
  let dac_step_max_pct = 1000
end
print dac_step_min_pct dac_step_max_pct itail0_ua itail32_ua itail63_ua itailp0_ua itailp32_ua itailp63_ua

* code steps
save v(code5) v(in) v(ip) v(in2) v(ip2) i(vbias) i(vq) i(vdt)
tran 20p 290n 0 50p
let half = vddc/2
let failed = 0
foreach signal in in ip in2 ip2
  let settle_$signal = 0
  let tau_$signal = 0
end

* edges of code5 at 40, 90, 140 (code4), 190 and 240 ns
let edges = vector(5)
let edges[0] = 40n
let edges[1] = 90n
let edges[2] = 140n
let edges[3] = 190n
let edges[4] = 240n
let e = 0
repeat 5
  let te = edges[e] + 0.04n
  let t0 = te - 5n
  let t1 = te - 0.2n
  let t2 = te + 45n
  let t3 = te + 49n

  foreach signal in in ip in2 ip2
    let start = -1
    let final = -1
    meas tran start avg v($signal) from=$&t0 to=$&t1
    meas tran final avg v($signal) from=$&t2 to=$&t3
    if start < 0 or final < 0
      let failed = failed + 1
    end

    * last exit from a band of 0.1 % of the final current
    let outside = abs(v($signal) - final) - 1e-3*abs(final)
    let tsettle = -1
    meas tran tsettle when outside=0 cross=last from=$&te to=$&t3
    if tsettle < 0
      let failed = failed + 1
    end
    let settle = (tsettle - te)*1e9

    * 63 % point, on the large steps only
    let tau = 0
    if abs(final - start) > 0.1*final
      let fraction = (v($signal) - start)/(final - start)
      let t63 = -1
      meas tran t63 when fraction=0.632 cross=last from=$&te to=$&t3
      if t63 < 0
        let failed = failed + 1
      end
      let tau = (t63 - te)*1e9
    end

    if settle > settle_$signal
      let settle_$signal = settle
    end
    if tau > tau_$signal
      let tau_$signal = tau
    end
  end
  let e = e + 1
end

* worst of the nmos and pmos tails, ring load and twice the ring load
let settle_ring_ns = settle_in
if settle_ip > settle_ring_ns
  let settle_ring_ns = settle_ip
end
let settle_max_load_ns = settle_in2
if settle_ip2 > settle_max_load_ns
  let settle_max_load_ns = settle_ip2
end
let tau_ring_ns = tau_in
if tau_ip > tau_ring_ns
  let tau_ring_ns = tau_ip
end
let tau_max_load_ns = tau_in2
if tau_ip2 > tau_max_load_ns
  let tau_max_load_ns = tau_ip2
end
let settle_ns = settle_ring_ns
if settle_max_load_ns > settle_ns
  let settle_ns = settle_max_load_ns
end
let tau_ns = tau_ring_ns
if tau_max_load_ns > tau_ns
  let tau_ns = tau_max_load_ns
end
if failed > 0
  echo "bias: $&failed measurements failed"
  let settle_ns = 1000
  let tau_ns = 1000
end

* supply and front-end currents at code 32
meas tran ibias avg i(vbias) from=30n to=38n
meas tran iquench avg i(vq) from=30n to=38n
meas tran idetect avg i(vdt) from=30n to=38n
let bias_power_uw = -ibias*vddc*1e6
let iquench_ua = iquench*1e6
let idetect_ua = idetect*1e6
print settle_ns tau_ns settle_ring_ns tau_ring_ns settle_max_load_ns tau_max_load_ns settle_in settle_ip tau_in tau_ip
print bias_power_uw iquench_ua idetect_ua
.endc
.end
