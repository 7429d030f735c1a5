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

The controller pins (LONG, SDO, SDO_VALID) belong to loris_ctrl, below. loris_top's subcircuit
carries the analog pins only, and a whole-loop deck adds the controller through its d_cosim view.

## Test controller

The test controller (rtl/loris_ctrl.sv) lets a production tester read the count of the test mode
without capturing the bitstream. We number the rising CLK edges after RST_N rises with TEST high as
1, 2, 3 and so on. The controller waits 32 clocks for the loop to settle, counts the ones of BS at
edges 33 to 160 (LONG low) or 33 to 1056 (LONG high), and then shifts the 11-bit count out on SDO,
MSB first. BS is registered on the falling CLK edge, so the controller samples it on the rising
edge, and it counts the same bits as loop_test, which reads BS a quarter period after edges 33 to
160. The outputs change just after a rising edge, so the tester reads each bit at the next rising
edge, exactly as a flip-flop on SDO would.

| Rising CLK edge, LONG low (high) | SDO_VALID | SDO |
|---|---|---|
| 1 to 32 | low | low |
| 33 to 160 (33 to 1056) | low | low, BS counted at each edge |
| 161 to 171 (1057 to 1067) | high when read | count bits 10 down to 0 |
| 172 on (1068 on) | low | low |

For example, a count of 97 (00001100001) is read as a one at edges 165, 166 and 171.

| Event | Behaviour |
|---|---|
| LONG | sampled once, at edge 32; a change later in the sequence is ignored until the next one |
| TEST low at a rising edge | the controller returns to the start at that edge with both outputs low; the first rising edge that finds TEST high again is edge 1 of a new sequence |
| RST_N low | asynchronous reset, both outputs low at once; the first rising edge after RST_N rises with TEST high is edge 1 |
| End of the shift | idle with both outputs low until RST_N or TEST starts a new sequence |

Both outputs are low whenever no bit is being shifted out, including during reset and while TEST
is low, and neither is ever unknown in Icarus once RST_N has been low.

The testbench (tests/ctrl, `make ctrl-bench`) checks both outputs at every rising edge against its
own scoreboard of the operation above, and compares every received count with its own count of
the BS it drove. BS comes from seeded random patterns of many densities, all ones and all zeros in
both windows, and the real-number modulator model at several inputs. RST_N is pulsed in the
settle, the count and the shift, LONG changes before, during and after a count, TEST goes low at
each stage, and 24 seeded random sequences are each cut at a random edge by one of the three. The
bench prints failures, unknown_outputs (any X or Z on either output at a clock edge after RST_N
first fell) and the number of checks. The planted fault tests/faults/ctrl_window_off_by_one.patch
lets the short window end one clock late.

The stock OpenROAD flow takes loris_ctrl to a routed 115 µm by 115 µm die (flow/loris_ctrl,
`make ctrl-flow`), timed at the slow and fast Liberty corners with a 5% derate. BS is constrained
against the falling CLK edge and the tester pins at a fifth of the period.

For a whole-loop deck, `make cosim` compiles the controller with a wrapper (rtl/loris_ctrl_cosim.sv)
that packs its pins into one input and one output vector, because the d_cosim shim reorders ports.
A signoff deck defines the model, with the compiled file under $ROOT because each run has its own
folder, and includes the bridges and the readout:

```
.model loris_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/loris_ctrl_cosim.vvp"]
.include benches/ctrl_cosim.inc
.include benches/ctrl_readout.inc
```

benches/ctrl_cosim.inc bridges the nodes clk, rst_n, test, long and bs at half the supply and
drives sdo and sdo_valid, each with 10 fF. benches/ctrl_readout.inc must follow the .control block
that runs the transient. It reads SDO at every rising edge where SDO_VALID is high and prints
serial_count, or an error and no figure for a missing, short or second shift. `make
ctrl-cosim-test` runs tests/cases/ctrl_cosim.sp, a deck of ideal sources whose BS holds 97 ones at
edges 33 to 160 and ones outside them, so a window one clock early or late reads 98.

## Results

