# loris-monitor

loris-monitor is a second-order, single-bit switched-capacitor delta-sigma modulator in IHP SG13G2.
It digitises the diagnostic voltages of an optical transceiver (laser bias, received power, die
temperature) at ±0.4 V differential full scale in a 2 kHz band, clocked at 1.024 MHz from the
bench (OSR 256), from one 1.2 V rail. References (VREFP 0.55 V, VREFN 0.15 V) and the 0.35 V common
mode come from the bench. A test mode lets a production tester drive the input from a short or
from ±half scale of the reference without an analog source.

Every block is a transistor-level SPICE subcircuit on the kit's devices. Integrator 1 uses a
tailless two-stage OTA whose stage common modes are set by bulk-driven PMOS loads, each in its own
n-well, moved by passive switched-capacitor detectors, with feedforward twins of the input pair
cancelling the first-order common-mode current. Its second stage is a thick-oxide NMOS, which
lifts the first-stage level far enough for the fold sinks and cascodes at 85 C, and its Miller
capacitors return to the fold nodes, so no nulling resistor is needed. Every bias branch of the OTA
is a replica of an input device, so all its currents follow one law over the corners.
Integrator 2's OTA (loris_ota2) is the same circuit at a tenth of OTA1's width.

Integrator 1 is drawn by Magic scripts from the kit's devices and checked as three cells: the
switched-capacitor network (loris_int1_sc: Cs1 and Ci1 as 0.5 pF unit arrays in common centroid
with a dummy ring, and the switches), the OTA (loris_ota1: the input pair and its twins as one
two-dimensional common-centroid quad with dummies, each bulk-driven load group in its own n-well)
and the assembled loris_int1. The benches simulate the extracted leaves, with the wiring that the
assembled cell's extraction adds between them.

![Integrator 1 as drawn](doc/loris_int1.png)

![Integrator 1 OTA as drawn](doc/loris_ota1.png)

The comparator's decision is registered once, on the falling CLK edge, and that one bit drives
both the DAC selects and BS, so the bit fed back is always the bit sent out.

## Block diagram

```
                       loris_int1                 loris_int2
  INP, INN ──┐    ┌──────────────────────┐   ┌──────────────────────┐
             ├──> │ loris_int1_sc  Cs1   │   │ loris_int2_sc  Cs2   │   loris_comparator
  TAPH/M/L ──┘    │   1 pF  Ci1 5 pF     ├─> │  Cd2  Ci2 0.5 pF     ├─> StrongARM + NOR ──> Q, QB
  (loris_testref) │ loris_ota1           │Y1 │ loris_ota2           │Y2   latch          │
                  └──────────▲───────────┘   └──────────▲───────────┘                    │
  VREFP, VREFN ──────────────┴── DAC selects DP, DN ────┴────────────────────────────────┤
                                                                                         │
  CLK, RST_N, TEST, SEL[1:0] ──> loris_clkgen: phases P1, P2, P1D, P2D, selects, reset, bit register
  loris_bias: OTA bias currents and READY
```

## Ports of loris_top

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.14 to 1.26 V |
| CLK | in | 1.024 MHz, 50% duty; phase 1 while high |
| INP, INN | in | analog input, common mode 0.35 V, ±0.4 V differential full scale |
| VREFP, VREFN, VCM | in | 0.55, 0.15 and 0.35 V from the bench |
| RST_N | in | low clears and precharges both integrators; hold low for 8 clocks after the supply and CLK are up |
| TEST | in | high samples the test ladder instead of INP and INN |
| SEL1, SEL0 | in | test input: 00 and 11 short, 01 +half scale, 10 -half scale |
| BS | out | bitstream, registered on the falling CLK edge |

The controller pins (LONG, SDO, SDO_VALID) come with the controller, which is not built yet.

## Results

