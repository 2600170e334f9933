kengro counter after idle, full count at 1 GHz in bursts of 16, and bursts at the top rate
.csparam vddc={vdd}
.param t0=10u
.param t2={t0+345n}

* top rate, 1.2 times the ring's code-63 frequency at the fast corner
* At the slow corner the tap inverter cannot swing at 3.0 GHz. Its ring runs
* near 1.1 GHz at code 63 there, so the slow row sets fclk to 1.3 GHz.
.param fclk=3.0G
.param tper={1/fclk}
.param tedge={0.15/fclk}
.param nfirst=136
.param nsecond=124
.param tfirst={t2+0.2n}
.param tsecond={tfirst+nfirst*tper+8n}
.param tend={tsecond+nsecond*tper+8n}
.csparam tfirstc={tfirst}
.csparam tsecondc={tsecond}
.csparam tendc={tend}
.csparam tperc={tper}
.csparam nfirstc={nfirst}
.csparam nsecondc={nsecond}

.subckt binv in out vdd vss wp=1u wn=0.5u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends

* standard-cell input at every output
.subckt load in vdd vss
xc in vss cparasitic c=2f
xi in out vdd vss binv wp=0.6u wn=0.3u
.ends

vdd vdd 0 {vdd}
vcnt vddq 0 {vdd}

* clock: held high in reset, 17 bursts of 16 edges at 1 GHz with 4 ns pauses, held high, reset, two bursts at fclk
* a ripple counter is read once its clock has stopped, so each count is sampled in a pause
vslow slow 0 pulse({vdd} 0 {t0+0.46n} 60p 60p 0.44n 1n)
vfirst first 0 pulse({vdd} 0 {tfirst} {tedge} {tedge} {tper/2-tedge} {tper})
vsecond second 0 pulse({vdd} 0 {tsecond} {tedge} {tedge} {tper/2-tedge} {tper})
bclk source 0 v = time < {t0+340n} ? ((time - {t0}) - 20n * floor((time - {t0}) / 20n) < 16n ? v(slow) : {vdd}) :
+ (time >= {tfirst} && time < {tfirst+nfirst*tper} ? v(first) : (time >= {tsecond} && time < {tsecond+nsecond*tper} ? v(second) : {vdd}))

* tap0 as in the core: its tap inverter and the wire to the counter
xk1 source clkb vdd 0 binv
xk2 clkb clk vdd 0 binv wp=0.3u wn=0.15u
xwtap clk 0 cparasitic c=3f

* reset, released before the first counted edge
vrst rstn 0 pwl(0 0 {t0} 0 {t0+80p} {vdd} {t0+342n} {vdd} {t0+342.08n} 0 {t2} 0 {t2+80p} {vdd})
xr1 rstn rst vdd 0 binv
xr2 rst rstb vdd 0 binv

xdut clk rst rstb c0 c1 c2 c3 c4 c5 c6 c7 ovf vddq 0 kengro_counter
xl0 c0 vdd 0 load
xl1 c1 vdd 0 load
xl2 c2 vdd 0 load
xl3 c3 vdd 0 load
xl4 c4 vdd 0 load
xl5 c5 vdd 0 load
xl6 c6 vdd 0 load
xl7 c7 vdd 0 load
xlo ovf vdd 0 load

.control
set num_threads=1
save v(clk) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(ovf) v(xdut.x7) v(xdut.y7) i(vcnt)
tran 1n $&tendc

let t0 = 10u
let half = vddc/2
let low = 0.1*vddc
let high = 0.9*vddc
let count = (v(c0) gt half) + 2*(v(c1) gt half) + 4*(v(c2) gt half) + 8*(v(c3) gt half) + 16*(v(c4) gt half) + 32*(v(c5) gt half) + 64*(v(c6) gt half) + 128*(v(c7) gt half)
let flag = v(ovf) gt half
let failed = 0

