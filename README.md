# kengro

kengro is an 11-bit photon-timing channel for a wearable fluorescence-lifetime sensor on IHP SG13G2. The avalanche of a stacked SPAD starts a gated, current-starved ring oscillator, and the laser-synchronous stop freezes it. The eight ring phases, 125 ps apart, give the three fine bits, and an 8-bit count of the 1 ns ring periods gives the coarse bits, so 2048 codes cover 256 ns. At start-up the logic counts the ring against the 50 MHz reference and searches the 6-bit DAC code that sets the ring's starving current. This release is the whole channel at transistor level with the search in the logic, judged at the typical, slow and fast corners, and the ring and latch cells drawn as one core. The real-number model, the logic's testbench and flow, and the datasheet follow.

```
             vddh                              vdd
  SPAD ─anode─┤ front end ├─hit─┐
  (bench)  arm┤ quench,   │     ▼
              │ gate, det │   ┌─────────┐ run, rst, sample  ┌────────── core ──────────┐
  iref ─┤ bias ├─iquench──┘   │sequencer├──────────────────►│ ring ─p0..p7─► 8 latches ├─q0..q7──►
        │ 6-bit│─vbn, vbp────►│         │                   │                 tap0     │
  code ─┤ DAC  │  vseq───────►└┬───┬────┘                   └──────────────────┬───────┘
                    stop ──────┘   └─ strobe, valid ──► logic ◄── c0..c7, ovf ─ counter ◄┘
          cal_mode, cal_start, cal_stop, clear, arm, code ◄── logic (kengro_ctrl)
```

## Results

The drawn core (ring and latch cells) is the channel's leaf, so every bench that holds it (channel, dnl, tuning, edge, carry, modes, core) simulates its extracted layout; rearm, noise, bias and counter run on their schematics with estimated wire loads. The Source column says which. signoff's own table calls every row of the channel's configuration a schematic row, because the blocks around the core are schematics in every run. The corners are typical (tt, 1.2 V core, 3.3 V front end, 27 C), slow (ss, 1.08 V, 3.0 V, 0 C, wcs passives) and fast (ff, 1.32 V, 3.6 V, 85 C, bcs passives). A run is `signoff sim signoff/kengro.toml BENCH --corner tt,slow,fast`, and the tuning rows also take each corner's process at 1.08 and 1.32 V and 0 and 85 C. Margins are to the limit, as a share of it.

| Row | Limit | tt | slow | fast | Worst margin | Bench | Source |
|---|---|---|---|---|---|---|---|
| conversion_typical, conversion | 1.5 LSB | 0.98 LSB | 0.14 LSB | 0.31 LSB | 35% | channel | extracted core |
| lsb | 121.25 to 128.75 ps | 124.0 ps | 124.5 ps | 124.0 ps | 74% | channel | extracted core |
| calibration_time | 1000 ns | 795 ns | 795 ns | 795 ns | 20% | channel | extracted core |
| power (typical only) | 500 uW | 455 uW |  |  | 9% | channel | extracted core |
| fine_dnl, 5 mismatch samples | 0.4 LSB | 0.046 LSB | 0.040 LSB | 0.073 LSB | 82% | dnl | extracted core |
| rearm, 3 V excess | 50 ns | 26.6 ns | 28.8 ns | 25.3 ns | 42% | rearm | schematic |
| precision (stretch), .noise estimate | 0.5 LSB | 0.158 LSB | 0.167 LSB | 0.190 LSB | 62% | noise | schematic |
| inl, model_agreement, logic_bench, flow rows |  | not built | not built | not built |  | model, agreement, rtl, flow |  |
| logic_reset | 0 | 0 |  |  |  | reset (no corner) | logic |
| false_starts, lost_conversions, calibration_stops | 0 each | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |  | modes | extracted core |
| edge_step, edge_monotonic | 1 LSB, monotonic | 1, yes | 1, yes | 1, yes |  | edge | extracted core |
| strobe_hold | at least 1.0 ns | 1.56 ns | 2.14 ns | 1.30 ns | 30% | edge | extracted core |
| sample_margin | at least 30% | 255% | 35% | 368% | 17% | edge | extracted core |
| dead_time | 8 ns | 5.69 ns | 7.59 ns | 4.82 ns | 5% | edge | extracted core |
| carry_count, carry_margin | 0, at least 30% | 0, 245% | 0, 157% | 0, 377% |  | carry | extracted core |
| idle_count, fast_count (3.0 GHz), fast_count_slow (1.3 GHz) | 0 each | 0, 0 | 0, 0 | 0, 0 |  | counter | schematic |
| bias_settling | 20 ns | 31.2 ns | 48.9 ns | 31.6 ns | missed, pending | bias | schematic |
| detector_threshold, 3 V excess | 0.3 to 0.8 V | 0.541 V | 0.382 V | 0.714 V | 11% | rearm | schematic |
| thin_gate_n1 | at least 0 mV | 27.4 mV | 47.4 mV | 19.6 mV |  | rearm | schematic |
| tuning_code63, worst of 4 crossings | 0.95 ns | 0.818 ns | 0.932 ns | 0.719 ns | 1.9% | tuning | extracted core |
| tuning_code0, least of 4 crossings | at least 1.05 ns | 1.114 ns | 1.114 ns | 1.071 ns | 2.0% | tuning | extracted core |
| tuning_step, worst of 4 crossings | 1.8% | 1.51% | 1.31% | 1.71% | 5% | tuning | extracted core |
| tuning_step_mismatch, 5 samples | 1.8% | 1.53% |  |  | 15% | tuning | extracted core |
| tuning_monotonic | every step positive | yes | yes | yes |  | tuning | extracted core |
| ring_floor, worst of 4 crossings | 0.65 ns | 0.492 ns | 0.621 ns | 0.391 ns | 4.4% | tuning | extracted core |
| ring_floor_typical | 0.40 ns | 0.391 ns |  |  | 2.2% | tuning | extracted core |
| core_skew | 0.15 LSB | 0.025 LSB | 0.022 LSB | 0.024 LSB | 83% | core (kengro_core) | extracted core |
| DRC, LVS of the drawn core | 0 errors, match | 0, match |  |  |  | kengro_core | layout |

