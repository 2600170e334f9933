kengro modes: gating, enable and stop orderings that must not start or lose a conversion
* A shunt of 1 pS on every node lets the operating point converge at slow on
* the extracted core.
.option rshunt=1e12
.include $ROOT/circuits/kengro_core.sp
.include $ROOT/circuits/kengro.sp
.include $ROOT/benches/spad.sp

.param vex=1.0
.param dac_code=32
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

vcathode cathode_source 0 {12 + vex}
rcathode cathode_source cathode 100
ccathode cathode 0 10p
xspad cathode anode trig spad_bench
xwanode anode 0 cparasitic c=15f

* photons
* 54 ns: armed, sets start before enable
* 219 ns: during the wait after ungating, anode still above the detector threshold
* 260 ns: armed, then arm falls at 280 ns before the stop at 300 ns
* 381 ns: between the stop at 380 ns and its strobe
vtrig trig 0 pwl(0 0 54n 0 54.02n 1 55n 1 55.02n 0 219n 0 219.02n 1 220n 1 220.02n 0
+ 260n 0 260.02n 1 261n 1 261.02n 0 381n 0 381.02n 1 382n 1 382.02n 0)

* logic sequence: armed at 1 ns, enable at 60 ns (gate, cal_mode, clear), a 20 ns calibration
* run with a laser stop inside it, ungating, then conversions
varm arm_cell 0 pwl(0 0 1n 0 1.06n {vdd} 60n {vdd} 60.06n 0 180n 0 180.06n {vdd} 280n {vdd} 280.06n 0 320n 0 320.06n {vdd})
vcalmode cal_mode_cell 0 pwl(0 0 60n 0 60.06n {vdd} 160n {vdd} 160.06n 0)
vclear clear_cell 0 pwl(0 0 1n 0 1.06n {vdd} 3n {vdd} 3.06n 0 80n 0 80.06n {vdd} 100n {vdd} 100.06n 0)
vcalstart cal_start_cell 0 pwl(0 0 120n 0 120.06n {vdd} 140n {vdd} 140.06n 0)
vcalstop cal_stop_cell 0 pwl(0 0 140n 0 140.06n {vdd} 160n {vdd} 160.06n 0)
vstop stop_cell 0 pwl(0 0 130n 0 130.05n {vdd} 134n {vdd} 134.05n 0 240n 0 240.05n {vdd} 244n {vdd} 244.05n 0
+ 300n 0 300.05n {vdd} 304n {vdd} 304.05n 0 380n 0 380.05n {vdd} 384n {vdd} 384.05n 0)
rarm arm_cell arm 2k
rcalmode cal_mode_cell cal_mode 2k
rclear clear_cell clear 2k
rcalstart cal_start_cell cal_start 2k
rcalstop cal_stop_cell cal_stop 2k
rstop stop_cell stop 2k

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
save v(valid) v(xdut.run) v(xdut.hit) v(anode)
tran 50p 400n

* the armed photon at 54 ns starts the ring, so the bench itself works
meas tran run_armed find v(xdut.run) at=58n
* after enable and clear, before cal_start: start left from 54 ns must be gone
meas tran valid_cleared find v(valid) at=115n
* the laser stop at 130 ns must not end the calibration run, cal_stop at 140 ns must
meas tran run_cal_late find v(xdut.run) at=138n
meas tran run_cal_end find v(xdut.run) at=143n
* photon during the wait after ungating: no start, so the stop at 240 ns is empty
meas tran valid_wait find v(valid) at=242n
* arm falling at 280 ns must not end the conversion started at 260 ns
meas tran run_gated find v(xdut.run) at=299n
meas tran valid_gated find v(valid) at=302n
* photon at 381 ns after the stop at 380 ns: empty frame, ring stays still
meas tran run_after_stop find v(xdut.run) at=383n
meas tran valid_after_stop find v(valid) at=383.5n

* the photon at 219 ns must find the anode below the excess bias and hit still high
meas tran anode_before find v(anode) at=218.9n
meas tran anode_peak max v(anode) from=219n to=224n
meas tran hit_before find v(xdut.hit) at=218.9n
print anode_before anode_peak hit_before

if run_armed lt half
  echo "modes: the armed photon at 54 ns did not start the ring, so no case below is meaningful"
  quit 1
end
if (anode_peak lt anode_before + 0.1) or (hit_before lt half)
  echo "modes: the photon at 219 ns did not avalanche with hit high, so the wait case was not exercised"
  quit 1
end
let false_starts = (valid_cleared gt half) + (valid_wait gt half) + (run_after_stop gt half) + (valid_after_stop gt half)
let lost_conversions = (run_gated lt half) + (valid_gated lt half)
let cal_stop_errors = (run_cal_late lt half) + (run_cal_end gt half)
print false_starts lost_conversions cal_stop_errors
.endc
.end
