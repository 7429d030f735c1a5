Design notes
============

Short notes of the design failures met on the way, each with its cause and the fix that went in.
Run times and figures here come from single development runs at tt on this machine, one ngspice
thread each, unless a note names a sign-off bench.

Whole loop stopped with "timestep too small"
--------------------------------------------

The first whole-loop transients stopped after 0.3 to 170 us with "Timestep too small" at a node
next to a bench source (the supply, INP, VREFP, VCM or CLK). That node is only the first one in
the node list that fails the convergence test. After the stop every node and device current in
the circuit was NaN, and more Newton iterations (itl4 of 100) or a looser truncation tolerance
(trtol up to 1e6) stopped at exactly the same time, so one solve had produced NaN and every retry
started from it. The kit's MOS models are compiled Verilog-A, which ngspice evaluates at the last
iterate with no predictor and no limiting, so a poisoned iterate is never left behind.

Changing the supply resistor, the PMOS wells of the Cs1 switches, pin capacitors, gmin, abstol,
vntol, the pivot threshold, the solver (KLU or Sparse), backward Euler, trapezoidal integration or
the maximum step each moved the stop but none removed it. A 100-clock bench of the clock generator
and comparator alone stopped in five of six runs. It ran through in every run when the comparator
was clocked from its own source, and also when its bit did not feed back into the clock generator,
so the stop needs the StrongARM's regeneration to fall in the same time steps as the phase-1
edges that it sets off. The comparator clock now comes a delay cell (about half a nanosecond)
after P1. The bit is needed only in phase 2, so nothing else changes, and the same bench ran
through in seven runs out of seven.

That is not the whole cure. In the sign-off run loop_test at tt and ff_hot and loop_normal ran
through, but loop_test at ss_cold, its four mismatch samples, loop_overload and some int_startup
cases still stopped. Mismatch sample 2 of loop_test stops 0.7 ns into the first CLK edge, while the
clock generator's input inverters switch and everything else is held in reset, which makes a
20-second case for the next attempt. The rows that these runs feed stay pending.

Clock generator too slow for the whole loop
-------------------------------------------

The first clock generator delayed the bottom-plate phases with ten sg13g2 delay cells a phase.
Each cell is four inverters in a row, so every phase edge made some eighty edges that the
transient solved one after another. A 6 us run of the whole loop took 110 s and 6767 time points
with that chain, and 51 s and 3936 points with two RC stages (rppd and cap_cmim between inverters)
in its place. The RC stages delay P1D by 2.9 to 5.0 ns over the three corners (clk_phases).

Whole-loop tolerance
--------------------

The loop benches first ran at reltol 1e-3 against 1e-4 for the block benches, which halved their
run time. At 1e-3 the bits were not to be trusted (see the counts below), so the whole loop now
runs at 1e-4 as well. Over the first 40 us of loop_normal at tt, 25 counted clocks, reltol 1e-3
flipped the comparator latch between clock edges five times with a 10 ns step limit and ten times
with 40 ns, while reltol 1e-4 flipped it in none, with a 10 ns or a 50 ns limit (development runs,
2026-12-26 03:10 to 03:50 UTC). At 1e-4 and 50 ns those 40 us took 11 minutes against about 6 at
1e-3.

Whole-loop count: a control vector named last
---------------------------------------------

The first loop_test run counted no bits at all. The deck passed its window limits to the control
section as vectors named first and last, and ngspice reads ``last`` as a keyword, so the while loop
never ran. The vectors are now count_first and count_last.

Standard cells loaded twice
---------------------------

The first configuration also included the kit's standard-cell netlist, which signoff already adds
for every sg13g2 cell that a schematic uses. ngspice then warned of every cell defined twice. The
extra include is gone.

Comparator offset that followed the last bit
--------------------------------------------

The NOR latch loaded the two StrongARM outputs differently in each of its states, which alone
gave more than 1 mV of offset that alternated with the bit. A small buffer on each output, which
always starts from the same low state, now isolates the latch.

First-stage level and headroom at 85 C
--------------------------------------