The sign-off run of this landing is run G: `.ci/run` in a clean clone of commit 52a13f2 with an
empty HOME, started 2026-12-26 15:40 UTC. It ended after about 124 minutes with SIGNOFF PASS for
signoff/loris_int1.toml and SIGNOFF FAIL for signoff/loris.toml, whose one failing item outside
signoff/pending was sndr_mismatch: the model bench failed at four of its six mismatch samples,
in OTA2's gain staircase, which had never run with mismatch (design notes). That row is now
pending. In run G loop_test carried the controller beside the loop through d_cosim, which made
every loop run at least a fifth slower. The head runs loop_test without it (make loop-ctrl runs it
outside CI) and the model bench three decks at a time. No CI ran on the head itself.

A row is met only where the worst figure lies within the limit at every corner it is run at. The
datasheet (doc/datasheet.md) carries signoff's whole row table of run G.

| Row | Limit | Worst figure | Corner | Source | Status |
|---|---|---|---|---|---|
| sndr | ≥ 74 dB | 74.53 dB (75.91 tt, 77.52 ss_cold) | ff_hot | model | met |
| dr | ≥ 80 dB | 77.52 dB (78.93 tt, 80.57 ss_cold) | ff_hot | model | unmet, pending |
| sndr_mismatch | ≥ 74 dB, 6 samples | 75.83 dB at samples 1 and 2; samples 3 to 6 failed | tt | model | pending |
| dr_mismatch | ≥ 80 dB, 6 samples | 78.92 dB at samples 1 and 2 | tt | model | unmet, pending |
| sndr_stretch, dr_stretch | 80, 86 dB | 74.53, 77.52 dB | ff_hot | model | missed (stretch) |
| ota1_gain | ≥ 60 dB | 76.8 dB | ff_hot | extracted | met |
| ota1_gain_mismatch | ≥ 60 dB, 16 samples | 78.5 dB | tt | extracted | met |
| int1_settle | ≤ 250 ns | 185.2 ns | ss_cold | extracted | met |
| ota1_stability, ota2_stability | ≥ 55° | 60.7°, 70.9° | ff_hot, ss_cold | extracted, schematic | met |
| bias_startup | ≤ 10 µs | 0.52 µs | ss_cold | schematic | met |
| test_count | 93 to 99 | 97 at every corner | | extracted | met in run G (tool row) |
| test_count_mismatch | 93 to 99, 4 samples | 95, 95, 96; sample 3 stopped at 13.7 µs | tt | extracted | tool row |
| model_agreement | ≤ 2 | 1 at every corner (model 96, transistors 97) | | model and extracted | met in run G (tool row) |
| normal_count, power | 37 to 43, ≤ 270 µW | stopped at 15.2 µs | tt | extracted | tool rows |
| ctrl_bench, ctrl_reset | 0, 0 | 0 failures in 30,004 checks, 0 unknown outputs | | RTL | met |
| ctrl_setup, ctrl_hold, ctrl_route | ≥ 0, ≥ 0 ns, 0 | 476.48 ns, 0.20 ns, 0 | slow and fast | stock flow | met |

Every other project row of run G is met except ota1_replica_load (8.35 mV at ff_hot),
ota1_stage2_level_mismatch (28.4 mV) and ota1_noise_dr (77.5 dB at ff_hot), each pending after
three attempts, and int_startup's two rows, where the ss_cold run stopped at 0.39 µs (tool rows).
Three of the four planted faults of signoff/loris.toml were caught: the bit register edge
(decisions_wrong), the controller's window (ctrl_bench) and integrator 2's DAC capacitors at half
their area (its sndr fell to 52.5 dB at tt in a development run, and run G caught it). The NAND latch fault changes no
figure (pending). The drawn integrator passes DRC, LVS and extraction with both layout faults
caught. Overload recovery runs outside CI (make overload, last run 2026-12-26 08:57 UTC): 42, 42
and 43 after -0.5 V at tt, ss_cold and ff_hot, and 40 at ff_hot after +0.5 V, where the tt and
ss_cold runs stopped.

Every row that is not met, and every part not built yet, stands in `signoff/pending` with its
reason. `make test` prints that list.

## Model

