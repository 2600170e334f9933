# kengro

kengro is an 11-bit photon-timing channel for a wearable fluorescence-lifetime sensor on IHP SG13G2. The avalanche of a stacked SPAD starts a gated, current-starved ring oscillator, and the laser-synchronous stop freezes it. The eight ring phases, 125 ps apart, give the three fine bits, and an 8-bit count of the 1 ns ring periods gives the coarse bits, so 2048 codes cover 256 ns. A 6-bit current DAC trims the ring's starving current. This release is the whole channel at transistor level, working at the typical corner, with the DAC code as a pin. The calibration search, the corners, the drawn core and the model follow.

```
             vddh                              vdd
  SPAD ─anode─┤ front end ├─hit─┐
  (bench)  arm┤ quench,   │     ▼
              │ gate, det │   ┌─────────┐ run, rst, sample  ┌────────── core ──────────┐
  iref ─┤ bias ├─iquench──┘   │sequencer├──────────────────►│ ring ─p0..p7─► 8 latches ├─q0..q7──►
        │ 6-bit│─vbn, vbp────►│         │                   │                 tap0     │
  code ─┤ DAC  │              └┬───┬────┘                   └──────────────────┬───────┘
                    stop ──────┘   └─ strobe, valid ──► logic ◄── c0..c7, ovf ─ counter ◄┘
          cal_mode, cal_start, cal_stop, clear, arm ◄── logic (kengro_ctrl)
```

## Results

Figures at the typical corner (tt, 1.2 V core, 3.3 V front end, 27 C), from the schematic with estimated wire loads. None comes from the model or an extracted layout yet, and the slow and fast corners are open (see `signoff/pending`). Each run is `signoff sim signoff/kengro.toml BENCH --corner tt`, except the mismatch samples of fine_dnl, which come from the whole CI run.

| Row | Figure | Typical | Limit | Bench |
|---|---|---|---|---|
| conversion_typical | worst code error from the line through the shortest and longest interval | 0.99 LSB | 1.5 LSB | channel |
| lsb | LSB from two stops 32 ns apart, code pinned at 32 | 125.0 ps | 121.25 to 128.75 ps | channel |
| power | both supplies over a 256 ns frame with a 240 ns interval | 311 uW | 500 uW | channel |
| calibration_time | the search is not built | none | 1000 ns | channel |
| fine_dnl | latched phase transitions over 20 periods, 5 mismatch samples | 0.10 to 0.16 LSB | 0.4 LSB | dnl |
| rearm | photon to anode at 10% of the 3 V excess bias | 29.5 ns | 50 ns | rearm |
| precision (stretch) | .noise of one starved stage, 2048 transitions | 0.45 LSB | 0.5 LSB | noise |
| logic_reset | outputs unknown during and after reset | 0 | 0 | reset |
| false_starts | gating, enable with a start left set, photon after the stop | 0 | 0 | modes |
| lost_conversions | arm falling between photon and stop | 0 | 0 | modes |
| calibration_stops | laser stop inside a calibration run | 0 | 0 | modes |
| edge_step | largest code step, stops in 2 ps steps across a p0 edge | 1 LSB | 1 LSB | edge |
| edge_monotonic | codes of that sweep monotonic | 1 | 1 | edge |
| strobe_hold | q, count, ovf and valid stable after strobe | 2.40 ns | at least 1.0 ns | edge |
| idle_count | count errors after 10 us idle in reset | 0 | 0 | counter |
| bias_settling | vbn and vbp to 0.1% after a DAC code step | 18.7 ns | 20 ns | bias |

The channel bench also reads a calibration code of 636 for the 80 ns calibration interval, a least-squares code error of 0.60 LSB, and no bubble. Without mismatch the dnl bench reads 0.018 LSB. At the fast corner the same benches read fine_dnl 0.09 to 0.11 LSB over 5 mismatch samples and rearm 27.7 ns, and at slow rearm 33.0 ns. The ring's tuning range does not reach 1 ns at slow or fast, and at slow the channel converts only 1 of 11 photons, so the corner rows of the channel are open.