The first OTA1 left no room for two saturated NMOS devices under the first-stage output at
ff_hot: the fold cascode and the fixed sinks sat 40 and 23 mV from the edge and ota1_gain read
49.8 dB. Moving M2 to sg13_hv_nmos lifted the level to 0.54 to 0.71 V, but the replicas that set
the fold nodes then ran their cascodes in triode. A replica diode's gate sits a Vgs above ground,
below the fold node plus a vdsat, so no cascode on it can saturate while the sinks run near weak
inversion. FIXD, TWIND and the first-stage level were 30, 56 and 32 mV off at tt.

We turned the bias round. VCN is now a cascode diode stacked on a copy of the feedforward diode,
all built from the same finger width, so the fold nodes sit at the feedforward diodes' own voltage
at every corner and the twin diodes need no cascode. The sinks moved to about 2.7 uA a square,
where Vgs clears vdsat by about 0.1 V at 85 C. The fixed sinks lost their degeneration, because
each millivolt under them came out of the cascode's margin. ota1_gain now reads 77 to 81 dB, with
at least 64 mV of vds - vdsat on every main device at +-0.3 V, and both stage levels within 3 mV
(development runs at the three corners, 2026-12-25 22:40 UTC).

One replica still misses: the load-bias cascode copies the fold node 8.4 mV high at ff_hot. Its
drain sits at the load diode's gate, 0.27 V above the first-stage output there, and the drain
conductance of an L 2 to 2.5 um cascode carries that into 10 mV of Vgs. Lengthening it from 2 to
2.5 um moved the offset from 8.1 to 7.5 mV.

Second-stage level with mismatch
--------------------------------

The second stage's level is set by the ratio of the stage-2 twins and their diodes to M2 and its
loads, and the well can only take up what that ratio misses through the loads' body gm, about
0.5 V for each unit of current error. With the twins at a sixteenth of M2 the level moved by about
14 mV sigma over 16 samples at tt, and at a quarter by 7.6 mV (23.0 mV at 3 sigma against 20). At
half of M2, with the diodes and twin cascodes doubled as well, the 3-sigma figure is 18.1 mV
on the schematic (ota1_gain with 16 samples at tt, 2026-12-26 03:00 UTC) but 22.2 mV on the drawn
OTA in sign-off run D, where each finger draws its own mismatch (sigma 6.3 mV, mean 3.4 mV). With
16 samples the sigma itself is uncertain by about a fifth, so the row stays pending after this
third attempt. The twins add 10 uA and 0.5 pF on each
first-stage output, which cost about 2 degrees of phase margin at ff_hot in phase 1 (55.8 degrees
on the schematic), and the drawn OTA lost 1.2 more (54.6 degrees). We raised the Miller capacitors
from 1.0 to 1.1 pF, which gave 58.7 degrees there as drawn (ota1_loop on the extracted OTA,
2026-12-26 04:30 UTC).

Integrator 2 OTA brought in line with OTA1
------------------------------------------

OTA2 kept the first landing's circuit after OTA1 was repaired: an lv second stage, replica cascodes
stacked on the sink diodes and an rppd nulling resistor. In ota2_gain at tt its fold sinks ran
41 mV into triode at both ends of integrator 2's +-0.24 V, the gain read 59.7 dB and the
second-stage level sat 9.4 mV low. We rebuilt it as OTA1 at a tenth of its width, with the hv
second stage, VCN from a cascode diode on a copy of the feedforward diode, the level finger fed
from its own replica, and 0.15 pF Miller capacitors into the fold nodes in place of the nulling
resistor. The fixed sinks and first-stage loads run at OTA1's current density but half its length,
because integrator 2's noise is shaped by the loop. It draws 20.2 uA at tt, against 21.2 uA before,
and its phase margin is 67.6 degrees or more in both networks at every corner and crossing
(development runs of ota2_loop, 2026-12-26 03:20 UTC).

The stage-2 load mirror did not scale by width. OTA1's 3.6% trim between its load and diode fingers
corrects the narrow-width effect of a 3.24 um load finger against a 1.56 um diode finger as much as
their drain voltages. On 1.5 and 0.72 um fingers the level sat 7.6 mV low at tt and about 21 mV low
at ff_hot, and on near-equal 1.30 and 1.25 um fingers it sat 29.8 mV high at ff_hot. We kept OTA1's
two-to-one finger proportion (2.59 and 1.236 um) and made the diodes 1% narrower, which puts the
level at -4.0 mV at ff_hot, +4.7 mV at ss_cold and +1.2 mV at tt. With 0.125 pF the phase-1
margin was 56 to 57 degrees, so we used 0.15 pF.

