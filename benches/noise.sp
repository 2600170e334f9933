kengro precision estimate from the noise of one starved half stage at its trip point
.csparam vddc={vdd}
.param tfreeze=20n

.subckt binv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* bias at code 32
iref vdd iref 10u
vlow low 0 {vdd}
vmsb msb 0 0
xd0 low code0 vdd vss binv
xd1 low code1 vdd vss binv
xd2 low code2 vdd vss binv
xd3 low code3 vdd vss binv
xd4 low code4 vdd vss binv
xd5 msb code5 vdd vss binv
xbias iref code0 code1 code2 code3 code4 code5 vbn vbp vseq iq idt vdd vss kengro_bias
xiq iq iq vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xidt idt idt vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* half stage as in the ring, run switches on
vin in 0 dc 0.6 ac 1
xph cp vss vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=8.68u ps=17.36u
xps ap vbp cp vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u
xpi out in ap vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xni out in an vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xns an vbn cn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u
xnf cn vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=4.68u ps=9.36u

* its load in the ring: next stage input, keeper pair, latch cell, wire
vnext nd 0 0.6
xnp nd out nd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xnn nd out nd vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
vcomp comp 0 0.6
xkp1 out comp vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xkn1 out comp vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xkp2 comp out vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xkn2 comp out vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xlt out vss vdd qt tapbt tapt vdd vss kengro_latch
xcw out vss cparasitic c=2.5f
.nodeset v(xlt.x)=0

* running ring with its latch cells opaque, on separate supplies
vring vddr 0 {vdd}
vlat vddl 0 {vdd}
vrstn rstn 0 pwl(0 0 1n 0 1.06n {vdd})
vrunn runn 0 pwl(0 {vdd} 1.5n {vdd} 1.56n 0 {tfreeze} 0 {tfreeze+60p} {vdd})
xir rstn rst vdd vss binv
xiu runn run vdd vss binv
xring vbn vbp run rst p0 p1 p2 p3 p4 p5 p6 p7 vddr vss kengro_ring
xl0 p0 vss vdd q0 tapb0 tap0 vddl vss kengro_latch
xl1 p1 vss vdd q1 tapb1 tapd1 vddl vss kengro_latch
xl2 p2 vss vdd q2 tapb2 tapd2 vddl vss kengro_latch
xl3 p3 vss vdd q3 tapb3 tapd3 vddl vss kengro_latch
xl4 p4 vss vdd q4 tapb4 tapd4 vddl vss kengro_latch
xl5 p5 vss vdd q5 tapb5 tapd5 vddl vss kengro_latch
xl6 p6 vss vdd q6 tapb6 tapd6 vddl vss kengro_latch
xl7 p7 vss vdd q7 tapb7 tapd7 vddl vss kengro_latch
xct tap0 vss cparasitic c=3f
xit tap0 tapb vdd vss binv

.control
set num_threads=1
let half = vddc/2

* ring at code 32, slew of p0 at its trip point, power
save v(p0) v(p1) v(p5) v(run) i(vring) i(vlat)
tran 10p 10n
meas tran ta when v(p0)=$&half rise=3
meas tran tb when v(p0)=$&half rise=5
meas tran tf when v(p0)=$&half fall=4
let period_ns = (tb-ta)/2*1e9
let dp0 = deriv(v(p0))
meas tran sr find dp0 at=ta
meas tran sf find dp0 at=tf
let slew_v_per_ns = (sr-sf)/2*1e-9
meas tran iring avg i(vring) from=ta to=tb
meas tran ilat avg i(vlat) from=ta to=tb
let ring_power_uw = -iring*vddc*1e6
let buffer_power_uw = -ilat*vddc*1e6
print period_ns slew_v_per_ns ring_power_uw buffer_power_uw
set slew = $&slew_v_per_ns

* freeze with p1 mid-transition, the run driver lags its source by about 20 ps
meas tran tc when v(p1)=$&half rise=5
let tstop = tc - 25p
alterparam tfreeze = $&tstop
reset
tran 10p 10n
meas tran trun when v(run)=$&half fall=1
let split = abs(v(p1)-v(p5))
let settled = 0.9*vddc
meas tran tres when split=$&settled cross=last
let freeze_resolve_ns = (tres-trun)*1e9
meas tran p1end find v(p1) at=9.9n
print freeze_resolve_ns p1end
destroy all

* trip point of the half stage
dc vin 0.45 0.75 0.1m
meas dc vtrip when v(out)=$&half
alter vin dc = $&vtrip
alter vnext dc = $&half
alter vcomp dc = $&half
op
let vout = v(out)
print vout

* output noise over the band of the transition
noise v(out) vin dec 20 1k 100g
setplot noise2
let vn_mv = onoise_total*1e3
* one transition: sigma_1 = vn / slew
let sigma1_ps = onoise_total/$slew*1e3
* free-running ring, independent transitions: sigma_N = sigma_1 sqrt(N), N = 256 ns / 125 ps
let sigma_n_ps = sigma1_ps*sqrt(2048)
let precision_lsb = sigma_n_ps/125
print vn_mv sigma1_ps sigma_n_ps precision_lsb
.endc
.end