* full count, sampled 3 ns after the last edge of each burst
let count_errors = 0
let n = 0
while n <= 16
  let ts = t0 + n*20n + 18.96n
  let edges = 16*(n + 1)
  let expect = edges - 256*floor(edges/256)
  let expectflag = edges ge 256
  let got = -1
  let gotflag = -1
  meas tran got find count at=$&ts
  meas tran gotflag find flag at=$&ts
  if got < 0 or gotflag < 0
    let failed = failed + 1
  end
  if abs(got - expect) > 0.1
    let count_errors = count_errors + 1
  end
  if abs(gotflag - expectflag) > 0.1
    let count_errors = count_errors + 1
  end
  let n = n + 1
end

* top rate after a second reset, sampled 6 ns after the last edge of each burst
let count_errors_fast = 0
let n = 0
while n <= 1
  if n = 0
    let ts = tfirstc + nfirstc*tperc + 6n
    let edges = nfirstc
  else
    let ts = tsecondc + nsecondc*tperc + 6n
    let edges = nfirstc + nsecondc
  end
  let expect = edges - 256*floor(edges/256)
  let expectflag = edges ge 256
  let got = -1
  let gotflag = -1
  meas tran got find count at=$&ts
  meas tran gotflag find flag at=$&ts
  if got < 0 or gotflag < 0
    let failed = failed + 1
  end
  if abs(got - expect) > 0.1
    let count_errors_fast = count_errors_fast + 1
  end
  if abs(gotflag - expectflag) > 0.1
    let count_errors_fast = count_errors_fast + 1
  end
  let n = n + 1
end

* swing of c0 within the first top-rate burst, once the clock has settled
let tswing = tfirstc + 5n
let tswingend = tfirstc + nfirstc*tperc
let c0_low_v = -10
let c0_high_v = -10
meas tran c0_low_v min v(c0) from=$&tswing to=$&tswingend
meas tran c0_high_v max v(c0) from=$&tswing to=$&tswingend
if c0_low_v < -1 or c0_high_v < -1
  let failed = failed + 1
end

* ripple on the 127 to 128 carry and the wrap
let ripple_ns = 0
let te = -1
meas tran te when v(clk)=$&half rise=128 td=$&t0
foreach bit c0 c1 c2 c3 c4 c5 c6
  let tb = -1
  meas tran tb when v($bit)=$&low fall=1 td=$&te
  if tb < te
    let failed = failed + 1
  end
  if (tb - te)*1e9 > ripple_ns
    let ripple_ns = (tb - te)*1e9
  end
end
foreach bit c7
  let tb = -1
  meas tran tb when v($bit)=$&high rise=1 td=$&te
  if tb < te
    let failed = failed + 1
  end
  if (tb - te)*1e9 > ripple_ns
    let ripple_ns = (tb - te)*1e9
  end
end
let te = -1
meas tran te when v(clk)=$&half rise=256 td=$&t0
foreach bit c0 c1 c2 c3 c4 c5 c6 c7
  let tb = -1
  meas tran tb when v($bit)=$&low fall=1 td=$&te
  if tb < te
    let failed = failed + 1
  end
  if (tb - te)*1e9 > ripple_ns
    let ripple_ns = (tb - te)*1e9
  end
end
foreach bit ovf
  let tb = -1
  meas tran tb when v($bit)=$&high rise=1 td=$&te
  if tb < te
    let failed = failed + 1
  end
  if (tb - te)*1e9 > ripple_ns
    let ripple_ns = (tb - te)*1e9
  end
end

* droop of the floating nodes of stage 7, whose clock c6 holds for 80 ns
* y7 floats high for counts 0 to 63, c7 low for 64 to 127, x7 high and y7 low
* for 128 to 191, and c7 high for 192 to 255. Each drift is taken from 3 ns
* after an edge of c6, once the coupling of the toggle has settled, to just
* before the next edge of c6.
let settle = 3n
let tc6r1 = -1
let tc6f1 = -1
let tc6r2 = -1
let tend1 = -1
let tend2 = -1
let tend3 = -1
let tend4 = -1
meas tran tc6r1 when v(c6)=$&half rise=1 td=$&t0
meas tran tc6f1 when v(c6)=$&half fall=1 td=$&t0
meas tran tc6r2 when v(c6)=$&half rise=2 td=$&t0
meas tran tend1 when v(c6)=$&low rise=1 td=$&t0
meas tran tend2 when v(c6)=$&high fall=1 td=$&t0
meas tran tend3 when v(c6)=$&low rise=2 td=$&t0
meas tran tend4 when v(c6)=$&high fall=2 td=$&t0
if tc6r1 < t0 or tc6f1 < t0 or tc6r2 < t0
  let failed = failed + 1