OTA2's replica rows
-------------------

When OTA2 was rebuilt as OTA1 at a tenth of its width, its twin and cascode replicas ended up 4 to
6 mV above the fold nodes, where OTA1's sit within 0.2 mV. The fixed-bias replica MR1 had become
one 0.32 um finger against the input pair's 0.65 um fingers, and the narrow finger ran 9% denser
(0.48 against 0.44 uA at tt). The fixed sinks copy it fourfold, so the fold cascodes carried 9% more
than their bias diode and needed 4.6 mV more Vgs, which pulled the fold nodes down. We made MR1 one
whole input finger and the fixed-bias diode two sink fingers, at the same currents. The twin row
went from 5.1 to 1.5 mV at tt and from 6.1 to 0.9 mV at ff_hot, the cascode row from 4.7 to 1.1 and
from 6.2 to 1.0 mV. A replica must use the finger width of the device it copies, not only its total
width.

The load replica then read 8.4 mV at ff_hot, the same error as OTA1's: its cascode's drain sits at
the load gate, 0.28 V above the first-stage output, while the fold cascodes' drains sit at the
output, and a gds/gm of 0.03 turns that into the whole offset. A follower (MPBS) now sits between
the load diode and the replica cascode, with its gate one follower Vgs above a copy of the
stage-1 level, so the cascode's drain stays within 2 mV of the first-stage output at ff_hot. The
row reads 0.05 mV at ff_hot, -0.45 at tt and -2.7 at ss_cold, where the load gate sits 87 mV below
the first-stage output and the follower simply conducts. The branch adds about 0.2 uA. The fold
nodes now sit about 5 mV higher, which leaves the fold cascodes 63.7 mV of headroom at ff_hot
instead of 69.0 (development runs of ota2_gain and ota2_loop, 2026-12-26 09:10 to 09:45 UTC; phase
margins 67.3 degrees or more). OTA1's load row has the same cause; the follower is not drawn into
OTA1 yet.

Common-mode oscillation from the feedforward mirror
---------------------------------------------------

With the sinks resized, the clocked integrator oscillated in common mode at about 1.2 MHz after
reset at every corner, its outputs swinging 0.1 to 0.9 V, while the same OTA with its inputs held
settled. Each side is non-inverting, so Ci1 closes a positive common-mode loop. The feedforward
mirror cancels the input devices' common-mode current only below its pole, and above it the
residue is in quadrature, which the Miller integrator turns back into phase. The loop gain is
then about beta times the crossover frequency over the mirror pole, 2.3 with a 4.5 MHz mirror
pole. Twins of half the input device (fan-out 1:2 from each diode) and a shorter mirror raised the
pole, and the oscillation stopped.

A deliberate 12.5% over-cancellation, tried so that the dc common-mode loop would keep a known
sign, made matters worse. It raised the phase-1 common-mode loop gain to 1.12 at 400 kHz, against
0.44 with exact cancellation (ota1_cm_loop at tt), so the sinks now cancel exactly.

Reset that did not precharge the first stage
--------------------------------------------

int1_settle at ss_cold read 488 ns. At the step the first-stage outputs were still 0.3 V under
their level, because reset had not brought them there. The level diode gave 1.25 uA into both
first-stage outputs, which the Miller capacitors load through a second stage barely held by its
output reset switch. The load bias charged 30 pF of load gates from a 2 uA replica, and the fixed
bias charged 13 pF from 2 uA. The level branch now runs at 5 uA, the load and fixed replicas at 8
and 4 uA, and the output reset switches are wider. int1_settle reads 118 to 151 ns over the
corners and the 85 C crossing, with integrator 1's network extracted.

Noise of the feedforward sinks
------------------------------

