kengro counter after idle, full count at 1 GHz in bursts of 16 and a burst at 1.9 GHz
.csparam vddc={vdd}
.param t0=10u
.param t2={t0+345n}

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

* clock: held high in reset, 17 bursts of 16 edges at 1 GHz with 4 ns pauses, held high, reset, 20 edges at 1.9 GHz
* a ripple counter is read once its clock has stopped, so each count is sampled in a pause
vslow slow 0 pulse({vdd} 0 {t0+0.46n} 60p 60p 0.44n 1n)
vfast fast 0 pulse({vdd} 0 {t2+0.2n} 40p 40p 0.223n 0.526n)
bclk source 0 v = time < {t0+340n} ? ((time - {t0}) - 20n * floor((time - {t0}) / 20n) < 16n ? v(slow) : {vdd}) : (time < {t2} ? {vdd} : (time < {t2+10.7n} ? v(fast) : {vdd}))
xk1 source clkb vdd 0 binv
xk2 clkb clk vdd 0 binv wp=0.6u wn=0.3u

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
save v(clk) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(ovf) i(vcnt)
tran 1n 10.36u

let t0 = 10u
let t2 = t0 + 345n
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

* 20 edges at 1.9 GHz after a second reset, sampled 3 ns after the last
let count_errors_fast = 0
let ts = t2 + 13.7n
let got = -1
let gotflag = -1
meas tran got find count at=$&ts
meas tran gotflag find flag at=$&ts
if got < 0 or gotflag < 0
  let failed = failed + 1
end
if abs(got - 20) > 0.1
  let count_errors_fast = count_errors_fast + 1
end
if gotflag > 0.1
  let count_errors_fast = count_errors_fast + 1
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

* droop of c7, floating high while c6 is high between counts 128 and 255
meas tran c7min min v(c7) from=10.16u to=10.315u
let droop_mv = (vddc - c7min)*1000

* supply while counting at 1 GHz
meas tran icount avg i(vcnt) from=10.01u to=10.31u
let counter_power_uw = -icount*vddc*1e6

if failed > 0
  echo "counter: $&failed measurements failed"
  let count_errors = 1000
  let count_errors_fast = 1000
  let ripple_ns = 1000
end
print count_errors count_errors_fast ripple_ns droop_mv counter_power_uw
.endc
.end
