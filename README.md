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
assembled cell's extraction adds between them. Magic writes every finger of the OTA as its own
transistor, so the benches take its extraction with each device's fingers merged into one
multi-finger device (`make extracted`), which signoff matches against the schematic in every run.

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

The sign-off run of this landing is run E: `.ci/run` in a clean clone of commit d578e55 with an
empty HOME, started 2026-12-26 10:02 UTC. The commits after it change only the documents and
signoff/pending, and a comparator change that was made, run (run F) and reverted, so the circuits
are those of run E. Run E ended green in 4180 s, with SIGNOFF OPEN for
signoff/loris.toml (every failing item is in signoff/pending) and SIGNOFF PASS for
signoff/loris_int1.toml. Every OTA1 figure is on the drawn and extracted OTA, and int1_settle and
the whole loop run the extracted network and OTA with the wiring of the assembled integrator. A row
is met only where the worst figure lies within the limit at every corner it is run at.

| Row | Limit | Worst figure | Corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| sndr, dr and their mismatch and stretch rows | 74 / 80 dB | none | | model, not built | | pending |
| ota1_gain | ≥ 60 dB | 76.8 dB | ff_hot | extracted | E | met |
| ota1_gain_mismatch | ≥ 60 dB, 16 samples | 78.5 dB | tt | extracted | E | met |
| int1_settle | ≤ 250 ns | 185.2 ns | ss_cold | extracted | E | met |
| ota1_stability | ≥ 55° | 60.7° | ff_hot | extracted | E | met |
| ota2_stability | ≥ 55° | 70.9° | ss_cold | schematic | E | met |
| bias_startup | ≤ 10 µs | 0.52 µs | ss_cold | schematic | E | met |
| test_count | 93 to 99 | 97 at ss_cold and ff_hot; tt stopped at 22.0 µs | | extracted | E | tool row |
| test_count_mismatch | 93 to 99, 4 samples | 95, 95, 96; sample 4 stopped at 138.2 µs | tt | extracted | E | tool row |
| model_agreement | ≤ 2 | none | | model, not built | | pending |
| normal_count | 37 to 43 | none: stopped at 15.2 µs; 42 in loop_overload's count at -0.15 V | tt | extracted | E, overload | tool row |
| power | ≤ 270 µW | none in loop_normal; 240.4 µW in loop_overload at -0.15 V | tt | extracted | E, overload | tool row |
| ctrl_bench, ctrl_reset, ctrl_setup, ctrl_hold, ctrl_route | | none | | controller, not built | | pending |

The project's own rows, all from run E:

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| ota1_stage1_level, ota1_stage2_level | ±20 mV | 2.1, 2.6 mV | ff_hot, ss_cold | extracted | met |
| ota1_headroom_pos, _neg | ≥ 60 mV | 60.7, 71.7 mV | ff_hot | extracted | met |
| ota1_replica_twin, _cascode | ±5 mV | -1.6, 0.9 mV | ff_hot, ss_cold | extracted | met |
| ota1_replica_load | ±5 mV | 8.35 mV | ff_hot | extracted | unmet |
| ota1_stage1_level_mismatch | ±20 mV, 3σ of 16 | 18.4 mV | tt | extracted | met |
| ota1_stage2_level_mismatch | ±20 mV, 3σ of 16 | 28.4 mV | tt | extracted | unmet |
| ota1_headroom_mismatch_pos, _neg | ≥ 60 mV, 3σ of 16 | 67.2, 77.5 mV | tt | extracted | met |
| ota1_well_forward | ≤ 0.3 V | 0.15 V | ff_hot | extracted | met |
| ota1_stability_p1 | ≥ 55° | 59.1° | ff_hot | extracted | met |
| ota1_cm_loop_p1, _p2 | ≤ 0.5 | 0.32, 0.16 | ff_hot | extracted | met |
| ota1_cm_loop_p1_mismatch, _p2_mismatch | ≤ 0.5, 3σ of 16 | 0.31, 0.15 | tt | extracted | met |
| ota1_noise_dr (a .noise estimate) | ≥ 80 dB | 77.5 dB | ff_hot | extracted | unmet |
| ota2_stage1_level, ota2_stage2_level | ±10 mV | 2.5, 4.7 mV | ff_hot, ss_cold | schematic | met |
| ota2_headroom_pos, _neg | ≥ 60 mV | 63.7, 63.6 mV | ff_hot | schematic | met |
| ota2_replica_twin, _load, _cascode | ±5 mV | 2.1, -2.7, 1.6 mV | ss_cold | schematic | met |
| ota2_stability_p1 | ≥ 55° | 67.3° | ff_hot | schematic | met |
| int1_settle_ss_hot | ≤ 250 ns | 156.2 ns | ss_cold, 85 C | extracted | met |
| OTA1 and OTA2 phase margins at ff, -40 C and ss, 85 C | ≥ 55° | 60.4° | ff_hot, -40 C | extracted, schematic | met |
| select_overlap, select_hold, decisions_wrong, sel_decode | 0, ≥ 1, 0, 0 | 0, 1, 0, 0 | every corner | schematic | met |
| bs_valid | ≤ 10 ns | 0.69 ns | ss_cold | schematic | met |
| bottom_plate_delay_min, _max, phase_nonoverlap | ≥ 3, ≤ 5, ≥ 0.2 ns | 3.57, 4.59, 0.53 ns | tt, ss_cold, ff_hot | schematic | met |
| int_startup_level, int_startup_well | ≤ 10 mV, ≤ 0.3 V | 5.9 mV, 0.25 V; ss_cold stopped at 0.39 µs | ff_hot, tt | extracted | tool rows |

