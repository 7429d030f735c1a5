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

The loop benches run at reltol 1e-3 against 1e-4 for the block benches. At 1e-4 a loop_test run
took more than twice as long and stalled at 60.6 us in the same way as above, so no count at 1e-4
exists to compare with. At 1e-3 loop_normal counts 40, which is the count of an ideal modulator
for -0.15 V (0.3125 of 128), and loop_test counts 98 against an ideal 96. Both runs took about
10.7 minutes, just over the 10 minutes aimed at for a whole-loop transient.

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