end
if tend1 < t0 or tend2 < t0 or tend3 < t0 or tend4 < t0
  let failed = failed + 1
end
let from1 = t0 + settle
let from2 = tc6r1 + settle
let from3 = tc6f1 + settle
let from4 = tc6r2 + settle
let droop_mv = 0
let start_y7_high = -10
let min_y7_high = -10
meas tran start_y7_high find v(xdut.y7) at=$&from1
meas tran min_y7_high min v(xdut.y7) from=$&from1 to=$&tend1
if start_y7_high < -1 or min_y7_high < -1
  let failed = failed + 1
end
let droop_y7_high_mv = (start_y7_high - min_y7_high)*1000
if droop_y7_high_mv > droop_mv
  let droop_mv = droop_y7_high_mv
end
let start_c7_low = -10
let max_c7_low = -10
meas tran start_c7_low find v(c7) at=$&from2
meas tran max_c7_low max v(c7) from=$&from2 to=$&tend2
if start_c7_low < -1 or max_c7_low < -1
  let failed = failed + 1
end
let droop_c7_low_mv = (max_c7_low - start_c7_low)*1000
if droop_c7_low_mv > droop_mv
  let droop_mv = droop_c7_low_mv
end
let start_x7_high = -10
let min_x7_high = -10
meas tran start_x7_high find v(xdut.x7) at=$&from3
meas tran min_x7_high min v(xdut.x7) from=$&from3 to=$&tend3
if start_x7_high < -1 or min_x7_high < -1
  let failed = failed + 1
end
let droop_x7_high_mv = (start_x7_high - min_x7_high)*1000
if droop_x7_high_mv > droop_mv
  let droop_mv = droop_x7_high_mv
end
let start_y7_low = -10
let max_y7_low = -10
meas tran start_y7_low find v(xdut.y7) at=$&from3
meas tran max_y7_low max v(xdut.y7) from=$&from3 to=$&tend3
if start_y7_low < -1 or max_y7_low < -1
  let failed = failed + 1
end
let droop_y7_low_mv = (max_y7_low - start_y7_low)*1000
if droop_y7_low_mv > droop_mv
  let droop_mv = droop_y7_low_mv
end
let start_c7_high = -10
let min_c7_high = -10
meas tran start_c7_high find v(c7) at=$&from4
meas tran min_c7_high min v(c7) from=$&from4 to=$&tend4
if start_c7_high < -1 or min_c7_high < -1
  let failed = failed + 1
end
let droop_c7_high_mv = (start_c7_high - min_c7_high)*1000
if droop_c7_high_mv > droop_mv
  let droop_mv = droop_c7_high_mv
end
print droop_y7_high_mv droop_c7_low_mv droop_x7_high_mv droop_y7_low_mv droop_c7_high_mv

* highest level of the floating nodes of stage 7, which c7 lifts above vdd as it rises
let tcount = t0 + 340n
let x7_peak_v = -1
let y7_peak_v = -1
meas tran x7_peak_v max v(xdut.x7) from=$&t0 to=$&tcount
meas tran y7_peak_v max v(xdut.y7) from=$&t0 to=$&tcount
if x7_peak_v < 0 or y7_peak_v < 0
  let failed = failed + 1
end

* supply while counting at 1 GHz
meas tran icount avg i(vcnt) from=10.01u to=10.31u
let counter_power_uw = -icount*vddc*1e6

if failed > 0
  echo "counter: $&failed measurements failed"
  let count_errors = 1000
  let count_errors_fast = 1000
  let ripple_ns = 1000
  let droop_mv = 1000
end
print count_errors count_errors_fast ripple_ns droop_mv counter_power_uw
.endc
.end
