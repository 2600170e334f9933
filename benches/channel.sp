kengro channel: calibration, then a power frame and a set of intervals
.include $ROOT/circuits/kengro_core.sp
.include $ROOT/circuits/kengro.sp
.include $ROOT/benches/spad.sp

.param vex=1.0
.param dac_code=32
.csparam vddc={vdd}
.csparam vddhc={vddh}

* photon times, moved by a seeded offset of up to 1 ns in the control section
.param tph1=292n tph2=562n tph3=770n tph4=840n tph5=910n tph6=980n
.param tph7=1050n tph8=1120n tph9=1190n tph10=1260n tph11=1330n

* photon to stop: power frame, mid range, one of each fine code, and the pair 32 ns apart
* stops are at least 70 ns apart, because the logic needs three reference periods to take a capture
* code 0 lies about 1.4 ns after the photon, so 2.0625 ns converts in under 1 ns
* the ring's first periods are slow, so 4.8 and 6.425 ns are placed on fine codes 2 and 7
.param int1=240n int2=130n int3=2.0625n int4=3.6875n int5=4.8n int6=3.3125n
.param int7=2.4375n int8=6.425n int9=1.8125n int10=6.9375n int11=35.3125n


* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vdrive vdrive 0 {vdd}

* spad, cathode held off chip
vcathode cathode_source 0 {12 + vex}
rcathode cathode_source cathode 100
ccathode cathode 0 10p
vtrig trig 0 pwl(0 0
+ {tph1} 0 {tph1 + 20p} 1 {tph1 + 1n} 1 {tph1 + 1.02n} 0
+ {tph2} 0 {tph2 + 20p} 1 {tph2 + 1n} 1 {tph2 + 1.02n} 0
+ {tph3} 0 {tph3 + 20p} 1 {tph3 + 1n} 1 {tph3 + 1.02n} 0
+ {tph4} 0 {tph4 + 20p} 1 {tph4 + 1n} 1 {tph4 + 1.02n} 0
+ {tph5} 0 {tph5 + 20p} 1 {tph5 + 1n} 1 {tph5 + 1.02n} 0
+ {tph6} 0 {tph6 + 20p} 1 {tph6 + 1n} 1 {tph6 + 1.02n} 0
+ {tph7} 0 {tph7 + 20p} 1 {tph7 + 1n} 1 {tph7 + 1.02n} 0
+ {tph8} 0 {tph8 + 20p} 1 {tph8 + 1n} 1 {tph8 + 1.02n} 0
+ {tph9} 0 {tph9 + 20p} 1 {tph9 + 1n} 1 {tph9 + 1.02n} 0
+ {tph10} 0 {tph10 + 20p} 1 {tph10 + 1n} 1 {tph10 + 1.02n} 0
+ {tph11} 0 {tph11 + 20p} 1 {tph11 + 1n} 1 {tph11 + 1.02n} 0)
xspad cathode anode trig spad_bench
xwanode anode 0 cparasitic c=15f $ bond and routing to the stacked spad