The SNDR and dynamic range rows come from a real-number SystemVerilog model of the loop
(model/loris_modulator.sv), run in Icarus Verilog, because a 2^17-clock record is far beyond a
transistor transient. The model is updated once a clock. At the rising CLK edge the comparator
decides v = ±1 on y2 plus its offset, the bit is registered on the falling edge as BS, and in
phase 2 both integrators take their charge with the bit on the DAC. With u the input sampled at the
end of phase 1, A the OTA gain read from the gain table at the ideal end value, p the summing-node
parasitic over Ci and n the input-referred noise of the clock, the targets are

```
y1' = [y1 (1 + (1 + p1)/A1) + a1 (u + vos1 + n1 - v vref)] / (1 + (1 + p1 + a1)/A1)
y2' = [y2 (1 + (1 + p2)/A2) + c2 (y1 + vos2 + n2) - b2 v vref] / (1 + (1 + p2 + c2 + b2)/A2)
```

which is charge conservation on the summing node with the OTA input at -y/A. Each output then moves
toward its target with one pole (tau = 1/(2π UGF)) over t_settle_s and is slew limited, as in
Malcovati et al., "Behavioral modeling of switched-capacitor sigma-delta modulators" (IEEE Trans.
Circuits and Systems I, 2003). RST_N low clears both integrators and BS.

The noise of each integrator is referred to its input and drawn once a clock:

| Term | Per clock |
|---|---|
| kT/C (ktc_v2) and the sampled wide-band OTA noise (sampled_v2) | a Gaussian of the given variance |
| OTA white noise of one-sided density S | a Gaussian of variance S fclk/2 |
| OTA 1/f noise, S(f) = K/f | the sum of 12 first-order sources, two a decade from 1 Hz to 316 kHz, each of variance K ln √10 |

