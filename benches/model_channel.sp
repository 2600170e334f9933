kengro model characterisation, one calibration run and one conversion on the channel
.include $ROOT/circuits/kengro.sp
.include $ROOT/benches/spad.sp

.param vex=1.0
.csparam vddc={vdd}

* The calibration run spans 80 ns as in the search. The photon comes 60 ns
* after arm rises, once the anode has fallen through the quench at 1 V excess.
.param tclear=1n tcalstart=6n tcalstop=86n tcaloff=106n tarm=126n tphoton=186n
.param interval=20.3125n
.param tpin={tphoton + interval}
.csparam tendc={tphoton + interval + 12n}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* spad, cathode held off chip
vcathode cathode_source 0 {12 + vex}
rcathode cathode_source cathode 100
ccathode cathode 0 10p
vtrig trig 0 pwl(0 0 {tphoton} 0 {tphoton + 20p} 1 {tphoton + 1n} 1 {tphoton + 1.02n} 0)
xspad cathode anode trig spad_bench
xwanode anode 0 cparasitic c=15f $ bond and routing to the stacked spad

* laser stop
vstop stop_source 0 pwl(0 0 {tpin} 0 {tpin + 50p} {vdd} {tpin + 4n} {vdd} {tpin + 4.05n} 0)
rstop stop_source stop 2k
xwstop stop 0 cparasitic c=5f

iref vdd iref 10u

* logic outputs as standard cells would drive them, one reference period each
vcalmode calmode_cell 0 pwl(0 {vdd} {tcaloff} {vdd} {tcaloff + 60p} 0)
varm arm_cell 0 pwl(0 0 {tarm} 0 {tarm + 60p} {vdd})
vclear clear_cell 0 pwl(0 0 {tclear} 0 {tclear + 60p} {vdd} {tclear + 2n} {vdd} {tclear + 2.06n} 0)
vcalstart calstart_cell 0 pwl(0 0 {tcalstart} 0 {tcalstart + 60p} {vdd} {tcalstart + 20n} {vdd} {tcalstart + 20.06n} 0)
vcalstop calstop_cell 0 pwl(0 0 {tcalstop} 0 {tcalstop + 60p} {vdd} {tcalstop + 20n} {vdd} {tcalstop + 20.06n} 0)
vcode0 code0_cell 0 {vdd * (floor(dac_code) - 2 * floor(dac_code / 2))}
vcode1 code1_cell 0 {vdd * (floor(dac_code / 2) - 2 * floor(dac_code / 4))}
vcode2 code2_cell 0 {vdd * (floor(dac_code / 4) - 2 * floor(dac_code / 8))}
vcode3 code3_cell 0 {vdd * (floor(dac_code / 8) - 2 * floor(dac_code / 16))}
vcode4 code4_cell 0 {vdd * (floor(dac_code / 16) - 2 * floor(dac_code / 32))}
vcode5 code5_cell 0 {vdd * (floor(dac_code / 32) - 2 * floor(dac_code / 64))}
rcalmode calmode_cell cal_mode 2k
rarm arm_cell arm 2k
rclear clear_cell clear 2k
rcalstart calstart_cell cal_start 2k
rcalstop calstop_cell cal_stop 2k
rcode0 code0_cell code0 2k
rcode1 code1_cell code1 2k
rcode2 code2_cell code2 2k
rcode3 code3_cell code3 2k
rcode4 code4_cell code4 2k
rcode5 code5_cell code5 2k
xwcalmode cal_mode 0 cparasitic c=5f
xwarm arm 0 cparasitic c=5f
xwclear clear 0 cparasitic c=5f
xwcalstart cal_start 0 cparasitic c=5f
xwcalstop cal_stop 0 cparasitic c=5f
xwcode0 code0 0 cparasitic c=5f
xwcode1 code1 0 cparasitic c=5f
xwcode2 code2 0 cparasitic c=5f
xwcode3 code3 0 cparasitic c=5f
xwcode4 code4 0 cparasitic c=5f
xwcode5 code5 0 cparasitic c=5f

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(cal_start) v(cal_stop) v(stop) v(xdut.hit) v(xdut.run) v(xdut.sample) v(strobe) v(valid) v(xdut.xseq.done)
+ v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(ovf)
tran 10p $&tendc
wrdata model_pins.txt v(cal_start) v(cal_stop) v(stop) v(xdut.hit) v(xdut.run) v(xdut.sample) v(strobe) v(valid) v(xdut.xseq.done)
wrdata model_ring.txt v(xdut.xcore.p0) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.p3) v(xdut.xcore.p4) v(xdut.xcore.p5) v(xdut.xcore.p6) v(xdut.xcore.p7)
wrdata model_outputs.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(ovf)
.endc
.end
