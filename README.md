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

Integrator 1's switched-capacitor network (loris_int1_sc) is drawn by a Magic script from the
kit's devices: Cs1 and Ci1 as 0.5 pF unit arrays in common centroid with a dummy ring, the
switches and the pins. The OTA is not drawn yet.

![Integrator 1 network as drawn](doc/loris_int1_sc.png)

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
  CLK, RST_N, TEST, SEL[1:0] ──> loris_clkgen: phases P1, P2, P1D, P2D, selects, reset, BS flop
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

The figures below come from `.ci/run` in a clean clone of this project with an empty HOME,
started on 2026-12-25 at 14:14 UTC (run B, ended SIGNOFF OPEN). An earlier `signoff run` on the
same circuits at 13:43 UTC (run A) gave the same figures, except for int_startup, which then also ran the 1 ms start-ups and was ended before they finished. Every figure is from the schematic with
estimated wire loads, since no block is drawn yet. A row is met only where the worst figure lies
within the limit at every corner it is run at.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| sndr | ≥ 74 dB | none | | model, not built | pending |
| dr | ≥ 80 dB | none | | model, not built | pending |
| sndr_mismatch | ≥ 74 dB | none | | model, not built | pending |
| dr_mismatch | ≥ 80 dB | none | | model, not built | pending |
| sndr_stretch | ≥ 80 dB (stretch) | none | | model, not built | pending |
| dr_stretch | ≥ 86 dB (stretch) | none | | model, not built | pending |
| ota1_gain | ≥ 60 dB | 49.8 dB | ff_hot | schematic | unmet |
| ota1_gain_mismatch | ≥ 60 dB, 16 samples | 57.8 dB | tt, sample 9 | schematic | unmet |
| int1_settle | ≤ 250 ns | 216.4 ns | ff_hot | schematic | met on the schematic |
| ota1_stability | ≥ 55° | 59.7° | ff_hot | schematic | met |
| ota2_stability | ≥ 55° | 58.8° | ss_cold | schematic | met |
| bias_startup | ≤ 10 µs | 0 µs | all | schematic | met |
| test_count | 93 to 99 | 98 (tt), 96 (ff_hot), none at ss_cold | ss_cold | schematic | unmet (simulator stop) |
| test_count_mismatch | 93 to 99, 4 samples | none | tt | schematic | unmet (simulator stop) |
| model_agreement | ≤ 2 | none | | model, not built | pending |
| normal_count | 37 to 43 | 40 | tt | schematic | met |
| power | ≤ 270 µW | 221.9 µW | tt | schematic | met |
| ctrl_bench | 0 failures | none | | controller, not built | pending |
| ctrl_reset | 0 unknown outputs | none | | controller, not built | pending |
| ctrl_setup | ≥ 0 ns | none | | controller, not built | pending |
| ctrl_hold | ≥ 0 ns | none | | controller, not built | pending |
| ctrl_route | 0 violations | none | | controller, not built | pending |

The project's own rows, from the same run:

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| select_overlap | 0 | 0 | all | met |
| select_hold | ≥ 1 | 1 | all | met |
| decisions_wrong | 0 | 0 | all | met |
| bs_valid | ≤ 10 ns | 0.57 ns | ss_cold | met |
| bottom_plate_delay_min | ≥ 3 ns | 2.93 ns | ff_hot | unmet |
| bottom_plate_delay_max | ≤ 5 ns | 5.03 ns | ss_cold | unmet |
| ota1_stage1_level | ±20 mV | -22.6 mV | ff_hot | unmet |
| ota1_stage2_level | ±20 mV | 3.4 mV | ss_cold | met |
| ota1_well_forward | ≤ 0.3 V | 0.15 V | ff_hot | met |
| ota1_cm_loop_p1 | ≤ 0.5 | 0.498 | ss_cold | met |
| ota1_cm_loop_p2 | ≤ 0.5 | 0.357 | tt | met |
| ota1_cm_kick | decays | decays | all | met |
| ota1_noise_dr (stretch, estimate) | ≥ 80 dB | 79.6 dB | ff_hot | missed |
| int_startup_level | ≤ 10 mV | none (17.9 mV in the finished cases) | ff_hot | unmet (simulator stop) |
| int_startup_well | ≤ 0.3 V | none (0.28 V in the finished cases) | ss_cold | unmet (simulator stop) |
| overload_recovery | 37 to 43 | none | tt | unmet (simulator stop) |
| int1_settle_ss_hot | ≤ 250 ns | 229.5 ns | ss_cold, 85 C | met |
| ota1_stability_ff_cold | ≥ 55° | 30.4° | ff_hot, -40 C | unmet |
| ota2_stability_ff_cold | ≥ 55° | 69.5° | ff_hot, -40 C | met |
| sel_decode | 0 | 0 | all | met |

The planted fault (a NAND holding latch in the comparator) is caught by select_overlap at every
corner.

Many whole-loop transients stop with "timestep too small": the solve produces NaN and ngspice
never leaves it, because the kit's compiled MOS models restart each retry from the last failed
iterate. The design notes give what was tried. Moving the comparator clock a delay cell after P1
let both typical-corner loops and loop_test at ff_hot run through; the other loop runs still stop.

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
make gain-check  # ota1_gain's readings on an amplifier of known gain (60 dB)
make layout      # loris_int1_sc into build/layout by Magic
make layout-rules layout-rules-test  # LU.b and wide-metal spacing on the drawn cell, and on small cases
make loop-stop   # the whole-loop simulator stop in 15 s; passes only on a simulator that runs it through
```

`make loop` exits 0 when the transient runs through, whatever the model rows say. `make loop-stop`
is not part of CI: ngspice-45 stops on it by design of the case (design notes).

## Run times

Measured in run B, one ngspice thread a run with eight runs at a time on 8 cores. A whole-loop run
alone is somewhat faster (loop_test took 10.7 minutes at tt).

| Bench | Time a corner |
|---|---|
| loop_test | 12.4 to 12.8 min where it runs through |
| loop_normal | 12.5 min |
| loop_overload | stops after 9.9 min |
| int_startup | 2.5 to 4.4 min (two 1 us start-ups, stopping early at tt and ss_cold) |
| int1_settle | 1.5 to 2.8 min |
| sel_decode | 1.7 to 2.2 min |
| ota1_gain | 1.3 to 1.6 min, with 16 mismatch samples at tt |
| comparator, bs_valid | 0.8 to 1.1 min |
| ota2_loop, ota1_loop, ota1_cm_loop | 0.3 to 0.8 min |
| clk_phases, ota1_noise | 15 s |
| bias_start | 2 s |

The whole CI run took 1352 s (22.5 minutes), including the planted-fault run.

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