The 1/f bank follows K/f within 0.1 dB from 20 Hz to 2 kHz (computed from the sources' spectra),
and starts from its stationary spread, so no warm-up is needed. Every source has its own MRG32k3a
uniform stream, seeded by splitmix64 from +seed=N (default 1) and the stream number, and Gaussians
come from Box-Muller pairs of the same stream. A source of zero variance draws nothing.

### Parameter file

The model reads the file named by +params=FILE at time 0. Each line holds a name and its values in SI
units, and # starts a comment. Every name is given exactly once except the gain rows, of which there
must be at least 3 with strictly increasing output levels. A missing, repeated, unknown or
unparsable name, a negative variance or a non-positive rate stops the model with $fatal.

| Name | Meaning |
|---|---|
| corner, sample | corner name and mismatch sample (0 for none), printed by the record top |
| fclk_hz | clock frequency |
| vref_v | VREFP - VREFN, the DAC level and full scale |
| a1, c2, b2 | Cs1/Ci1, Cs2/Ci2, Cd2/Ci2 |
| cp1_ratio, cp2_ratio | summing-node parasitic over Ci1 and Ci2 |
| test_pos_v, test_neg_v | differential test input at SEL = 01 and 10 |
| ota1_gain V DB | one gain row: differential output level and DC gain, linear in dB between rows, held beyond the ends |
| ota1_offset_v | input-referred offset of integrator 1, with the switch charge injection |
| ota1_ugf_hz, ota1_pm_deg | unity-gain frequency of the phase-2 loop, and its phase margin (read but not used, since the model has one pole) |
| ota1_slew_v_per_s | differential output slew rate |
| ota1_noise_white_v2_hz, ota1_noise_flicker_v2 | white density (V²/Hz) and 1/f coefficient K (V²) |
| ota1_sampled_v2, ktc1_v2 | per-clock variances of the sampled OTA noise and of kT/C |
| ota2_... , ktc2_v2 | the same for integrator 2, referred to its Cs2 input |
| comp_offset_v | comparator input-referred offset |
| t_settle_s | settling time that each phase leaves after the non-overlap gaps |

tests/cases/model/ideal.params is the ideal loop (200 dB gain, 1 THz UGF, no noise and no
offsets). tests/cases/model/realistic.params holds figures near the noise budget of the
architecture, so that every term of the model is in use. It is an estimate and not a corner.

### Records and spectrum

model/loris_record.sv is the Icarus top. It holds RST_N low for 8 clocks, releases it in the middle
of phase 2 and numbers the rising CLK edges after that from 1. BS is sampled on those edges.

| Plusarg | Meaning |
|---|---|
| +params=FILE, +seed=N | as for the model |
| +input=sine, +level_dbfs=X, +freq_hz=F | sine of amplitude vref·10^(X/20), so 0 dBFS is a full-scale sine |
| +input=dc, +dc_v=X | a differential DC input (0 if not given) |
| +input=test_pos, +input=test_neg | the test input test_pos_v or test_neg_v |
| +samples=N, +bits=FILE, +settle=M | write BS of edges M+1 to M+N, one bit a line (M is 1024 if not given) |
| +count_from=F, +count_clocks=C | print "count = N", the ones of BS on edges F to F+C-1, and y1 at edge F+C-1 |
| +states=FILE | with +samples, write y1 and y2 of the recorded clocks, for the datasheet's histograms |

model/spectrum.py measures a record of 2^17 bits (the last 2^17 of the file), mapped to ±1, through
a periodic Hann window. The power spectrum is scaled so that a tone's main lobe and the noise bins
both sum to power, and a full-scale sine has a power of 0.5. With fs = 1.024 MHz each bin is
7.8125 Hz wide.

- The band is bins 2 to 256 (up to 2 kHz). Bin 0 is DC and bin 1 holds DC's Hann leakage, so an
  offset never counts as noise.
- For SNDR the signal is the largest band bin and two bins either side of it (the Hann main lobe).
  Every other band bin is noise and distortion.
- DR is 0.5 over the sum of all band bins of the idle record.

```
model/spectrum.py sndr BITS --fs 1.024e6 --band 2000    # sndr_db, signal_dbfs, signal_hz
model/spectrum.py dr IDLE_BITS --fs 1.024e6 --band 2000 # dr_db, noise_dbfs
```

A missing or empty file, a line that is not 0 or 1, or fewer than 2^17 bits is an error (exit 1).

### Runners

The runners compile the model into their own folder and fail on any error of Icarus, the model or
spectrum.py. The model bench calls the first two after writing the corner's parameter file.

| Command | Prints |
|---|---|
| `model/run_records.tcl PARAMS DIR [SEED]` | sndr_db of the -3 dBFS 500 Hz sine (bin 64) and dr_db of the idle record, 2^17 clocks each after 1024 |
| `model/run_count.tcl PARAMS DIR [SEED]` | model_count, the ones at +half scale over edges 33 to 160, and model_y1_end_v |
| `model/run_sweep.tcl PARAMS DIR [SEED]` | SNDR against level, -80 to 0 dBFS (make model-sweep) |

A record takes about 8 s with the ideal set and 35 to 40 s with every noise source in use, so the
sweep takes 7 to 12 minutes, depending on the load of the machine. On the realistic set it gave:

| Level (dBFS) | -80 | -70 | -60 | -50 | -40 | -30 | -20 | -10 | -3 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SNDR (dB) | 2.2 | 12.2 | 22.2 | 32.1 | 42.1 | 52.1 | 62.1 | 72.2 | 79.0 | 79.1 | 53.0 |

At 0 dBFS the loop overloads. These are figures of the estimated set, not of a corner.

### Characterisation

The model bench (signoff/loris.toml, bench model) runs model/characterise.tcl at each corner and
mismatch sample. It writes its decks from the project's benches and its own decks in model/char,
each with the corner's model header and the bench's netlist, in which integrator 1 is the
extracted one, and writes model.params. It then runs the records and prints sndr_db and dr_db
with every parameter as a figure. loop_test's post step (benches/loop_model_count.tcl) runs the
same characterisation on the loop run's own netlist and model lines, then the model's +half test,
and prints model_count and count_delta, the size of the difference from the transistor count. A
mismatch sample's loop run has no model count, because model_agreement is judged at the corners.

| Parameters | From |
|---|---|
| a1, c2, b2 | the cap_cmim sizes in the netlist, with the kit's 1.5 fF/µm² (0.9 and 1.1 times at bcs and wcs) and 0.04 fF/µm of edge |
| cp1_ratio, cp2_ratio | the OTA input capacitance from an AC run in the noise deck, and the summing-node wiring of the netlist and the parent cell |
| ota1_gain, ota2_gain | every fifth ten-clock window of ota1_gain's and ota2_gain's staircase, at the window's middle output level |
| ota1_offset_v, ota2_offset_v | the output drift over the zero-input clocks before the staircase, over the first ramp's slope |
| ugf, phase margin | ota1_loop and ota2_loop |
| slew | the largest 5 ns slope in the direction of the step, in int1_settle and in model/char/ota2_slew.sp |
| white density and 1/f coefficient | a .noise sweep from 10 Hz to 1 MHz in ota1_noise and model/char/ota2_noise.sp, fitted to Sw + K/f up to 100 kHz |
| sampled noise, kT/C | the noise decks' sampled summing-node noise, and 4kT/Cs1 (4kT(Cs2 + Cd2)/Cs2² for integrator 2) |
| comp_offset_v | a bisection of the comparator's trip point over ±40 mV in 12 short runs, 0.078 mV resolution |
| test_pos_v, test_neg_v | the ladder taps of loris_testref with TEST high, from a 3 µs transient |
| t_settle_s | the phases of loris_clkgen with its line loads (model/char/phases.sp) |

The noise of the clocked circuit is an estimate from .noise, because ngspice's devices are silent
in a transient. In a mismatch sample each deck draws its own values, in the order of its
instances. The OTA under test comes first in its gain, loop and noise decks, so those share its
draws. int1_settle, the comparator and the ladder draw their own. The fit of white and 1/f noise
integrates to 0.94 of ota1_noise's in-band total and 0.99 of OTA2's (development runs).

## Set-up

The project needs `signoff` (the sign-off command on this machine), ngspice 45 and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Until every
part is built the run ends in SIGNOFF OPEN, which lists the open items.

The drawn network needs Magic, and our own rule script needs KLayout's Python module
(`$PYTHON_EXE`).
The controller needs Icarus Verilog (with ngspice's ivlng library for the d_cosim view) and the
stock OpenROAD flow under `$FLOW_HOME`.

```
make loop        # whole-loop transient at tt, test mode at +half scale: count, density and power
make loop-ctrl   # loop_test with the controller beside the loop (d_cosim) at every corner, outside CI
make datasheet-plots PARAMS=FILE LABEL=TEXT  # the datasheet's model curves from one model.params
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
make ctrl-bench  # the controller's testbench in Icarus, into build/ctrl
make ctrl-flow   # the controller through the stock flow, into build/ctrl_flow (about 2 minutes)
make cosim       # the controller as d_cosim loads it, into build/cosim
make ctrl-cosim-test  # the d_cosim view and its readout on ideal sources
make spectrum-test  # spectrum.py on synthetic bitstreams of known SNDR and DR, and on bad input
make model-test     # the model on its ideal and realistic sets, its 1/f generator, bad parameter files
make model-sweep PARAMS=FILE  # SNDR against input level, -80 to 0 dBFS, from one parameter file, outside CI
```

The model and its tests need Icarus Verilog (iverilog and vvp), tclsh, and NumPy in `$PYTHON_EXE`
or python3.

`make loop` exits 0 when the transient runs through, whatever the model rows say. `make loop-stop`
is not part of CI: ngspice-45 stops on it by design of the case (design notes).

## Run times

Run G took about 124 minutes on eight cores: 3 minutes of checks before signoff, 98 minutes of
rows and 22 minutes of planted faults. The model bench characterised each corner in 10 to 13
minutes on one thread, and loop_test, with the controller beside the loop, took 57 to 73 minutes a
run, and its post step about 5 more. The head takes the controller out of loop_test and runs the
model bench's decks three at a time, which shortens the fault runs of the model.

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
| rtl/ | the test controller and its d_cosim wrapper |
| flow/ | the controller's stock-flow configuration, constraints and script |
| tests/ctrl/ | the controller's testbench and its script |
| model/ | the real-number model, its record top, the runners and spectrum.py |
| tests/cases/ | decks, generators, parameter sets and bitstreams the project wrote for its checks |
| tests/spectrum/, tests/model/ | the tests of spectrum.py and of the model |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review, design notes and the layout picture |
