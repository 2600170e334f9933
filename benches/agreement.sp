kengro agreement: the calibration search, then one 240 ns conversion
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/kengro.sp
.include $ROOT/benches/spad.sp

.param vex=1.0

* laser stops every 256 ns; the first three fall inside calibration runs 0, 2 and 4
* and must be ignored, the fourth ends an empty frame after calibration
.param tlaser=100.37n
.param tframe=256n

* the photon 240 ns before the fifth stop, 79 ns after arm rises, so the anode has
* recharged from vddh
.param interval=240n
.param tphoton={tlaser + 4 * tframe - interval}

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* spad, cathode held off chip
vcathode cathode_source 0 {12 + vex}
rcathode cathode_source cathode 100
ccathode cathode 0 10p
vtrig trig 0 pwl(0 0 {tphoton} 0 {tphoton + 20p} 1 {tphoton + 1n} 1 {tphoton + 1.02n} 0)
xspad cathode anode trig spad_bench
xwanode anode 0 cparasitic c=15f $ bond and routing to the stacked spad

* laser stops
vstop stop_source 0 pwl(0 0
+ {tlaser + 0 * tframe} 0 {tlaser + 0 * tframe + 50p} {vdd} {tlaser + 0 * tframe + 4n} {vdd} {tlaser + 0 * tframe + 4.05n} 0
+ {tlaser + 1 * tframe} 0 {tlaser + 1 * tframe + 50p} {vdd} {tlaser + 1 * tframe + 4n} {vdd} {tlaser + 1 * tframe + 4.05n} 0
+ {tlaser + 2 * tframe} 0 {tlaser + 2 * tframe + 50p} {vdd} {tlaser + 2 * tframe + 4n} {vdd} {tlaser + 2 * tframe + 4.05n} 0
+ {tlaser + 3 * tframe} 0 {tlaser + 3 * tframe + 50p} {vdd} {tlaser + 3 * tframe + 4n} {vdd} {tlaser + 3 * tframe + 4.05n} 0
+ {tlaser + 4 * tframe} 0 {tlaser + 4 * tframe + 50p} {vdd} {tlaser + 4 * tframe + 4n} {vdd} {tlaser + 4 * tframe + 4.05n} 0)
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

* idle stretches take steps of up to 0.2 ns, the running ring its own truncation steps
save v(trig) v(stop) v(cal_start) v(cal_stop) v(xdut.tap0)
tran 50p 1230n 0 0.2n
wrdata agreement.txt v(trig) v(stop) v(cal_start) v(cal_stop) v(xdut.tap0)
echo "agreement: transient done"
.endc
.end