The feedforward sinks, not the input pair, set OTA1's in-band noise. Their gm is close to the
input devices' while their area is small, because a large gate slows the mirror whose pole keeps
the common-mode loop stable. At L 2.5 um the sinks gave 1.1e-9 V2 in band at ff_hot against
2.3e-10 from the pair; at L 4 um they give 4.7e-10, and the phase-1 common-mode loop gain at
ff_hot rises to 0.49 against its 0.5 limit. The noise bench's sampled term also came out larger
than the plan's estimate: the summing nodes carry the second stage's wideband noise through Ci1,
and Cs1 takes it away at the end of phase 2. The DR estimate stays under the 80 dB row
(signoff/pending).

Bottom-plate delay spread past its window
-----------------------------------------

The RC delay squared its ramp with an inverter one buffer before P1. clk_phases read 4.31 to 4.44 ns
at tt, 5.83 to 6.04 ns at ss_cold and 3.41 to 3.50 ns at ff_hot, against 3 to 5 ns. rppd and
cap_cmim move to their extremes together, so the RC alone spans +20% to -18%, and a gate that
follows a slow ramp doubles its delay at ss_cold because its devices are barely on as the ramp
crosses its trip point. Giving the top-plate path the same gates behind a small RC still read 6.3 ns
at ss_cold. We now cut both lines from one ramp: P1 at the high trip of a tied and4, the bottom-plate
lines at the low trip of a tied nor4. Both trips see the same slope, and their trip points close up
at ss and spread at ff, which cancels most of the RC spread. clk_phases reads 3.57 to 4.61 ns over
the three corners, timed at the select lines with the real comparator.

A delay cell ahead of the gate that starts each top-plate phase keeps the non-overlap gap, taken
at 0.3 V between the last line of one phase and the first line of the other, at 0.48 ns or more
(0.21 ns without it at ff_hot).

DAC selects that opened before P2D
----------------------------------

With P2D and the DAC selects cut from the same node, the selects' stronger gates let DN fall while
P2D was still at 0.72 V at tt, and select_hold failed. A select now opens only once a buffered copy
of that node has risen too (an a21oi in place of the nor2), so it stays on until P2D is off and
still closes as early as before at the start of phase 2.

sel_decode read the plates too late
-----------------------------------

The bench read the Cs1 bottom plates at P1D's fall. With the selects falling together with P1D, it
caught their kick on plates that were already floating, about 35 mV low on every code. The sampled
value is the plate voltage when the top plate opens, so the bench now reads it as P1 passes 90% of
the supply.

Checkpointed loop runs away from 27 C
-------------------------------------

We tried to carry whole-loop runs past the simulator stop by saving a snapshot every 5 us and
resuming a fresh ngspice from the last one after a stop. At tt the retried segment repeats the run
it replaces: from 30 us the first point differs by less than 1e-11 V, and up to 60 us Y1 stays within
4 uV and Y2 within 54 uV at the end of every phase, with the same bits. At ss_cold it does not. From
25 us the integrator 1 well jumped 45 mV and Y1 2.6 mV, and the wells settled near the values that
the same corner gives at 27 C. The same test at ss and 27 C was continuous to 2e-9 V. So ngspice-45
resumes the kit's devices at 27 C although it reports -40 C, and neither .option temp nor the option
command changed that. No row uses a checkpointed run.

Counts move by one between valid runs
-------------------------------------

The loop is sensitive to its time steps. Stopping every 5 us and resuming in the same process only
adds breakpoints, yet it gave a different bit from 49.8 us on. Two uninterrupted tt runs of the same
circuit, one from signoff and one from our own script, counted 98 and 97. We compare a count with
the row limits and never bit for bit with another run.

Where the loop transient spends its time
----------------------------------------

At the reltol of 1e-4 that the whole loop needs, a loop_test window of twelve clocks at tt on the
schematic took 149 s on one thread: 7,560 accepted and 3,185 rejected time points and 44,527 Newton
iterations, with device evaluation 89% of the time (ngspice's rusage, development run 2026-12-26
08:20 UTC). That is about 610 accepted points a clock, and 505 of them fall in the 15 ns after the
two CLK edges (264 after the rising edge, 243 after the falling one), in bursts at 1, 4, 8, 13 and
16 ns, one for each stage of the phase and select chain. The earlier profile at 1e-3 counted 240
points a clock. Two solver settings did not help on the same window: method=trap stopped at the
first CLK edge, and trtol=10 needed 80% more iterations and stopped at the end of the window.

