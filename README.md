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
cancelling the first-order common-mode current.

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

## Results

Figures are from the schematic (no block is drawn yet) in one `signoff run signoff/loris.toml`
on this machine; the run is named beside each figure. Rows of the model and of the controller
have no figure yet because those parts are not built.

RESULTS_TABLE

Every row that is not met, and every part not built yet, stands in `signoff/pending` with its
reason. `make test` prints that list.

## Set-up

The project needs `signoff` (the sign-off command on this machine), ngspice 45 and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Until every
part is built the run ends in SIGNOFF OPEN, which lists the open items.

```
make loop    # whole-loop transient at tt, test mode at +half scale: prints the ones count and density
make test    # signoff run on every configuration in signoff/, then the open items
```

## Run times

BENCH_TIMES

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; loris_int1, loris_int2 and loris_top are plain parents |
| benches/ | ngspice decks, one per bench of signoff/loris.toml |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design review and design notes |
