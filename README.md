# kengro

kengro is an 11-bit photon-timing channel for a wearable fluorescence-lifetime sensor on IHP SG13G2. The avalanche of a stacked SPAD starts a gated, current-starved ring oscillator, and the laser-synchronous stop freezes it. The eight ring phases, 125 ps apart, give the three fine bits, and an 8-bit count of the 1 ns ring periods gives the coarse bits, so 2048 codes cover 256 ns. At start-up the logic counts the ring against the 50 MHz reference and searches the 6-bit DAC code that sets the ring's starving current. This release is the whole channel at transistor level with the search in the logic, judged at the typical, slow and fast corners, with the ring and latch cells drawn as one core. A real-number model of the macro, characterised at each corner on the same netlist, gives the linearity over all 2048 codes and is held against the transistors on the calibrated LSB. The logic has a self-checking testbench around the model and goes through the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.rst`.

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
| conversion_typical, conversion | 1.5 LSB | 0.93 LSB | 0.14 LSB | 0.31 LSB | 38% | channel | extracted core |
| lsb | 121.25 to 128.75 ps | 124.5 ps | 124.5 ps | 124.0 ps | 74% | channel | extracted core |
| calibration_time | 1000 ns | 795 ns | 795 ns | 795 ns | 20% | channel | extracted core |
| power (typical only) | 500 uW | 451 uW |  |  | 10% | channel | extracted core |
| fine_dnl, 5 mismatch samples (below the table) | 0.4 LSB | 0.046 LSB | 0.040 LSB | 0.073 LSB | 82% | dnl | extracted core |
| rearm, 3 V excess | 50 ns | 26.6 ns | 28.8 ns | 25.3 ns | 42% | rearm | schematic |
| precision (stretch), .noise estimate | 0.5 LSB | 0.158 LSB | 0.167 LSB | 0.190 LSB | 62% | noise | schematic |
| inl, code density over 2048 codes | 1 LSB | 0.21 LSB | 0.19 LSB | 0.74 LSB | 26% | model | model, parameters from the extracted core |
| model_agreement, calibrated LSB | 2% | 0.043% | 0.50% | 0.044% | 75% | agreement | extracted core and model |
| agreement_readings, six trial readings | 1 code | 1 | 10 | 1 | missed, pending | agreement | extracted core and model |
| logic_bench | 0 failures | 0 |  |  |  | rtl (no corner) | logic and model |
| logic_reset | 0 | 0 |  |  |  | reset (no corner) | logic |
| flow_violations | 0 | 0 |  |  |  | flow (times slow and fast) | logic, routed |
| flow_setup_slack, slow and fast, 5% derate | at least 0 ns | 0.423 ns |  |  |  | flow | logic, routed |
| flow_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.097 ns |  |  |  | flow | logic, routed |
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

The fine_dnl figures are the spacing of the ring's phase transitions at the latch inputs, with the latch cells as their load. They leave out the freeze's own offsets, which move each latched code boundary by a different amount, so the DNL of the latched code can be several times larger.

The channel bench runs the whole calibration search in the same run, with laser stops every 256 ns running through it, then converts eleven photons. Its calibration at each corner:

| Figure | tt | slow | fast |
|---|---|---|---|
| DAC code found | 14 | 43 | 5 |
| reading at that code, 80 ns | 640 | 643 | 645 |
| L, reading lost to the latencies | 0.15 | 0.02 | -0.47 |
| least-squares code error (LSB) | 0.81 | 0.12 | 0.20 |
| bubbles | 0 | 0 | 0 |
| power over the frame (uW), a row at tt only | 451 | 348 | 618 |

The intervals of the channel bench and their codes:

| Photon to stop | tt | slow | fast |
|---|---|---|---|
| 1.8436 ns | 7 | 4 | 8 |
| 2.0935 ns | 9 | 6 | 10 |
| 2.4685 ns | 12 | 9 | 13 |
| 3.3436 ns | 19 | 16 | 20 |
| 3.7185 ns | 22 | 19 | 23 |
| 4.8311 ns | 31 | 28 | 32 |
| 6.4560 ns | 44 | 41 | 45 |
| 6.9685 ns | 48 | 45 | 49 |
| 35.3436 ns | 276 | 273 | 278 |
| 130.0310 ns | 1033 | 1033 | 1041 |
| 240.0310 ns | 1913 | 1916 | 1928 |

The intervals are read from the waveforms (trigger at 0.5 V, stop pin at vdd/2). The code error is taken against the line through the codes of the shortest and longest interval, and the LSB from the pair 3.3 and 35.3 ns, 256 codes apart. At every corner the shortest interval converts after less than one ring period, and no code carries a bubble.

The tuning rows at the 12 crossings are in the ring page, Tuning range. The codes 0 and 63 clear their bounds by about 2% only, which is the most that the window of 1.05 to 0.95 ns leaves when the ring's floor moves from 0.26 to 0.62 ns over the crossings. The drawn core and its checks are in the layout page, and the block pages hold each block's own figures.

Two rows stand open and are listed in `signoff/pending`: bias_settling (the bias page and note bias-settling-tail) and agreement_readings, the project's own row that the model reproduce each of the transistors' six trial readings within one code. At slow the bias overshoots each code step and returns over about 45 ns, so the transistors' first trials read up to 10 codes above the model, whose periods come from runs with the code set from the start (note agreement-bias-step). The calibrated LSBs still agree within 0.5%. The flow's and testbench's figures at the slow and fast corners are in the flow and logic pages, and the model's and agreement's in their own pages.