The charge floor of ngspice's step control is reltol times chgtol, so at 1e-4 it is ten times
tighter than at 1e-3. Over 40 clocks at tt (development runs, 2026-12-26 08:43 UTC, schematic),
chgtol=1e-13 took 55% fewer accepted points and 36% fewer iterations, and integrator 1's output
stayed within 1.2 uV of the default run at every clock, but BS fell at a rising CLK edge in two
clocks, where the bit register does not clock, and came back at the next falling edge: the flips
of reltol 1e-3 again. chgtol=3e-14 kept every bit and saved 15% of the time. We keep the default.

Extracted OTA in the loop
-------------------------

Magic writes each finger of the drawn OTA as its own transistor: 289 devices against the
schematic's 67. On the same twelve-clock window, with four runs sharing the machine, the whole loop
took 4 min 32 s with that netlist and 3 min 9 s once each device's fingers were merged into one
device of ng fingers (the schematic took 2 min 29 s alone). layout/merge_fingers.py does the merge
(make extracted): fingers that share gate, bulk, size and the pair of drain and source nets become
one device with the summed width and the summed junctions of the nets it takes as drain and
source. The merged netlist is the one that signoff/loris.toml gives as extracted, and signoff
matches it against the schematic in every run. It keeps Magic's wiring capacitors as they are.
The kit's model draws its width and length mismatch once per instance, for all of its fingers, as
it does for the schematic's devices; on Magic's netlist it drew them once per finger. The merged
netlist gave the same figures at tt without mismatch (ota1_gain 79.8 dB, headroom 85.3 and 95.2
mV, as the finger-by-finger netlist), and ota1_gain took 4.4 minutes instead of 16. Over the 16
mismatch samples the 3-sigma stage levels came out at 18.4 and 28.4 mV against 11.9 and 22.2 mV on
Magic's netlist in run D (development run, 2026-12-26 08:33 UTC): each netlist numbers its devices
differently, so each sample draws other values, and 16 samples fix a 3-sigma figure only to about
a fifth. We keep the merged netlist, which the kit's model is written for, and its figures.

The stop in ten seconds
-----------------------

tests/cases/loop_stop.sp is loop_test at tt with a mismatch sample, cut at 2.6 us. It includes the
project's cells as they are, so each change of a cell moves its stop. Mismatch sample 2 stopped 0.7 ns
into the first rising CLK edge with the clock generator and OTAs of run C, and after the stop every
device read NaN. With the OTAs and the bit register of this landing that sample runs through, so we
cut the case again from sample 8, which stops at 0.44 us while the supply ramps, with "Timestep too
small" at node inp (ten seconds of run time). `make loop-stop` passes only on a simulator that
reaches 2.6 us. The same deck with one extra stop at 1.9 us ran through before, so a single short
case says little about a remedy.

Wide-metal check that saw nothing
---------------------------------

Our first wide-metal spacing check passed every drawn case, the failing ones too. KLayout's
separation check shields by default, and the wide part of a line lies inside the metal it was taken
from, so that metal hid every neighbour. We now run the check unshielded. Anything it then sees
through a third line also breaks the plain minimum space, which the kit's deck already holds.

Summing node coupled to the other output
----------------------------------------

In the first drawn network the S1N bus ran beside the Y1P bus on Metal3, and extraction gave 10.4 fF
from S1N to Y1P with nothing matching on the P side. We reordered the buses so each summing and
output bus has only quiet neighbours (VREFN, VCM, VREFP, VSS), and ran S1P as far as S1N. The cross
terms fell to about 1 fF, both summing nodes carry about 91 fF, and the a1 error fell from 0.25 to
0.29% to 0.15 to 0.20%.

ngspice control language
------------------------

In a `let`, `<` and `>` act as file redirection, so we write `lt` and `gt`. A `$name` inside a
device-parameter name such as `@n.xdut.$d.nsg13_lv_nmos[vds]` is not expanded in `save` or `let`,
so those lines are written out in full.

Loop runs that ran through now stop
-----------------------------------

