kengro carry: a stop just after the 127 to 128 carry of the counter
.include $ROOT/circuits/kengro_core.sp

.param dac_code=32
.param tstart=2n
.csparam vddc={vdd}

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

* start from a hit edge through a cell's output impedance
vhit hit_source 0 pwl(0 0 {tstart} 0 {tstart + 50p} {vdd})
rhit hit_source hit 2k
varm arm 0 {vdd}
vcalmode cal_mode 0 0
vcalstart cal_start 0 0
vcalstop cal_stop 0 0
vclear clear_source 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
rclear clear_source clear 2k

* stop fired by the 128th rise of tap0: a flip-flop on tap0 takes count 127 as its data
* the bench reads the counter through ideal bridges, so the stop follows the carry by a fixed 5 ps and its edge
aread [tap0 c0 c1 c2 c3 c4 c5 c6 c7] [dtap dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7] sense
.model sense adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1p fall_delay=1p)
atop dc7 dc7b invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aall [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7b] at127 and8
.model and8 d_and(rise_delay=1p fall_delay=1p)
afire at127 dtap null null fire fireb flop
.model flop d_dff(clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
adrive [fire] [stop_source] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rstop stop_source stop 2k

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

* 128 periods of the slowest ring fit, about 2 ns each
save v(tap0) v(stop) v(run) v(strobe) v(valid) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(ovf)
tran 20p 290n

let tedge = -1
let tpin = -1
let tfreeze = -1
let tstrobe = -1
let tvalid = -1
meas tran tedge when v(tap0)=$&half rise=128
meas tran tpin when v(stop)=$&half rise=1
meas tran tfreeze when v(run)=$&half fall=1 from=$&tpin
meas tran tstrobe when v(strobe)=$&half rise=1
if tedge < 0 or tpin < 0 or tfreeze < 0 or tstrobe < 0
  echo "carry: no 128th tap0 rise, stop or strobe in the window"
  quit 1
end
meas tran tvalid when v(valid)=$&half fall=1 from=$&tstrobe
if tvalid < 0
  echo "carry: valid did not fall after strobe"
  quit 1
end

* count settled: every bit within 10% of its rail after the carry
let settled = tedge
foreach bit c0 c1 c2 c3 c4 c5 c6
  let tbit = -1
  meas tran tbit when v($bit)=$&low fall=1 from=$&tedge
  if tbit < 0
    echo "carry: $bit did not fall after the carry"
    quit 1
  end
  if tbit > settled
    let settled = tbit
  end
end
let tbit = -1
meas tran tbit when v(c7)=$&high rise=1 from=$&tedge
if tbit < 0
  echo "carry: c7 did not rise after the carry"
  quit 1
end
if tbit > settled
  let settled = tbit
end

* what the logic captures
let tread = tstrobe + 0.3n
let count = 0
let undecided = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7
  meas tran vbit find v($bit) at=$&tread
  let count = count + weight * (vbit gt half)
  let undecided = undecided + (vbit gt low) * (vbit lt high)
  let weight = 2 * weight
end
foreach bit q0 q1 q2 q3 q4 q5 q6 q7 ovf valid
  meas tran vbit find v($bit) at=$&tread
  let undecided = undecided + (vbit gt low) * (vbit lt high)
end
meas tran vovf find v(ovf) at=$&tread
meas tran vvalid find v(valid) at=$&tread

let stop_ps = (tpin - tedge) * 1e12
let ripple_ns = (settled - tedge) * 1e9
let strobe_ns = (tstrobe - tedge) * 1e9
let strobe_margin_pct = (strobe_ns / ripple_ns - 1) * 100
let count_errors = (abs(count - 128) gt 0.5) + undecided + (vovf gt half) + (vvalid lt half)
print stop_ps ripple_ns strobe_ns strobe_margin_pct count count_errors
.endc
.end