The channel bench runs the whole calibration search in the same run, with laser stops every 256 ns running through it, then converts eleven photons. Its calibration at each corner:

| Figure | tt | slow | fast |
|---|---|---|---|
| DAC code found | 15 | 43 | 5 |
| reading at that code, 80 ns | 646 | 643 | 645 |
| L, reading lost to the latencies | 0.16 | 0.02 | -0.48 |
| least-squares code error (LSB) | 0.62 | 0.12 | 0.20 |
| bubbles | 0 | 0 | 0 |
| power over the frame (uW), a row at tt only | 455 | 348 | 618 |

The intervals of the channel bench and their codes:

| Photon to stop | tt | slow | fast |
|---|---|---|---|
| 1.8436 ns | 7 | 4 | 8 |
| 2.0936 ns | 10 | 6 | 10 |
| 2.4685 ns | 12 | 9 | 13 |
| 3.3435 ns | 20 | 16 | 20 |
| 3.7185 ns | 23 | 19 | 23 |
| 4.8311 ns | 32 | 28 | 32 |
| 6.4561 ns | 45 | 41 | 45 |
| 6.9685 ns | 49 | 45 | 49 |
| 35.3435 ns | 278 | 273 | 278 |
| 130.0310 ns | 1043 | 1033 | 1041 |
| 240.0311 ns | 1932 | 1916 | 1928 |

The intervals are read from the waveforms (trigger at 0.5 V, stop pin at vdd/2). The code error is taken against the line through the codes of the shortest and longest interval, and the LSB from the pair 3.3 and 35.3 ns, 256 codes apart. At every corner the shortest interval converts after less than one ring period, and no code carries a bubble.

The tuning rows at the 12 crossings are in the ring page, Tuning range. The codes 0 and 63 clear their bounds by about 2% only, which is the most that the window of 1.05 to 0.95 ns leaves when the ring's floor moves from 0.26 to 0.62 ns over the crossings. The drawn core and its checks are in the layout page, and the block pages hold each block's own figures.

Not yet built: the model (rows inl and model_agreement), the logic's testbench (logic_bench), the flow (flow_violations, flow_setup_slack, flow_hold_slack), the second circuit fault and the datasheet (see `signoff/pending`).

## Commands

    make channel    # the channel bench at typical, with its table of intervals and codes
    make layout     # the drawn core and the schematic that it is matched against
    make crossings  # each block's shortest bench at the crossings outside CI (crossings page)
    make test       # the unit tests, then signoff run on every configuration in signoff/

