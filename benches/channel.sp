kengro channel: the calibration search, then a power frame and a set of intervals
.include $ROOT/circuits/kengro_core.sp
.include $ROOT/circuits/kengro.sp
.include $ROOT/benches/spad.sp

.param vex=1.0
.csparam vddc={vdd}
.csparam vddhc={vddh}

* laser stops every 256 ns from tlaser on, its phase against the reference drawn in the control section
* the search runs from about 25 to 805 ns, so the first three stops fall inside it,
* the third about 7 ns after a cal_stop
.param tlaser=140n
.param tframe=256n

* photon to stop on the stops after calibration: a short one first, then the power frame,
* mid range, one of each fine code, and the pair 32 ns apart
* code 0 lies about 1.4 ns after the photon, so 2.0625 ns converts in under 1 ns
* the ring's first periods are slow, so 4.8 and 6.425 ns are placed on fine codes 2 and 7
.param int1=2.0625n int2=240n int3=130n int4=3.6875n int5=4.8n int6=3.3125n
.param int7=2.4375n int8=6.425n int9=1.8125n int10=6.9375n int11=35.3125n
.param tph1={tlaser + 3 * tframe - int1} tph2={tlaser + 4 * tframe - int2}
.param tph3={tlaser + 5 * tframe - int3} tph4={tlaser + 6 * tframe - int4}
.param tph5={tlaser + 7 * tframe - int5} tph6={tlaser + 8 * tframe - int6}
.param tph7={tlaser + 9 * tframe - int7} tph8={tlaser + 10 * tframe - int8}
.param tph9={tlaser + 11 * tframe - int9} tph10={tlaser + 12 * tframe - int10}
.param tph11={tlaser + 13 * tframe - int11}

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

* laser stops
vstop stop_source 0 pwl(0 0
+ {tlaser + 0 * tframe} 0 {tlaser + 0 * tframe + 50p} {vdd} {tlaser + 0 * tframe + 4n} {vdd} {tlaser + 0 * tframe + 4.05n} 0
+ {tlaser + 1 * tframe} 0 {tlaser + 1 * tframe + 50p} {vdd} {tlaser + 1 * tframe + 4n} {vdd} {tlaser + 1 * tframe + 4.05n} 0
+ {tlaser + 2 * tframe} 0 {tlaser + 2 * tframe + 50p} {vdd} {tlaser + 2 * tframe + 4n} {vdd} {tlaser + 2 * tframe + 4.05n} 0
+ {tlaser + 3 * tframe} 0 {tlaser + 3 * tframe + 50p} {vdd} {tlaser + 3 * tframe + 4n} {vdd} {tlaser + 3 * tframe + 4.05n} 0
+ {tlaser + 4 * tframe} 0 {tlaser + 4 * tframe + 50p} {vdd} {tlaser + 4 * tframe + 4n} {vdd} {tlaser + 4 * tframe + 4.05n} 0
+ {tlaser + 5 * tframe} 0 {tlaser + 5 * tframe + 50p} {vdd} {tlaser + 5 * tframe + 4n} {vdd} {tlaser + 5 * tframe + 4.05n} 0
+ {tlaser + 6 * tframe} 0 {tlaser + 6 * tframe + 50p} {vdd} {tlaser + 6 * tframe + 4n} {vdd} {tlaser + 6 * tframe + 4.05n} 0
+ {tlaser + 7 * tframe} 0 {tlaser + 7 * tframe + 50p} {vdd} {tlaser + 7 * tframe + 4n} {vdd} {tlaser + 7 * tframe + 4.05n} 0
+ {tlaser + 8 * tframe} 0 {tlaser + 8 * tframe + 50p} {vdd} {tlaser + 8 * tframe + 4n} {vdd} {tlaser + 8 * tframe + 4.05n} 0
+ {tlaser + 9 * tframe} 0 {tlaser + 9 * tframe + 50p} {vdd} {tlaser + 9 * tframe + 4n} {vdd} {tlaser + 9 * tframe + 4.05n} 0
+ {tlaser + 10 * tframe} 0 {tlaser + 10 * tframe + 50p} {vdd} {tlaser + 10 * tframe + 4n} {vdd} {tlaser + 10 * tframe + 4.05n} 0
+ {tlaser + 11 * tframe} 0 {tlaser + 11 * tframe + 50p} {vdd} {tlaser + 11 * tframe + 4n} {vdd} {tlaser + 11 * tframe + 4.05n} 0
+ {tlaser + 12 * tframe} 0 {tlaser + 12 * tframe + 50p} {vdd} {tlaser + 12 * tframe + 4n} {vdd} {tlaser + 12 * tframe + 4.05n} 0
+ {tlaser + 13 * tframe} 0 {tlaser + 13 * tframe + 50p} {vdd} {tlaser + 13 * tframe + 4n} {vdd} {tlaser + 13 * tframe + 4.05n} 0)
rstop stop_source stop 2k
xwstop stop 0 cparasitic c=5f

* reference current
iref vdd iref 10u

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
+ [darm dcal_mode dcal_start dcal_stop dclear dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_logic.vvp"] delay=5p
adac [darm dcal_mode dcal_start dcal_stop dclear dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [arm_cell cal_mode_cell cal_start_cell cal_stop_cell clear_cell code5_cell code4_cell code3_cell code2_cell code1_cell code0_cell] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)

* standard-cell output impedance and wire into the macro
rarm arm_cell arm 2k
rcalmode cal_mode_cell cal_mode 2k
rcalstart cal_start_cell cal_start 2k
rcalstop cal_stop_cell cal_stop 2k
rclear clear_cell clear 2k
rcode0 code0_cell code0 2k
rcode1 code1_cell code1 2k
rcode2 code2_cell code2 2k
rcode3 code3_cell code3 2k
rcode4 code4_cell code4 2k
rcode5 code5_cell code5 2k
xwarm arm 0 cparasitic c=5f
xwcalmode cal_mode 0 cparasitic c=5f
xwcalstart cal_start 0 cparasitic c=5f
xwcalstop cal_stop 0 cparasitic c=5f
xwclear clear 0 cparasitic c=5f
xwcode0 code0 0 cparasitic c=5f
xwcode1 code1 0 cparasitic c=5f
xwcode2 code2 0 cparasitic c=5f
xwcode3 code3 0 cparasitic c=5f
xwcode4 code4 0 cparasitic c=5f
xwcode5 code5 0 cparasitic c=5f

.control
set num_threads=1
set rndseed=1

* one draw for the laser phase, because a random function in a .param is drawn again at every use
let phase = 140n + sunif(0) * 1n
alterparam tlaser = $&phase
let tpower0 = phase + 3 * 256n
let tpower1 = phase + 4 * 256n
reset

save v(trig) v(stop) v(enable) v(cal_start) v(cal_stop) v(xdut.tap0) i(vdd) i(vddh)
tran 50p 3550n 0 0.2n
wrdata channel.txt v(trig) v(stop) v(enable)
wrdata calibration.txt v(cal_start) v(cal_stop) v(xdut.tap0)

let ivdd = 0
let ivddh = 0
meas tran ivdd avg i(vdd) from=$&tpower0 to=$&tpower1
meas tran ivddh avg i(vddh) from=$&tpower0 to=$&tpower1
if ivdd = 0 or ivddh = 0
  echo "channel: no supply current over the power frame"
  quit 1
end
let power_uw = -(vddc * ivdd + vddhc * ivddh) * 1e6
print power_uw
.endc
.end
