kengro front end re-arm, threshold and 1 V excess detection
.include $ROOT/benches/spad.sp

.param vex=1.0
.param tarm=50n
.param tphoton={150n + aunif(0, 1n)}
.param tramp=350n
.param tstop=770n
.csparam vddc={vdd}
.csparam vexc={vex}
.csparam tarmc={tarm}
.csparam trampc={tramp}
.csparam tstopc={tstop}

* supplies and spad cathode
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vcathode cathode_src 0 {12 + vex}
rcathode cathode_src cathode 10
ccathode cathode 0 10p

* bias with code 32
iref vdd iref 10u
vlow low 0 0
vcode5 code5_src 0 pulse(0 {vdd} 1n 80p 80p 1 2)
rcode0 low code0 2k
rcode1 low code1 2k
rcode2 low code2 2k
rcode3 low code3 2k
rcode4 low code4 2k
rcode5 code5_src code5 2k
xbias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iquench idetect vdd 0 kengro_bias
xc_vbn vbn 0 cparasitic c=150f
xc_vbp vbp 0 cparasitic c=300f
* block-to-block wires of the channel
xw_quench iquench 0 cparasitic c=8f
xw_detect idetect 0 cparasitic c=8f

* arm driver
varm arm_n 0 pulse({vdd} 0 {tarm} 80p 80p 1 2)
xarm_p arm arm_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xarm_n arm arm_n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* spad and photon
vtrig trig 0 pulse(0 1 {tphoton} 50p 50p 2n 1)
xspad cathode anode trig spad_bench

* slow anode ramp for the threshold
iramp 0 anode pwl(0 0 {tramp} 0 {tramp + 1n} 10u {tramp + 400n} 14u {tramp + 400.1n} 0)

* device under test
xfe anode arm hit iquench idetect vdd vddh 0 kengro_frontend

* hit load
xc_hit hit 0 cparasitic c=1.5f
xload_p hit_n hit vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xload_n hit_n hit 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.control
set num_threads=1
save v(anode) v(arm) v(hit) v(trig) v(xfe.det) v(xfe.n1) @n.xfe.xq_out.nsg13_hv_nmos[ids]
tran 100p $&tstopc
let half = vddc/2
let low_level = 0.1*vexc
let high_level = 0.9*vexc

* ungating, finished before the photon
let photon = tstopc
meas tran trig_max max v(trig)
if trig_max > 0.5
  meas tran t_trig when v(trig)=0.5 rise=1
  let photon = t_trig
end
meas tran anode_gated find v(anode) at=$&tarmc
meas tran anode_armed min v(anode) from=$&tarmc to=$&photon
if anode_gated > high_level
  if anode_armed < low_level
    meas tran t_arm when v(arm)=half rise=1
    meas tran t_armed when v(anode)=low_level fall=1 from=$&tarmc
    let ungate_ns = (t_armed - t_arm)*1e9
    echo "ungate_ns = $&ungate_ns"
  end
end

* avalanche at the row excess bias
if trig_max > 0.5
  let t_window = t_trig + 5n
  meas tran peak max v(anode) from=$&t_trig to=$&t_window
  meas tran anode_low min v(anode) from=$&t_window to=$&trampc
  echo "peak_v = $&peak"
  if peak > high_level
    if anode_low < low_level
      meas tran t_high when v(anode)=high_level fall=1 from=$&t_trig
      meas tran t_low when v(anode)=low_level fall=1 from=$&t_trig
      let rearm_ns = (t_low - t_trig)*1e9
      echo "rearm_ns = $&rearm_ns"
      meas tran i_sink avg @n.xfe.xq_out.nsg13_hv_nmos[ids] from=$&t_high to=$&t_low
      let iquench_ua = i_sink*1e6
      let anode_ff = i_sink*(t_low - t_high)/(high_level - low_level)*1e15
      echo "iquench_ua = $&iquench_ua"
      echo "anode_ff = $&anode_ff"
    end
  end
  meas tran i_peak max @n.xfe.xq_out.nsg13_hv_nmos[ids] from=$&t_trig to=$&trampc
  let sink_peak_ua = i_peak*1e6
  echo "sink_peak_ua = $&sink_peak_ua"
  meas tran hit_before find v(hit) at=$&t_trig
  meas tran hit_after max v(hit) from=$&t_trig to=$&t_window
  if hit_before < half
    if hit_after > half
      meas tran t_hit when v(hit)=half rise=1 from=$&t_trig
      let hit_delay_ns = (t_hit - t_trig)*1e9
      echo "hit_delay_ns = $&hit_delay_ns"
    end
  end
end

* det, and n1 on the first thin-oxide gates
let det_max = -1
let n1_max = -1
meas tran det_max max v(xfe.det)
meas tran n1_max max v(xfe.n1)
if n1_max > 0
  let n1_margin_mv = (vddc - n1_max)*1000
  echo "det_max_v = $&det_max"
  echo "n1_max_v = $&n1_max"
  echo "n1_margin_mv = $&n1_margin_mv"
end

* threshold on the slow ramp
meas tran hit_ramp max v(hit) from=$&trampc to=$&tstopc
if hit_ramp > half
  meas tran threshold_v find v(anode) when v(hit)=half rise=1 from=$&trampc
  echo "threshold_v = $&threshold_v"
  meas tran t_threshold when v(hit)=half rise=1 from=$&trampc
  let t_before = t_threshold - 2n
  meas tran anode_before find v(anode) at=$&t_before
  let ramp_mv_per_ns = (threshold_v - anode_before)*1000/2
  echo "ramp_mv_per_ns = $&ramp_mv_per_ns"
end

* avalanche at 1 V excess
alter vcathode dc = 13
tran 100p $&trampc
let half = vddc/2
meas tran trig_max max v(trig)
if trig_max > 0.5
  meas tran t_trig when v(trig)=0.5 rise=1
  let t_window = t_trig + 5n
  meas tran hit_before find v(hit) at=$&t_trig
  meas tran hit_after max v(hit) from=$&t_trig to=$&t_window
  meas tran peak_1v max v(anode) from=$&t_trig to=$&t_window
  echo "peak_1v_v = $&peak_1v"
  let hit_1v = 0
  if hit_before < half
    if hit_after > half
      let hit_1v = 1
      meas tran t_hit when v(hit)=half rise=1 from=$&t_trig
      let hit_delay_1v_ns = (t_hit - t_trig)*1e9
      echo "hit_delay_1v_ns = $&hit_delay_1v_ns"
    end
  end
  echo "hit_1v = $&hit_1v"
end
.endc
.end