* laser stops, one inside the calibration run
vstop stop_source 0 pwl(0 0
+ 100n 0 100.05n {vdd} 104n {vdd} 104.05n 0
+ {tph1 + int1} 0 {tph1 + int1 + 50p} {vdd} {tph1 + int1 + 4n} {vdd} {tph1 + int1 + 4.05n} 0
+ {tph2 + int2} 0 {tph2 + int2 + 50p} {vdd} {tph2 + int2 + 4n} {vdd} {tph2 + int2 + 4.05n} 0
+ {tph3 + int3} 0 {tph3 + int3 + 50p} {vdd} {tph3 + int3 + 4n} {vdd} {tph3 + int3 + 4.05n} 0
+ {tph4 + int4} 0 {tph4 + int4 + 50p} {vdd} {tph4 + int4 + 4n} {vdd} {tph4 + int4 + 4.05n} 0
+ {tph5 + int5} 0 {tph5 + int5 + 50p} {vdd} {tph5 + int5 + 4n} {vdd} {tph5 + int5 + 4.05n} 0
+ {tph6 + int6} 0 {tph6 + int6 + 50p} {vdd} {tph6 + int6 + 4n} {vdd} {tph6 + int6 + 4.05n} 0
+ {tph7 + int7} 0 {tph7 + int7 + 50p} {vdd} {tph7 + int7 + 4n} {vdd} {tph7 + int7 + 4.05n} 0
+ {tph8 + int8} 0 {tph8 + int8 + 50p} {vdd} {tph8 + int8 + 4n} {vdd} {tph8 + int8 + 4.05n} 0
+ {tph9 + int9} 0 {tph9 + int9 + 50p} {vdd} {tph9 + int9 + 4n} {vdd} {tph9 + int9 + 4.05n} 0
+ {tph10 + int10} 0 {tph10 + int10 + 50p} {vdd} {tph10 + int10 + 4n} {vdd} {tph10 + int10 + 4.05n} 0
+ {tph11 + int11} 0 {tph11 + int11 + 50p} {vdd} {tph11 + int11 + 4n} {vdd} {tph11 + int11 + 4.05n} 0)
rstop stop_source stop 2k
xwstop stop 0 cparasitic c=5f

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

xdut anode iref stop arm cal_mode cal_start cal_stop clear code0 code1 code2 code3 code4 code5
+ q0 q1 q2 q3 q4 q5 q6 q7 c0 c1 c2 c3 c4 c5 c6 c7 ovf strobe valid vdd vddh 0 kengro

* standard-cell input loads on the macro outputs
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

* reference clock and enable of the logic
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vrstn rst_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd})
venable enable 0 pwl(0 0 10n 0 10.05n {vdd})

* logic, bridged with explicit few-ps delays
aadc [clk rst_n enable strobe valid ovf q7 q6 q5 q4 q3 q2 q1 q0 c7 c6 c5 c4 c3 c2 c1 c0]
+ [dclk drst_n denable dstrobe dvalid dovf dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] to_logic
* one threshold, because an input between two thresholds is unknown and makes two edges
.model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=2p fall_delay=2p)
alogic [dclk drst_n denable dstrobe dvalid dovf dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [darm dcal_mode dcal_start dcal_stop dclear] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_logic.vvp"] delay=5p
adac [darm dcal_mode dcal_start dcal_stop dclear] [arm_cell cal_mode_cell cal_start_cell cal_stop_cell clear_cell] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)

* standard-cell output impedance and wire into the macro
rarm arm_cell arm 2k
rcalmode cal_mode_cell cal_mode 2k
rcalstart cal_start_cell cal_start 2k
rcalstop cal_stop_cell cal_stop 2k
rclear clear_cell clear 2k
xwarm arm 0 cparasitic c=5f
xwcalmode cal_mode 0 cparasitic c=5f
xwcalstart cal_start 0 cparasitic c=5f
xwcalstop cal_stop 0 cparasitic c=5f
xwclear clear 0 cparasitic c=5f

.control
set num_threads=1
set rndseed=1

* one draw a photon, because a random function in a .param is drawn again at every use
let frame = 1
while frame <= 11
  let base = 292n
  if frame = 2
    let base = 562n
  end
  if frame > 2
    let base = 770n + (frame - 3) * 70n
  end
  let photon = base + sunif(0) * 1n
  alterparam tph$&frame = $&photon
  if frame = 1
    let tpower0 = photon - 6n
    let tpower1 = photon + 250n
  end
  let frame = frame + 1
end
reset

save v(trig) v(stop) v(anode) v(strobe) v(valid) i(vdd) i(vddh)
tran 50p 1450n
wrdata channel.txt v(trig) v(stop)

meas tran ivdd avg i(vdd) from=$&tpower0 to=$&tpower1
meas tran ivddh avg i(vddh) from=$&tpower0 to=$&tpower1
let power_uw = -(vddc * ivdd + vddhc * ivddh) * 1e6
print power_uw
.endc
.end