In the sign-off run of 2026-12-26 00:10 UTC (run C) loop_test stopped at every corner (6.4 us at tt, 21.5 us
at ff_hot, 17.2 us at ss_cold) and in three of its four mismatch samples, where the first landing
ran through at tt and ff_hot. Every stop has the signature of the simulator defect above: "timestep
too small" with a step of 6.25e-20 s, the solve poisoned, and no retry leaving it. The clock
generator alone, with the first-landing OTA, already stopped at 92.3 us at tt and 5.9 us at ff_hot
in development runs, and putting the old clock generator back still stopped at 29.3 us, so the
stop follows the circuit's time steps rather than one block. loop_normal and sample 4 ran through.
The rows stand in signoff/pending as tool rows with the block rows standing in.

Counts five low: the DAC took a bit that BS never showed
--------------------------------------------------------

loop_normal counted 35 against the ideal 40, and the one test-mode sample that ran through counted
91 against 96. We split the loop first. Integrator 1 alone, with the real clock generator and
comparator, the extracted network and the comparator inputs forced, moved its output by +50.1 and
-110.2 mV a clock at -0.15 V in (ideal +50 and -110) and by +120.2 and -40.2 mV in test mode at
+half scale, so the network, the OTA and the DAC were right to 0.1%. A full loop_normal run with
every bit node saved then showed the fault: over the count window BS held 35 ones, Q read at a quarter
period held 31 and DP in phase 2 held 39, and the integrator 1 output itself said about 40.

The comparator's NOR latch changed state in 20 of 159 clocks late in phase 1, about 7 ns after the
falling CLK edge, where P1D falls and a 0.6 ns time step ends. Its inputs had not moved (Y2 at
-75 mV and steady) and the StrongARM was still evaluating, so no input can explain it. The BS flop
had sampled Q on the falling edge a few ns before, while the DAC selects take Q through phase 2.
Whatever flips the latch (we suspect the simulator, which restarts a rejected step from its last
iterate, see the stops above), the loop fed back a different bit from the one it sent out.

We now register the bit once, on the falling CLK edge, and both the DAC selects and BS come from
that register (loris_clkgen, xbit). The comparator bench reads the registered bit. A planted fault
clocks the register on the wrong edge, and decisions_wrong catches it with three wrong decisions.
The planted NAND latch no longer does any harm: the register reads the latch while the StrongARM
still drives it, and the comparator bench with that fault gives select_hold 1 and no wrong
decision, so it stands in signoff/pending as a fault that catches nothing.

The register does not end the disagreement in the simulator. In a later run at reltol 1e-3 the
register's own output changed state a few ns after a rising CLK edge, half a clock before it was
clocked, so BS read 1 where the DAC had taken 0. Neither change has a cause in the circuit, and
both vanish at reltol 1e-4 (whole-loop tolerance above), so we take them for the simulator's: a
bistable node that a Newton restart can put on either side. The loop benches now run at 1e-4, and
the counts stand as tool rows until a whole run finishes.

Where the loop stops now
------------------------

Of eight development runs of loop_normal at tt in this landing (step limits of 20 to 50 ns,
cshunt of 0, 0.5 and 1 fF, reltol 1e-3 and 1e-4), six stopped 7 ns after a falling CLK edge, where
P1D falls and the StrongARM resets, and two within 12 ns after a rising edge, where phase 2 ends.
loop_test stopped 16 ns after a rising edge, where the comparator starts to evaluate. Every stop
names node inp. The comparator's regeneration is the fastest event in the loop, and it is where we
would look first for a remedy in the circuit.

In sign-off run E (merged OTA1 netlist, OTA2 with its replica repair) loop_test at tt stopped at
22.0 us, mismatch sample 4 at 138.2 us and loop_normal at 15.2 us, each 0.507 of a clock after the
rising edge, so 7 ns after the falling CLK edge. The stop of make overload at tt (130.4 us) fell
there too, naming node vrefp. The int_startup and overload runs at ss_cold stopped at 0.39 us,
while the supply ramps. At that moment the comparator
enters its reset: the tail switch opens while XR3 and XR4 pull the pair's drains to VSS, so the
tail node is left between an open switch and two input devices that turn off as it falls. That is
the pattern of the known trace, a stack node between two devices that are off, where PSP103 has no
voltage limiting.

