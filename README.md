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

Figures at the typical corner (tt, 1.2 V core, 3.3 V front end, 27 C), from the schematic with estimated wire loads. None comes from the model or an extracted layout yet, and the slow and fast corners are open (see `signoff/pending`). Each run is `signoff sim signoff/kengro.toml BENCH --corner tt`.

RESULTS_TABLE

The channel bench calibrates (one 4-period reading at the pinned code 32), then converts these photon-to-stop intervals. The front end takes about 2.7 ns from photon to start, so a code of 0 lies near 2.7 ns.

CODES_TABLE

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

Magic, netgen, KLayout, Verilator and OpenROAD are named by the specification for the layout, the logic's lint and the flow, which are not built yet.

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

TRANSISTOR_TABLE

## Runs

RUNS_TABLE
