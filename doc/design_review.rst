Design review
=============

The plan of the modulator was reviewed before design work began, by reading and hand calculation
against the specification. Each finding below was worked as a concrete failing case. The table gives
its severity, what the plan now does about it, and the bench or run that covers it in this project.
A second reading of the plan found four more cases, listed after the first table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PMOS-input StrongARM resets both outputs low through phase 2. A NAND SR latch then
       forces Q and QB high, so both DAC selects close (VREFP shorted to VREFN) and the count reads
       0 or 128 instead of 96.
     - blocking
     - NOR SR latch. The DAC selects come from the latch only.
     - comparator bench at every corner (select_overlap, select_hold, decisions_wrong), loop_test.
       A planted NAND latch must fail select_overlap.
   * - 2
     - The wells and summing nodes are held only by capacitors, so .op, .ac and .noise leave them
       wherever leakage and gmin put them. A 10 mV well error rails the first stage.
     - blocking
     - Gain and CM behaviour come from clocked transients. AC and noise benches hold those nodes at
       the values that the same corner's clocked transient settles to, and say so in the deck.
     - ota1_gain (clocked), ota1_loop, ota2_loop, ota1_cm_loop, ota1_noise (held nodes stated in
       each deck).
   * - 3
     - The input pair's Vsg is fixed near 0.85 V, so W/L is fixed by the current and only L adds
       area. At 18 um2 per device the pair's 1/f noise alone gives DR of 78.4 to 79.5 dB.
     - blocking
     - Input devices about 120 um2, sinks about 600 um2, loads about 200 um2. The stretch rows stay
       out of reach without chopping.
     - ota1_noise (in-band .noise by device, DR estimate as a stretch row). The model's dr rows once
       the model exists.
   * - 4
     - The bulk has half the leverage assumed (gmb/gm 0.12 to 0.19), and a 1.5% sink-mirror error
       moves the first-stage level by about 65 mV.
     - serious
     - Loads carry at least the input current at gm/Id of 10 or more, mirror ratio error below 0.4%,
       each well reference from a replica of its own stage, stage levels within 20 mV.
     - ota1_gain with 16 mismatch samples, printing both stage levels and the well forward bias.
   * - 5
     - Each side is non-inverting, so Ci1 closes the CM loop positively. With slow mirror poles the
       mid-band CM loop gain reaches 0.6 to 1 and integrator 1 can latch in phase 1.
     - serious
     - CM loop gain at most 0.5 at every frequency in both phase networks. Each sink has its own
       mirror output at fan-out 1:2 from a diode at the fold node's drain voltage.
     - ota1_cm_loop (both phase networks and a 20 mV CM kick).
   * - 6
     - Settling was budgeted as one pole at the wrong slow corner. At 60 degrees a two-pole loop needs
       about 10.4/wu to reach 0.05%, and the weakest pair current is at ss, 85 C, 1.14 V.
     - serious
     - About 70 degrees with a nulling resistor, GBW about 15 MHz at tt, set from the slowest case.
     - int1_settle at every corner and at ss_cold with temp 85.
   * - 7
     - The pair followed VDD - VCM while the second stage followed the beta multiplier, so gm1/gm2
       rose 1.44 to 1.75 times at ff, -40 C, 1.26 V and the phase margin fell to 45 to 50 degrees.
     - serious
     - Every OTA branch is biased from a scaled replica of the input device.
     - ota1_loop and ota2_loop at every corner and at ff_hot with temp -40.
   * - 8
     - With the first-stage output near 0.5 V the second-stage NMOS left saturation at the -0.3 V end
       of the swing, exactly where the gain row is read.
     - blocking
     - Second-stage device near an inversion coefficient of 2, first-stage output near 0.35 to
       0.43 V.
     - ota1_gain, printing the gain at both ends and vds - vdsat of the second-stage and fold devices.
   * - 9
     - 75 uA could not give OTA1 the speed and phase margin it needs.
     - serious
     - OTA1 150 uA, OTA2 20 uA, bias 10 uA, about 228 uW in total against 270 uW.
     - loop_normal power at tt.
   * - 10
     - The OTA thermal noise omitted the fold sinks, and a larger Cs1 or Ci1 cannot lower the sampled
       OTA term.
     - minor
     - The term is written as 2kT gamma NF beta/(Cc OSR), and Cc grows with gm1 if it must fall.
     - ota1_noise.
   * - 11
     - The CM detectors start empty and the wells forward-bias during a fast supply ramp, so the
       stages take 18 to 82 clocks to work.
     - serious
     - While RST_N or the bias-ready flag is low, stage outputs go to their targets and wells to
       their references. RST_N stays low for 8 clocks after the supply and CLK are up.
     - int_startup (1 us ramps, CLK before and with RST_N, both OTAs), loop_test from power-up.
       The 1 ms ramps are listed as pending.
   * - 12
     - BS could not be valid 20 ns after the rising CLK edge at ss_cold.
     - minor
     - BS is registered on the falling CLK edge and is valid from 10 ns after it. The controller
       samples it on the rising edge.
     - bs_valid at every corner.
   * - 13
     - About 20 whole-loop transients at 7 to 18 minutes each could not fit a 30-minute CI run.
     - serious
     - The model bench runs no whole-loop transient, loop_test prints both counts, and faults aim
       at block rows.
     - Bench times in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An input inside full scale but past the loop's stable range (0.36 V for a millisecond)
       overloads the loop, and nothing promises recovery without RST_N.
     - serious
     - The loop must recover without RST_N within 32 clocks of the input returning to range.
     - loop_overload with 50 clocks of +0.5 V and of -0.5 V at every corner (overload_recovery_pos
       and _neg), run outside CI by make overload (signoff/long/loris_long.toml).
   * - 2
     - Only the leaves of integrator 1 would be drawn and extracted, so a mirrored leaf or a seam
       error in the assembled integrator passes every check.
     - serious
     - The assembled loris_int1 becomes a drawn cell with its own DRC, LVS and extraction, and its
       extracted netlist goes into int1_settle and loop_test.
     - signoff/loris_int1.toml (DRC, LVS and extraction of loris_int1_sc, loris_ota1 and the
       assembled loris_int1, and a planted swap of the summing nodes that LVS catches); int1_settle
       and the loop benches run both extracted leaves with the wiring that the assembled cell's
       extraction adds (make layout-wiring).
   * - 3
     - Three of the four SEL codes were never simulated on transistors, so a decode slip would pass
       LVS and every row.
     - serious
     - A transistor bench steps through every SEL code with TEST high.
     - sel_decode at every corner.
   * - 4
     - The two feedforward diodes of OTA1 are separate, so their twins' 1/f noise differs between
       the sides and adds about twice the input pair's noise (DR 79.6 dB at ff_hot).
     - serious
     - The two diodes share their input and gate nodes, so twin and diode noise reaches both sinks
       as common mode.
     - ota1_noise. On the extracted OTA the split by device is lost (pending).