We then held the tail at VSS through the reset with a small NMOS and ran sign-off run F (clean
clone of commit 8cd7ec6, 2026-12-26 11:18 UTC). No whole-loop run stopped at the reset edge:
loop_test counted 97 at tt and ff_hot and 95, 96 and 96 for samples 1, 3 and 4, and loop_normal ran
through for the first time, with a count of 40 and 241.1 uW. But loop_test at ss_cold stopped at
56.7 us, 16 ns after a rising edge where the comparator starts to evaluate, sample 2 stopped at
0.27 us while the supply ramps, and ota2_loop at ff_hot, which carries the comparator as its load
and ran through before, stopped at 12.7 us at node xbias.vp. Run F failed on that last stop, so we
took the change out again. It is the lead for the next landing, judged again on full runs, with
the ota2_loop stop shown to be the simulator's.

Operating points found only by the transient fallback
-----------------------------------------------------

Eight block benches reached their first operating point only after gmin and source stepping had
failed, through ngspice's transient fallback, so nothing said the run started in a state the
circuit can be in. The AC and noise benches gave their clock sources the phase-2 dc values that
the later analyses need, with the reset released, and in that state the summing nodes, the wells
and the detector capacitors have no dc path. The sources now carry their time-zero values (reset
asserted, both phases off), so the OTA's reset switches hold those nodes, and the fixture sets
phase 2 before the analyses. Both switches of each Cs1 top plate are off in that state, and that
alone made the operating point fail at tt and ss_cold, so .ic starts the plates at VCM. ota1_gain
needed the same .ic on all four Cs1 plates. int1_settle, sel_decode and clk_phases ramp the supply
from 0 V while the pins are already driven, and an unpowered chip has no operating point there, so
they start with every node discharged (uic). No figure moved by more than 0.01 degree, 0.044 dB,
0.03 ns or 0.01 ns of clock delay.

The node-by-node printout then showed that ota1_cm_loop's 1 Tohm summing-node hold lost to the
leakage at those nodes, leaving them 28 mV (ss_cold), 93 mV (tt) and 0.22 V (ff_hot) off the
transient. We now hold them through 1 Mohm in series with a 1 GH inductor, which is firm at dc and
over 60 Tohm from 10 kHz up. With the extracted OTA the 1 GH inductors stopped the transient in its
first picoseconds at ff_hot, so they sit at 1 nH through the transient and take 1 GH only for the
analyses.

Narrow switches from the kit's generator
----------------------------------------

The generator puts the gate contact of a 0.15 um wide device 0.16 um from its source and drain
pads, which breaks the Metal1, Metal2 and Via1 spaces (M1.b, M2.b, V1.b), and leaves those pads
under the Metal1 minimum area (M1.d). The 22 CM-detector switches gave 44 errors of each kind. We
generate them with the gate contact moved 0.23 um down and add Metal1 over each pad.

rppd layers in the written GDS
------------------------------

Magic writes no EXTBlock on rppd resistors. In one session it also wrote the resistor's pSD into
loris_ota1.gds but left it out of loris_int1.gds, written next, so LVS found no resistor in the
assembled cell. layout/mend_rppd.py now adds EXTBlock to every rppd, and pSD where it is missing,
after Magic writes each GDS.

Summing-node wiring in the assembled integrator
-----------------------------------------------

In our first assembly the OTA's input tracks ran side by side and next to VCM. That gave 41 fF
between INP and INN, 37 fF from INP to VCM, and 235 against 255 fF of wiring on the two summing
nodes. We now run the VDD track between the inputs with an empty track beside them, and put each
summing-node column between two quiet columns. The summing nodes now carry 235 and 238 fF, of
which about 90 fF is the network's own.

Device probes on the extracted OTA
----------------------------------

The extraction names every finger of the OTA by its place in the layout, so ota1_gain's probes of
vds and vdsat by device name voided every run on the extracted cell. Each main device now has a
bias copy in the bench, one finger without mismatch driven at the real device's terminal
voltages, and the margins read the copies. On the extracted OTA at tt this gives 85.2 and 95.2 mV
at +0.3 and -0.3 V, both on M2 (development run, 2026-12-26 04:00 UTC). ota1_noise lost its split
by device group for the same reason and now prints only the in-band total (pending).

Controller hold repair at 1 MHz
-------------------------------

