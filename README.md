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

The figures below come from `.ci/run` in a clean clone of this project with an empty HOME, started
on 2026-12-26 at 00:10 UTC (run C, ended SIGNOFF OPEN for loris and SIGNOFF PASS for loris_int1).
Integrator 1's network (loris_int1_sc) runs extracted wherever a bench uses it; every other block,
OTA1 included, runs from its schematic with estimated wire loads. Rows that ask for the extracted
integrator 1 are therefore met on the schematic only until loris_ota1 is drawn. A row is met only
where the worst figure lies within the limit at every corner it is run at.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| sndr, dr and their mismatch and stretch rows | 74 / 80 dB | none | | model, not built | pending |
| ota1_gain | ≥ 60 dB | 77.4 dB | ff_hot | schematic OTA | met on the schematic |
| ota1_gain_mismatch | ≥ 60 dB, 16 samples | 78.5 dB | tt, sample 3 | schematic OTA | met on the schematic |
| int1_settle | ≤ 250 ns | 160.5 ns | ss_cold | extracted network, schematic OTA | met on the schematic |
| ota1_stability | ≥ 55° | 59.7° | ff_hot | schematic | met |
| ota2_stability | ≥ 55° | 58.8° | ss_cold | schematic | met |
| bias_startup | ≤ 10 µs | 0.52 µs | ss_cold, 1 µs ramp | schematic | met |
| test_count | 93 to 99 | none | | extracted network | simulator stop at every corner (tool row) |
| test_count_mismatch | 93 to 99, 4 samples | 91 (sample 4; samples 1 to 3 stop) | tt | extracted network | unmet, simulator stops |
| model_agreement | ≤ 2 | none | | model, not built | pending |
| normal_count | 37 to 43 | 35 | tt | extracted network | unmet |
| power | ≤ 270 µW | 228.7 µW | tt | extracted network | met |
| ctrl_bench, ctrl_reset, ctrl_setup, ctrl_hold, ctrl_route | | none | | controller, not built | pending |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| select_overlap, select_hold, decisions_wrong | 0, ≥ 1, 0 | 0, 1, 0 | all | met |
| bs_valid | ≤ 10 ns | 0.57 ns | ss_cold | met |
| bottom_plate_delay_min, _max | 3 to 5 ns | 3.57, 4.61 ns | tt, ss_cold | met |
| phase_nonoverlap | ≥ 0.2 ns | 0.47 ns | ff_hot | met |
| sel_decode | 0 | 0 | all | met |
| ota1_stage1_level, ota1_stage2_level | ±20 mV | 1.4, -2.3 mV | ff_hot | met |
| ota1_headroom_pos, _neg | ≥ 60 mV | 64.3, 65.6 mV | ff_hot | met |
| ota1_replica_twin, _cascode | ±5 mV | -1.6, 0.9 mV | ff_hot, ss_cold | met |
| ota1_replica_load | ±5 mV | 8.4 mV | ff_hot | unmet |
| ota1_stage1_level_mismatch | ±20 mV, 3σ of 16 | 8.3 mV | tt | met |
| ota1_stage2_level_mismatch | ±20 mV, 3σ of 16 | 23.0 mV | tt | unmet |
| ota1_headroom_mismatch_pos, _neg | ≥ 60 mV, 3σ of 16 | 66.3, 67.1 mV | tt | met |
| ota1_well_forward | ≤ 0.3 V | 0.15 V | ff_hot | met |
| ota1_cm_loop_p1, _p2 | ≤ 0.5 | 0.33, 0.22 | ff_hot | met |
| ota1_cm_loop_p1_mismatch, _p2_mismatch | ≤ 0.5, 3σ of 16 | 0.30, 0.21 | tt | met |
| ota1_cm_kick | decays | decays | all | met |
| ota1_noise_dr (estimate) | ≥ 80 dB | 77.0 dB | ff_hot | unmet |
| ota1_stability_p1 | ≥ 55° | 57.7° | ff_hot | met |
| ota2_stability_p1 | ≥ 55° | 60.6° | ss_cold | met |
| OTA1 crossings (ff -40 C, ss 85 C, both phases) | ≥ 55° | 58.8° | ff_hot, -40 C, phase 1 | met |
| OTA2 crossings (ff -40 C, ss 85 C, both phases) | ≥ 55° | 58.9° | ss_cold, 85 C | met |
| int1_settle_ss_hot | ≤ 250 ns | 139.7 ns | ss_cold, 85 C | met |
| int_startup_level, int_startup_well | ≤ 10 mV, ≤ 0.3 V | none | | simulator stops (tool rows) |
| overload_recovery | 37 to 43 | none | tt | simulator stop (tool row) |

The drawn network (signoff/loris_int1.toml) passes DRC, LVS and extraction, its a1_ratio row
(Cs1 over Ci1 within 0.2% of 0.2 at every corner) and its planted plate swap, which LVS catches.
The planted NAND latch in the comparator is caught by select_hold. Our own rule script finds no
LU.b or wide-metal spacing violation on the drawn cell, and its 27 small cases come out right.

Many whole-loop transients stop with "timestep too small": the solve produces NaN and ngspice-45
never leaves it (design notes, and `make loop-stop` for a 15-second case). In run C loop_test stopped
at every corner and in three of its four samples, loop_overload and the start-ups stopped too, and
loop_normal and sample 4 ran through. Both finished counts are about five low, which is an open
design fault.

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

In run C the bench part of the sign-off run took 2160 s on 8 cores, the planted fault 101 s, and
the whole CI run 2285 s (38 minutes). The longest benches are the whole-loop transients: loop_test
at tt took 19 to 25 minutes in development runs with the machine loaded, against the 10 minutes
aimed at, and ota1_gain takes about 6 minutes a corner or sample at reltol 1e-5.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; loris_int1, loris_int2 and loris_top are plain parents |
| benches/ | ngspice decks, one per bench of signoff/loris.toml |
| signoff/ | the locked limits, the configuration and the pending list |
| layout/ | the Magic script that draws loris_int1_sc, our rule script, the PNG writer |
| tests/cases/ | decks and generators the project wrote for its checks |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review, design notes and the layout picture |
