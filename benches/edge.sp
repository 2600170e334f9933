kengro edge: stops swept in 2 ps steps across the first p0 edge
.include $ROOT/circuits/kengro_core.sp

.param dac_code=32
.param tstart=2n
.param tstop=8n
.csparam vddc={vdd}
.csparam tstartc={tstart}

vdd vdd 0 {vdd}

* reference current and dac code pins
iref vdd iref 10u
vcode0 code0_source 0 {vdd * (floor(dac_code) - 2 * floor(dac_code / 2))}
vcode1 code1_source 0 {vdd * (floor(dac_code / 2) - 2 * floor(dac_code / 4))}
vcode2 code2_source 0 {vdd * (floor(dac_code / 4) - 2 * floor(dac_code / 8))}
vcode3 code3_source 0 {vdd * (floor(dac_code / 8) - 2 * floor(dac_code / 16))}
vcode4 code4_source 0 {vdd * (floor(dac_code / 16) - 2 * floor(dac_code / 32))}
vcode5 code5_source 0 {vdd * (floor(dac_code / 32) - 2 * floor(dac_code / 64))}
rcode0 code0_source code0 2k
rcode1 code1_source code1 2k
rcode2 code2_source code2 2k
rcode3 code3_source code3 2k
rcode4 code4_source code4 2k
rcode5 code5_source code5 2k

* start from a hit edge, stop from the laser pin, both through a cell's output impedance
vhit hit_source 0 pwl(0 0 {tstart} 0 {tstart + 50p} {vdd} {tstart + 20n} {vdd} {tstart + 20.05n} 0)
rhit hit_source hit 2k
vstop stop_source 0 pwl(0 0 {tstop} 0 {tstop + 50p} {vdd} {tstop + 4n} {vdd} {tstop + 4.05n} 0)
rstop stop_source stop 2k
varm arm 0 {vdd}
vcalmode cal_mode 0 0
vcalstart cal_start 0 0
vcalstop cal_stop 0 0
vclear clear_source 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
rclear clear_source clear 2k

xbias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iquench idetect vdd 0 kengro_bias
xseq hit arm cal_mode cal_start cal_stop stop clear vseq run rst sample strobe valid vdd 0 kengro_seq
xcore vbn vbp run rst sample q0 q1 q2 q3 q4 q5 q6 q7 tap0 vdd 0 kengro_core
xcounter tap0 rst valid c0 c1 c2 c3 c4 c5 c6 c7 ovf vdd 0 kengro_counter

* front-end bias loads and standard-cell input loads
xlquench iquench iquench 0 0 sg13_hv_nmos w=6u l=3u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xldetect idetect idetect 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlq0 q0 0 cparasitic c=2f
xlq1 q1 0 cparasitic c=2f
xlq2 q2 0 cparasitic c=2f
xlq3 q3 0 cparasitic c=2f
xlq4 q4 0 cparasitic c=2f
xlq5 q5 0 cparasitic c=2f
xlq6 q6 0 cparasitic c=2f
xlq7 q7 0 cparasitic c=2f
xlc0 c0 0 cparasitic c=2f
xlc1 c1 0 cparasitic c=2f
xlc2 c2 0 cparasitic c=2f
xlc3 c3 0 cparasitic c=2f
xlc4 c4 0 cparasitic c=2f
xlc5 c5 0 cparasitic c=2f
xlc6 c6 0 cparasitic c=2f
xlc7 c7 0 cparasitic c=2f
xlovf ovf 0 cparasitic c=2f
xlstrobe strobe 0 cparasitic c=3f
xlvalid valid 0 cparasitic c=2f

.control
set num_threads=1
let half = vddc / 2
let low = 0.1 * vddc
let high = 0.9 * vddc
let step = -8
let bisection = 0

* start-up timing of the sequencer, and the first p0 rise after the start
* the stop comes late enough for the slowest ring's first period
save v(xcore.p0) v(stop) v(run) v(hit) v(sample) v(strobe) v(xseq.done) v(xseq.startb) v(xseq.stoppedb)
tran 20p 22n
let tedge = -1
let thit = -1
let trun = -1
let tfreeze = -1
let tpin = -1
let tsample = -1
let tstrobe = -1
let tdone = -1
let tidle = -1
let tstartb = -1
let tstoppedb = -1
meas tran tedge when v(xcore.p0)=$&half rise=1 from=$&tstartc
meas tran thit when v(hit)=$&half rise=1
meas tran trun when v(run)=$&half rise=1 from=$&tstartc
meas tran tfreeze when v(run)=$&half fall=1 from=$&tstartc
meas tran tpin when v(stop)=$&half rise=1
meas tran tsample when v(sample)=$&half rise=1 from=$&tstartc
meas tran tstrobe when v(strobe)=$&half rise=1
meas tran tdone when v(xseq.done)=$&half rise=1 from=$&tstartc
meas tran tidle when v(xseq.done)=$&half fall=1 from=$&tdone
meas tran tstartb when v(xseq.startb)=$&half rise=1 from=$&tdone
meas tran tstoppedb when v(xseq.stoppedb)=$&half rise=1 from=$&tdone
if tedge < 0 or thit < 0 or trun < 0 or tfreeze < 0 or tpin < 0 or tsample < 0 or tstrobe < 0 or tdone < 0 or tidle < 0 or tstartb < 0 or tstoppedb < 0
  echo "edge: a sequencer edge of the first run is missing"
  quit 1
end
if tedge > tfreeze
  echo "edge: the first p0 rise came after the stop, so the window is short for this ring"
  quit 1
end