`.ci/run` installs what they use and runs `make test` in a clean clone.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`. |
| ngspice 45 with d_cosim | all circuit simulation; the logic runs inside it under Icarus |
| Icarus Verilog 13 | compiles the logic for d_cosim |
| KLayout 0.30 | runs the layout script with the kit's PCells, and the kit's DRC deck |
| Magic and netgen | extraction and LVS of the drawn core, through signoff |
| Python 3 with numpy and pytest | the benches' post scripts (`measure/`) and their tests |
| IHP SG13G2 under `$PDK_ROOT` | devices, wire-load capacitors, MIM capacitors, PCells |

OpenROAD is named by the specification for the logic's flow, which is not built yet.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block: `kengro_frontend`, `kengro_bias`, `kengro_ring`, `kengro_latch`, `kengro_core`, `kengro_counter`, `kengro_seq`, and the top level `kengro` |
| `layout/` | the script that draws the core, and the one that renders its picture |
| `rtl/` | the logic, `kengro_ctrl` and `kengro_decode` |
| `benches/` | ngspice decks, the bench SPAD model and the logic's d_cosim wrapper |
| `measure/` | post scripts of the channel, dnl, edge and tuning benches |
| `tests/` | unit tests of `measure/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations (`kengro` of kind models, `kengro_core` of kind analog), the locked limits, the pending list, and the crossings configuration outside CI |
| `doc/` | block pages, the layout and crossings pages, the design review table and the notes on design failures |

## Transistors

MIM and wire-load capacitors are not counted. The channel holds 407 transistors, over the 350 planned for the channel bench's run time, since the ring gained its stop keepers and charge return, the sequencer its run buffer and every latch cell its own tap inverter. The drawn core adds twelve dummies.

| Block | Transistors |
|---|---|
| kengro_frontend | 21 |
| kengro_bias | 38 |
| kengro_ring | 92 |
| kengro_latch, 8 cells | 96 |
| kengro_core, sample buffer | 4 |
| kengro_counter | 86 |
| kengro_seq | 70 |

## Power

Block shares at typical against the budget of the architecture, each from the bench named. The power row itself (both supplies over a 256 ns frame with a 240 ns interval) is 455 uW from the channel bench.

| Block | Budget | Measured | Bench |
|---|---|---|---|
| ring | 150 uW | 281 uW at 0.90 ns (code 32) | noise |
| latch cells (phase buffers) | 50 uW | 144 uW | noise |
| counter | 60 uW | 25 uW counting in bursts at 1 GHz | counter |
| bias | 60 uW | 80 uW | bias |

The ring, the latch cells and the bias are over their budgets and stand in the pending list. The latch cells grew from 62 uW with the drawn cell's wiring on tapb and n1, the tap inverter in every cell and the wider Schmitt stack that the slow corner needs. At the calibrated 1 ns the ring draws less than at code 32, and the channel as a whole stays below its 500 uW row.

## Runs

Wall times on this 8-core machine, from the closing `.ci/run` on a clean clone, in which the runs share the cores. Since that run only this README, the pages in `doc/` and the rows of `signoff/pending` without a colon have changed.

| Bench | Runs | Time a run |
|---|---|---|
| channel | tt, slow, fast | 37 to 49 min |
| carry | tt, slow, fast | 5.7 to 7.2 min |
| edge | tt, slow, fast | 6.6 min |
| modes | tt, slow, fast | 2.9 to 4.0 min |
| dnl | 5 mismatch samples at each corner | 3.3 to 3.9 min |
| tuning | 4 crossings of each corner, typical, 5 samples at typical | 2.7 to 3.2 min |
| counter | tt, slow, fast, and slow at 1.3 GHz | 2.1 to 2.5 min |
| bias | tt, slow, fast | 0.8 to 1.0 min |
| noise | tt, slow, fast | 0.7 min |
| rearm | tt, slow, fast, and again under the planted fault | under 0.5 min |
| reset | once | under 1 s |
| kengro_core | DRC, LVS, extraction, the core bench at three corners, the planted fault | 2.1 min in all |

The whole of `.ci/run` took 52 min (the kengro configuration 49 min), ending SIGNOFF OPEN on kengro with every failure on the pending list and SIGNOFF PASS on kengro_core, with the three planted faults caught. That is over the 35 to 40 minutes of the plan and the specification's aim of 30. The channel bench on the extracted core sets it: its slowest run takes 49 minutes, against 44 on the schematics, and its time-out is 90 minutes. The crossings (`make crossings`, about 40 minutes on one core) are outside CI.