## Commands

    make channel    # the channel bench at typical, with its table of intervals and codes
    make model      # the model bench at typical: characterisation, search and code density
    make agreement  # the agreement bench at typical
    make rtl-test   # lint, then the logic's testbench around the model on four parameter tables
    make flow       # the logic through the stock flow, with violations, slacks, area and power
    make layout     # the drawn core and the schematic that it is matched against
    make datasheet  # the datasheet's tables and plots from the last signoff runs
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
| Python 3 with numpy and pytest | the benches' post scripts and command benches (`measure/`) and their tests |
| Verilator 5 | lints the logic (`make lint`, no warning allowed) and the model (`make model-lint`) |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the logic's stock flow on sg13g2_stdcell (`make flow`) |
| matplotlib | the datasheet's plots (`make datasheet`), outside CI |
| IHP SG13G2 under `$PDK_ROOT` | devices, wire-load capacitors, MIM capacitors, PCells, standard cells |

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block: `kengro_frontend`, `kengro_bias`, `kengro_ring`, `kengro_latch`, `kengro_core`, `kengro_counter`, `kengro_seq`, and the top level `kengro` |
| `layout/` | the script that draws the core, and the one that renders its picture |
| `rtl/` | the logic, `kengro_ctrl` and `kengro_decode` |
| `model/` | the real-number model of the macro, `kengro_model`, and its testbench with the logic |
| `flow/` | the logic's stock OpenROAD flow: settings, constraints and the report script |
| `benches/` | ngspice decks (the model's characterisation and the agreement run among them), the bench SPAD model, the logic's d_cosim wrapper, its reset test, testbench and activity run |
| `measure/` | post scripts of the channel, dnl, edge and tuning benches, the model, agreement and flow benches, and the datasheet's tables and plots |
| `tests/` | unit tests of `measure/`, the logic's parameter tables in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the configurations (`kengro` of kind models, `kengro_core` of kind analog), the locked limits, the pending list, and the crossings configuration outside CI |
| `doc/` | the datasheet, block pages, the model, agreement, flow, layout and crossings pages, the design review table and the notes on design failures |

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

The logic is not part of the power row, which is taken on the macro's transistors. The stock flow gives it 38.4 uW at typical in conversion, from the activity of a gate-level run of its routed netlist over 40 laser frames (flow page, Power), with two clock gates that leave only the synchroniser on every reference edge. With OpenSTA's default activity the estimate is 232 uW, because that activity passes the full clock through the gates. The channel and its logic together draw about 489 uW at typical.

## Runs

Wall times on this 8-core machine, from the closing `.ci/run` on a clean clone (commit 66158cf), in which eight runs share the cores at a time and each agreement run holds a second core for about ten minutes. Since that run only this README and a note in `doc/` have changed.

| Bench | Runs | Time a run |
|---|---|---|
| channel | tt, slow, fast | 46 to 63 min |
| agreement | tt, slow, fast | 33 to 44 min (transistors, with the characterisation beside them) |
| model | tt, slow, fast, and again at tt under the planted replica fault | 11 to 12 min |
| carry | tt, slow, fast | 6.5 to 8.0 min |
| edge | tt, slow, fast | 6.7 to 7.5 min |
| modes | tt, slow, fast | 3.9 to 5.3 min |
| flow | once, timing slow and fast | 4.6 min |
| dnl | 5 mismatch samples at each corner | 3.3 to 3.8 min |
| tuning | 4 crossings of each corner, typical, 5 samples at typical | 2.6 to 3.5 min |
| counter | tt, slow, fast, and slow at 1.3 GHz | 2.2 to 3.0 min |
| bias | tt, slow, fast | 1.0 to 1.4 min |
| noise | tt, slow, fast | 0.6 to 0.7 min |
| rearm | tt, slow, fast, and again under the planted fault | under 0.5 min |
| rtl, reset | once each | under 10 s |
| kengro_core | DRC, LVS, extraction, the core bench at three corners, the planted fault | 1.4 min in all, after kengro |

The whole of `.ci/run` took 76 min: kengro's benches 66 min, its planted faults 9 min and kengro_core 1.4 min, with pytest and the builds under a minute. kengro ended SIGNOFF OPEN, with 37 of 39 rows met, bias_settling and agreement_readings on the pending list, and the three planted faults caught. kengro_core ended SIGNOFF PASS. The datasheet's tables and plots, written again from this run, are the same byte for byte as those committed. The run before it, on commit 3895a3a with the same benches, took 91 min, so the machine's own load moves the time by about a fifth. The CI run on commit b33241a took 108 min here and ran past the 120 minutes that a landing's CI is given (note ci-run-time). Since then the dnl deck leaves out three code periods that no row read, the agreement bench characterises the model while its transistor deck runs, and the replica fault is tried on inl_typical, the inl row at typical alone, where it reads 8.0 LSB. The CI run on b33241a, the last to try it on the inl row, caught it at every corner (5.93 to 8.57 LSB).

That is far over the 35 to 40 minutes of the plan and the specification's aim of 30. The channel and agreement benches on the extracted core set it. Both hold the whole channel with the logic for about 1 us of simulated time, and the agreement bench keeps ngspice's truncation tolerance at 1 so that its ring period matches the model's characterisation within 0.05% (note agreement-truncation). The runs are taken in the order of the specification's rows, so the agreement bench at fast starts only after the dnl samples and the model benches, at 23 min, and ends with the channel at fast. The crossings (`make crossings`, about 40 minutes on one core) are outside CI.