* dead time ends when the reset pulse ends, because until then a hit edge cannot set the start latch
let start_ps = (trun - thit) * 1e12
let freeze_ps = (tfreeze - tpin) * 1e12
let sample_ns = (tsample - tpin) * 1e9
let strobe_ns = (tstrobe - tpin) * 1e9
let dead_ns = (tidle - tpin) * 1e9
let reset_ns = (tidle - tdone) * 1e9
let clear_ns = (tstartb - tdone) * 1e9
if tstoppedb > tstartb
  let clear_ns = (tstoppedb - tdone) * 1e9
end
let reset_margin_pct = (reset_ns / clear_ns - 1) * 100
print start_ps freeze_ps sample_ns strobe_ns dead_ns reset_ns clear_ns reset_margin_pct
let early = tedge - tfreeze + tpin - 600p
let late = tedge - tfreeze + tpin
set early_s = "$&early"
set late_s = "$&late"
setplot const
destroy all
let early = $early_s
let late = $late_s

* bisection on the stop time for the count's first step, the stages keep moving after run falls
save v(strobe) v(c0)
while bisection < 7
  let middle = (early + late) / 2
  let tend = middle + 14n
  alterparam tstop = $&middle
  reset
  tran 20p $&tend
  let tstrobe = -1
  meas tran tstrobe when v(strobe)=$&half rise=1
  if tstrobe < 0
    echo "edge: no strobe in a bisection run"
    quit 1
  end
  let tread = tstrobe + 0.3n
  meas tran vc0 find v(c0) at=$&tread
  set counted_s = "$&vc0"
  setplot const
  destroy all
  let counted = $counted_s
  if counted > half
    let late = middle
  else
    let early = middle
  end
  let bisection = bisection + 1
end
let centre = (early + late) / 2
echo "edge centre_ns = $&centre"

* sweep the stop across the edge
* a phase buffer output between 10% and 90% of vdd after the freeze is still resolving,
* and the reset that follows valid ends the look
save v(strobe) v(valid) v(run) v(sample) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(ovf)
+ v(xcore.tapb0) v(xcore.tapb1) v(xcore.tapb2) v(xcore.tapb3) v(xcore.tapb4) v(xcore.tapb5) v(xcore.tapb6) v(xcore.tapb7)
while step <= 8
  let tstop_new = centre + step * 2p
  let tend = tstop_new + 16n
  alterparam tstop = $&tstop_new
  reset
  tran 20p $&tend
  let tstrobe = -1
  let tfreeze = -1
  let tsample = -1
  let tvalidfall = -1
  meas tran tstrobe when v(strobe)=$&half rise=1
  meas tran tfreeze when v(run)=$&half fall=1
  meas tran tsample when v(sample)=$&half rise=1 from=$&tfreeze
  if tstrobe < 0 or tfreeze < 0 or tsample < 0
    echo "edge: a sequencer edge of a sweep run is missing"
    quit 1
  end
  meas tran tvalidfall when v(valid)=$&half fall=1 from=$&tstrobe
  if tvalidfall < 0
    echo "edge: valid did not fall after strobe in a sweep run"
    quit 1
  end
  let tread = tstrobe + 0.3n
  meas tran vq0 find v(q0) at=$&tread
  meas tran vq1 find v(q1) at=$&tread
  meas tran vq2 find v(q2) at=$&tread
  meas tran vq3 find v(q3) at=$&tread
  meas tran vq4 find v(q4) at=$&tread
  meas tran vq5 find v(q5) at=$&tread
  meas tran vq6 find v(q6) at=$&tread
  meas tran vq7 find v(q7) at=$&tread
  meas tran vc0 find v(c0) at=$&tread
  meas tran vc1 find v(c1) at=$&tread
  meas tran vc2 find v(c2) at=$&tread
  meas tran vc3 find v(c3) at=$&tread
  meas tran vc4 find v(c4) at=$&tread
  meas tran vc5 find v(c5) at=$&tread
  meas tran vc6 find v(c6) at=$&tread
  meas tran vc7 find v(c7) at=$&tread
  meas tran vovf find v(ovf) at=$&tread
  meas tran vvalid find v(valid) at=$&tread
  let moving = (v(xcore.tapb0) gt low) * (v(xcore.tapb0) lt high) + (v(xcore.tapb1) gt low) * (v(xcore.tapb1) lt high)
  let moving = moving + (v(xcore.tapb2) gt low) * (v(xcore.tapb2) lt high) + (v(xcore.tapb3) gt low) * (v(xcore.tapb3) lt high)
  let moving = moving + (v(xcore.tapb4) gt low) * (v(xcore.tapb4) lt high) + (v(xcore.tapb5) gt low) * (v(xcore.tapb5) lt high)
  let moving = moving + (v(xcore.tapb6) gt low) * (v(xcore.tapb6) lt high) + (v(xcore.tapb7) gt low) * (v(xcore.tapb7) lt high)
  let resolving = time * (moving gt 0) * (time gt tfreeze) * (time lt tvalidfall)
  let resolve = (vecmax(resolving) - tfreeze) * 1e9
  if resolve < 0
    let resolve = 0
  end
  let settle = (tsample - tfreeze) * 1e9
  let hold = (tvalidfall - tstrobe) * 1e9
  let offset_ps = step * 2
  echo "edge step offset_ps=$&offset_ps q=$&vq0,$&vq1,$&vq2,$&vq3,$&vq4,$&vq5,$&vq6,$&vq7 count=$&vc0,$&vc1,$&vc2,$&vc3,$&vc4,$&vc5,$&vc6,$&vc7 ovf=$&vovf valid=$&vvalid hold_ns=$&hold resolve_ns=$&resolve settle_ns=$&settle"
  setplot const
  destroy all
  let step = step + 1
end
.endc
.end