Overload recovery runs outside CI (`make overload`, signoff/long/loris_long.toml, started
2026-12-26 08:57 UTC, with OTA2 as it was before its replica repair). After 50 clocks of -0.5 V the
loop counted 42, 42 and 43 at tt, ss_cold and ff_hot (overload_recovery_neg, 37 to 43, met). After
+0.5 V it counted 40 at ff_hot, and the runs at tt and ss_cold stopped at 130.4 and 0.39 µs.

The drawn integrator (signoff/loris_int1.toml) passes DRC, LVS and extraction for loris_int1_sc,
loris_ota1 and the assembled loris_int1 (areas 32,644, 80,972 and 140,140 µm²), and LVS catches
both planted layout faults (swapped plates, summing nodes on the wrong OTA inputs). Our own rule
script finds no LU.b or wide-metal spacing violation on the three cells. The planted fault on the
bit register's clock edge is caught by decisions_wrong; the planted NAND latch no longer changes
any figure (signoff/pending).

Whole-loop transients still stop with "timestep too small" in ngspice-45. In run E five of the
eight loop_test and loop_normal runs and two of the three int_startup runs ran through. Every stop
after the supply ramp fell 7 ns after a falling CLK edge, where the comparator resets (design
notes). A comparator that holds its tail at VSS through the reset was tried in sign-off run F and
taken out again, because ota2_loop then stopped at ff_hot. loop_test, ota2_gain and int_startup
reach their first operating point only through ngspice's transient fallback (a note of run E).
These are transient benches that start from a supply ramp or a reset.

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
make model       # the model bench at tt: block characterisation into model.params, then the model's records
make model-readings-test  # the characterisation's log readings on made-up logs of known answer
make layout      # loris_int1_sc, loris_ota1 and loris_int1 into build/layout by Magic
make layout-rules layout-rules-test  # LU.b and wide-metal spacing on the drawn cells, and on small cases
make layout-wiring layout-wiring-test  # loris_int1's wire capacitors against its extraction, and small cases
make crossings   # each block's shortest bench at the crossings of the ranges, outside CI
make overload    # overload recovery, both polarities at every corner, outside CI (about an hour)
make extracted   # loris_ota1's extraction with its fingers merged, as the benches simulate it
make loop-stop   # the whole-loop simulator stop in 10 s; passes only on a simulator that runs it through
```

`make loop` exits 0 when the transient runs through, whatever the model rows say. `make loop-stop`
is not part of CI: ngspice-45 stops on it by design of the case (design notes).

## Run times

Run E took 4180 s in all, 4021 s of it in the transistor rows, on eight cores. The whole-loop runs
dominate: loop_test took 40 to 54 minutes a run where it ran through (eight runs sharing eight
cores), against the 10 minutes aimed at (loop_runtime in signoff/pending), and int_startup 11 to 12
minutes a corner. ota1_gain takes about 5 minutes a run on the extracted OTA with its fingers merged
(16 minutes finger by finger), ota1_noise 30 s, ota1_cm_loop 45 s, the comparator bench 2 minutes
and clk_phases 9 minutes. Overload recovery, at about an hour a run, is a make target outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; loris_int1, loris_int2 and loris_top are plain parents |
| benches/ | ngspice decks, one per bench of signoff/loris.toml |
| signoff/ | the locked limits, the configurations and the pending list; crossings/ and long/ hold the configurations that run outside CI |
| layout/ | the Magic scripts that draw loris_int1_sc, loris_ota1 and loris_int1, our rule and wiring scripts, the PNG writer |
| tests/cases/ | decks and generators the project wrote for its checks |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review, design notes and the layout picture |