The sign-off run of this landing (run D: `.ci/run` in a clean clone of commit edbc00f with an empty
HOME, started 2026-12-26 04:29 UTC) had not finished when these figures were written: its
whole-loop benches were still running at reltol 1e-4. The figures below marked run D come from the
benches of run D that had finished, read from their logs; the others come from the development runs
named. Every OTA1 figure is on the drawn and extracted OTA, and int1_settle runs the extracted
network, OTA and the wiring that the assembled integrator's extraction adds. A row is met only where
the worst figure lies within the limit at every corner it is run at.

| Row | Limit | Worst figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| sndr, dr and their mismatch and stretch rows | 74 / 80 dB | none | | model, not built | | pending |
| ota1_gain | ≥ 60 dB | 76.8 dB | ff_hot | extracted | D | met |
| ota1_gain_mismatch | ≥ 60 dB, 16 samples | 77.9 dB | tt | extracted | D | met |
| int1_settle | ≤ 250 ns | 186.2 ns | ss_cold | extracted | D | met |
| ota1_stability | ≥ 55° | 60.3° | ff_hot | extracted | D | met |
| ota2_stability | ≥ 55° | 71.1° | ss_cold | schematic | D | met |
| bias_startup | ≤ 10 µs | 0.52 µs | ss_cold, 1 µs ramp | schematic | C | met |
| test_count, test_count_mismatch | 93 to 99 | none: tt stopped at 64.0 us; the other corners and samples unfinished after 56 minutes | | extracted | D | tool rows |
| model_agreement | ≤ 2 | none | | model, not built | | pending |
| normal_count | 37 to 43 | none: unfinished after 46 minutes | tt | extracted | D | tool row |
| power | ≤ 270 µW | none yet (about 240 µW by the currents added to run C's 228.7) | tt | extracted | D (running) | tool row |
| ctrl_bench, ctrl_reset, ctrl_setup, ctrl_hold, ctrl_route | | none | | controller, not built | | pending |

The project's own rows on OTA1 and OTA2, from run D where it had finished:

| Row | Limit | Worst figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| ota1_stage1_level, ota1_stage2_level | ±20 mV | 2.1, 2.6 mV | ff_hot, ss_cold | extracted | D | met |
| ota1_headroom_pos, _neg | ≥ 60 mV | 60.8, 71.7 mV | ff_hot | extracted | D | met |
| ota1_replica_twin, _cascode | ±5 mV | -1.6, 0.9 mV | ff_hot, ss_cold | extracted | D | met |
| ota1_replica_load | ±5 mV | 8.4 mV | ff_hot | extracted | D | unmet |
| ota1_stage1_level_mismatch | ±20 mV, 3σ of 16 | 11.9 mV | tt | extracted | D | met |
| ota1_stage2_level_mismatch | ±20 mV, 3σ of 16 | 22.2 mV | tt | extracted | D | unmet |
| ota1_headroom_mismatch_pos, _neg | ≥ 60 mV, 3σ of 16 | 70.1, 79.3 mV | tt | extracted | D | met |
| ota1_well_forward | ≤ 0.3 V | 0.15 V | ff_hot | extracted | D | met |
| ota1_stability_p1 | ≥ 55° | 58.7° | ff_hot | extracted | D | met |
| ota1_cm_loop_p1, _p2 | ≤ 0.5 | 0.32, 0.16 | ff_hot | extracted | development, 04:20 UTC | met |
| ota1_noise_dr (estimate) | ≥ 80 dB | 78.7 dB at tt (77.0 at ff_hot on the schematic, run C) | tt | extracted | development, 04:05 UTC | unmet |
| ota2_stage1_level, ota2_stage2_level | ±10 mV | 4.7, -4.0 mV | ff_hot | schematic | development, 03:20 UTC | met |
| ota2_headroom_pos, _neg | ≥ 60 mV | 69 mV | ff_hot | schematic | development, 03:20 UTC | met |
| ota2_replica_twin, _load, _cascode | ±5 mV | 6.1, 7.9, 6.2 mV | ff_hot | schematic | development, 03:20 UTC | unmet |
| ota2_stability_p1 | ≥ 55° | 67.8° | ff_hot | schematic | D | met |
| int1_settle_ss_hot | ≤ 250 ns | 155.9 ns | ss_cold, 85 C | extracted | development, 04:28 UTC | met |
| select_overlap, select_hold, decisions_wrong | 0, ≥ 1, 0 | 0, 1, 0 | tt | schematic | development, 03:00 UTC | met |
| bs_valid | ≤ 10 ns | 0.49 ns | tt | schematic | development, 03:00 UTC | met |
| int_startup_level, int_startup_well, overload_recovery | | none yet | | extracted | D (running) | tool rows |

The drawn integrator (signoff/loris_int1.toml) passes DRC, LVS and extraction for loris_int1_sc,
loris_ota1 and the assembled loris_int1 (areas 32,644, 80,972 and 140,140 um2), and LVS catches
both planted layout faults (swapped plates, summing nodes on the wrong OTA inputs). Our own rule
script finds no LU.b or wide-metal spacing violation on the three cells. The planted fault on the
bit register's clock edge is caught by decisions_wrong; the planted NAND latch no longer changes
any figure (signoff/pending).

Whole-loop transients stop with "timestep too small" in ngspice-45, and at reltol 1e-3 the ones
that finished carried bits that the simulator had flipped between clock edges (design notes). The
loop benches now run at reltol 1e-4. In run D loop_test at tt stopped at 64.0 us, at a comparator clock edge, and the six other loop_test runs and loop_normal had run 45 to 56 minutes without a stop when run D was ended with the session.

Every row that is not met, and every part not built yet, stands in `signoff/pending` with its
reason. `make test` prints that list.

## Set-up

The project needs `signoff` (the sign-off command on this machine), ngspice 45 and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Until every
part is built the run ends in SIGNOFF OPEN, which lists the open items.

The drawn network needs Magic, and our own rule script needs KLayout's Python module
(`$PYTHON_EXE`).

```
make loop        # whole-loop transient at tt, test mode at +half scale: count, density and power
make test        # the checks below, then signoff run on every configuration and the open items
make gain-check  # ota1_gain's and ota2_gain's readings on amplifiers of known gain
make layout      # loris_int1_sc, loris_ota1 and loris_int1 into build/layout by Magic
make layout-rules layout-rules-test  # LU.b and wide-metal spacing on the drawn cells, and on small cases
make layout-wiring layout-wiring-test  # loris_int1's wire capacitors against its extraction, and small cases
make crossings   # each block's shortest bench at the crossings of the ranges, outside CI
make loop-stop   # the whole-loop simulator stop in 10 s; passes only on a simulator that runs it through
```

`make loop` exits 0 when the transient runs through, whatever the model rows say. `make loop-stop`
is not part of CI: ngspice-45 stops on it by design of the case (design notes).

## Run times

Run C (2026-12-26 00:10 UTC, schematic OTA, whole loop at reltol 1e-3) took 2285 s in all. In run D
the 19 extracted ota1_gain runs took about 16 minutes each, eight at a time, which alone is about
50 minutes of the run, and the whole-loop benches at reltol 1e-4 take far longer than the 10
minutes aimed at: a 40 us stretch of loop_normal took 11 minutes alone in a development run, so a
full loop_test takes about 45 minutes. CI no longer fits the 30 minutes aimed at (loop_runtime in
signoff/pending).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; loris_int1, loris_int2 and loris_top are plain parents |
| benches/ | ngspice decks, one per bench of signoff/loris.toml |
| signoff/ | the locked limits, the configuration and the pending list |
| layout/ | the Magic scripts that draw loris_int1_sc, loris_ota1 and loris_int1, our rule and wiring scripts, the PNG writer |
| tests/cases/ | decks and generators the project wrote for its checks |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review, design notes and the layout picture |