Review of the first landing
---------------------------

The circuits of the first landing were reviewed by reading the netlists and benches, with short
runs of the OTA benches and a hunt for the whole-loop simulator stop in an ngspice-45 built
outside the project. Findings 22 to 26 review the fixes first suggested for findings 14 to 18,
before any of them was built. The last column names what covers each finding in this project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Whole-loop transients stop with "timestep too small" and every node NaN after the stop
       (loop_test at ss_cold and its four mismatch samples, loop_overload, some start-ups).
     - blocking
     - The stop is the simulator's; runs that still stop stand as pending rows whose reason starts
       with "tool: ngspice-45", with the time of the stop and the block rows that stand in. A short
       reproduction deck is kept for a fixed simulator.
     - loop_test, loop_normal and int_startup in the sign-off run, loop_overload in make overload;
       the reproduction deck in tests/cases.
   * - 15
     - The first-stage level left no room for the fold cascode and sinks at ff_hot
       (ota1_gain 49.8 dB).
     - blocking
     - sg13_hv_nmos second stage; fold nodes at the feedforward diodes' voltage; sinks near 2.7 uA
       a square; a cascode of W/L 24.
     - ota1_gain at every corner with the margins of every main device at +-0.3 V
       (ota1_headroom_pos, ota1_headroom_neg) and their 3-sigma rows over 16 samples.
   * - 16
     - The replica cascodes ran in triode, so the first-stage level was 22.6 mV off at ff_hot.
     - serious
     - Replicas without cascodes where a diode sets the fold voltage; every replica drain printed
       against the fold node.
     - ota1_gain (ota1_replica_twin, ota1_replica_load, ota1_replica_cascode, ota1_stage1_level and
       its 3-sigma row).
   * - 17
     - Sinks and loads, not the pair, set OTA1's noise; DR 79.2 dB.
     - blocking
     - Larger feedforward sinks within what the common-mode loop allows; the bench adds the kT/C of
       Cs1 and the sampled term; the row gates.
     - ota1_noise at every corner (ota1_noise_dr, unmet, in signoff/pending).
   * - 18
     - A fixed nulling resistor cannot follow gm over the corners; 30.4 degrees at ff, -40 C.
     - serious
     - Indirect compensation into the fold node, no resistor; 1 pF for about 60 degrees.
     - ota1_loop and ota2_loop in both phase networks at every corner and at ff, -40 C
       (ota1_stability, ota1_stability_p1, ota1_stability_ff_cold); int1_settle and its 85 C crossing.
   * - 19
     - The bottom-plate delay was timed on the wrong line and spread 2.93 to 5.03 ns; the
       non-overlap gaps were held by no row.
     - serious
     - The delay is timed at the select lines with the real comparator; a row on the gaps.
     - clk_phases at every corner.
   * - 20
     - Benches that did not show the circuit as built (transient fallback, a hold the circuit
       lacks, ideal supply capacitors, wire capacitors counted twice, OTA2 biased by another diode).
     - serious
     - The supply capacitors are gone, wire capacitors sit once in the parents, OTA2 is biased by
       its own diode, the phase-1 CM fixture holds the summing nodes through 1 Tohm only, and
       ota1_gain reaches +-0.3 V with its readings checked on an amplifier of known gain. Every
       AC and noise bench converges its own operating point from the reset state and prints the
       fixture's node values beside the transient's; the transient benches that ramp the supply
       start discharged.
     - the benches named, at every corner; make gain-check.
   * - 21
     - int1_settle was called met before the extracted run, and the dr row hid its predicted miss.
     - minor
     - int1_settle runs the drawn and extracted integrator 1, and dr stays pending with the
       noise estimate.
     - signoff/pending.
   * - 22
     - An hv second stage lifts the level above what replica-fed nodes can reach.
     - blocking
     - The level branch has nothing stacked on it, and no replica-fed node needs more than the
       level plus a vdsat.
     - ota1_gain margins and levels at every corner.
   * - 23
     - The stage-2 twins ran at the wrong drain voltage.
     - serious
     - The twin cascode gate comes from a diode returned to VCM, so the twin drains sit at the
       output level.
     - ota1_stage2_level and its 3-sigma row.
   * - 24
     - A triode nulling resistor cannot track gm2 at that level.
     - blocking
     - Indirect compensation, as for finding 18.
     - ota1_loop, both phases, every corner and crossing.
   * - 25
     - The degeneration figures disagreed and cost headroom and the feedforward pole.
     - serious
     - No degeneration; the sinks' noise is met by area within the common-mode loop's limit.
     - ota1_noise, ota1_cm_loop in both phases.
   * - 26
     - A checkpointed whole-loop run splits its record, and a retried segment does not repeat
       the uninterrupted one.
     - serious
     - Checkpointed runs are not used for any row (design notes).
     - loop_test, loop_normal, int_startup, loop_overload.