The channel bench calibrates (one 4-period reading at the pinned code 32), then converts these photon-to-stop intervals. Code 0 lies about 1.4 ns after the photon, which is the start delay of the front end and the sequencer less the stop delay.

| Photon to stop | Code | Count | Fine code |
|---|---|---|---|
| 1.8435 ns | 3 | 0 | 3 |
| 2.0935 ns | 5 | 0 | 5 |
| 2.4685 ns | 8 | 1 | 0 |
| 3.3435 ns | 14 | 1 | 6 |
| 3.7185 ns | 17 | 2 | 1 |
| 4.8310 ns | 26 | 3 | 2 |
| 6.4560 ns | 39 | 4 | 7 |
| 6.9686 ns | 43 | 5 | 3 |
| 35.3435 ns | 270 | 33 | 6 |
| 130.0310 ns | 1028 | 128 | 4 |
| 240.0310 ns | 1907 | 238 | 3 |

The intervals are read from the waveforms (trigger at 0.5 V, stop pin at vdd/2). The code error is taken against the line through the codes of the shortest and longest interval (0.99 LSB), and the LSB from the pair 3.3435 and 35.3435 ns, 256 codes apart. Run: `signoff sim signoff/kengro.toml channel --corner tt`, schematic.

## Commands

    make channel    # the channel bench at typical, with its table of intervals and codes
    make test       # the unit tests, then signoff run on every configuration in signoff/

Both install the Python packages they use. `.ci/run` runs `make test` in a clean clone.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`. |
| ngspice 45 with d_cosim | all circuit simulation; the logic runs inside it under Icarus |
| Icarus Verilog 13 | compiles the logic for d_cosim |
| Python 3 with numpy and pytest | the benches' post scripts (`measure/`) and their tests |
| IHP SG13G2 under `$PDK_ROOT` | devices, wire-load capacitors, MIM capacitors |

Magic, netgen, KLayout and OpenROAD are named by the specification for the layout and the logic's flow, which are not built yet.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block: `kengro_frontend`, `kengro_bias`, `kengro_ring`, `kengro_latch`, `kengro_core`, `kengro_counter`, `kengro_seq`, and the top level `kengro` |
| `rtl/` | the logic, `kengro_ctrl` and `kengro_decode` |
| `benches/` | ngspice decks, the bench SPAD model and the logic's d_cosim wrapper |
| `measure/` | post scripts of the channel, dnl and edge benches |
| `tests/` | unit tests of `measure/`, and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | block pages, the design review table and the notes on design failures |

## Transistors

The channel holds 350 transistors, the budget that keeps the channel bench within its run time. MIM and wire-load capacitors are not counted.

| Block | Transistors |
|---|---|
| kengro_frontend | 21 |
| kengro_bias | 29 |
| kengro_ring | 62 |
| kengro_latch, 8 cells | 80 |
| kengro_core, sample buffer and tap | 6 |
| kengro_counter | 86 |
| kengro_seq | 66 |

## Runs

Wall times on this 8-core machine, from the whole CI run below, in which the runs share the cores.

| Bench | Runs | Time a run |
|---|---|---|
| channel | tt, slow, fast | 23 min, 9 min, 27 min |
| dnl | 5 mismatch samples at each corner | 2.2 to 2.7 min |
| edge | tt | 4.4 min |
| modes | tt | 3.1 min |
| counter | tt | 2.1 min |
| noise | each corner | 35 to 44 s |
| bias | tt | 30 s |
| rearm | each corner, and again under the planted fault | 16 to 17 s |
| reset | once | under 1 s |

The whole of `.ci/run` on a clean clone took 28 min (1665 s), ending SIGNOFF OPEN with every failure on the pending list and both planted faults caught.