With a 0.5 ns clock uncertainty on both setup and hold, the stock flow's hold repair added 100
delay buffers (1488 um²) to the 26 flip-flops of loris_ctrl at the fast corner. At 1.024 MHz the
uncertainty matters only for setup, so the constraints now apply it to setup alone. The flow then
adds 16 buffers and ends with 0.20 ns of hold slack and 476 ns of setup slack (make ctrl-flow).

A BS pattern that hides a shifted window
----------------------------------------

A BS pattern that spreads its ones evenly gives 97 ones over any 128 edges in a row, so it cannot
show a window that is one clock early or late. The d_cosim case (tests/cases/ctrl_cosim.sp) holds
BS high outside edges 33 to 160 and low at edges 33 and 131 to 160, so a shifted window reads 98.
The planted window slip reads 98 there.

Controller flip-flop missing from the reset
-------------------------------------------

The first testbench clocked the controller with TEST low before the first reset, and the TEST-low
branch cleared the outputs, which hid a flip-flop left out of the reset from the unknown-output
count. RST_N now falls before the first clock edge, and the same missing reset gives 327 unknown
outputs.

Model parameter reader in Icarus
--------------------------------

The first parameter reader used ``continue`` in a while loop of an automatic task, and in Icarus 13
the end of the task then ran again four times after it returned, reading the closed file each
time. Blank lines are now skipped with an if block. SystemVerilog strings have no ``\r`` escape
and Icarus reads it as the letter r, so the tokenizer first split ``corner`` into ``co`` and
``ne``. It now compares against the byte codes 9, 10 and 13.

Model run time
--------------

With xorshift64* on 64-bit vectors, a record with every noise source took 71 s, most of it in the
uniform generator. Icarus is much faster with plain reals than with 64-bit vector arithmetic,
multi-dimensional arrays or automatic calls, so the generator is now MRG32k3a in double
arithmetic over flat arrays, called from static functions, and a record takes about 33 s.

Synthetic noise close to the quantisation noise
-----------------------------------------------

The first synthetic-noise case of the spectrum tests put the added noise only 4 dB above the
ideal loop's quantisation noise, and it read 1.8 dB low. It now adds noise for an SNDR near 60 dB,
over 30 dB above the quantisation noise.

Slew read from the bottom-plate kick
------------------------------------

At the start of phase 2 the bottom-plate edge kicks the integrator output against the step, by
about the step's size within 2 ns (+0.16 V on integrator 1, -0.11 V on integrator 2). The largest
slope of the output therefore read the kick, 32 V/us, as OTA1's slew rate. The characterisation
now reads only slopes in the direction of the step, which gives 15.9 V/us for OTA1 and 6.6 V/us
for OTA2 at tt, the constant-slope part after the kick (development runs of the model bench).

Comparator trial stopped in the supply ramp
-------------------------------------------

The first model bench run at ss_cold failed because one of the comparator offset trials stopped
with "timestep too small" at 155 ns, while the supply ramps. A trial that stops is now run again
with a 0.7 ns and then a 0.45 ns maximum step, and the reading fails only when all three stop.

Controller beside the loop slows every run
------------------------------------------

With the controller beside loop_test through d_cosim and the twelve clocks of its serial shift,
the loop runs of sign-off run G took 57 to 73 minutes against 40 to 54 in run E, and the run went
past two hours. A 30-clock window at tt took 262 s without the d_cosim instance and over 360 s
with it, on the same netlist and machine load (development runs), so the digital co-simulation
costs more than the added clocks. loop_test now runs without the controller, and make loop-ctrl
runs it beside the loop outside CI. In run G its serial count equalled the bench's count in every
loop run that ran through.

OTA2's staircase with mismatch
------------------------------

ota2_gain had only ever run at the corners. The model bench runs it at every mismatch sample, and
at tt samples 3 to 6 of sign-off run G it found no first operating point. With a 1e12 ohm rshunt
(development runs) sample 3 ran through, and samples 4 to 6 printed stage-level errors of 35.6,
32.1 and 22.7 mV before the ramp failed to reach -0.24 V. Whether OTA2 cannot swing that far with
such a level error, which integrator 2 would need at -3 dBFS, or whether only the ramp's drift
moved, has not been looked at yet. sndr_mismatch stays pending until it is.
