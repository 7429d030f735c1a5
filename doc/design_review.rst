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
     - loop_overload at tt (overload_recovery row). The other corners are listed as pending.
   * - 2
     - Only the leaves of integrator 1 would be drawn and extracted, so a mirrored leaf or a seam
       error in the assembled integrator passes every check.
     - serious
     - The assembled loris_int1 becomes a drawn cell with its own DRC, LVS and extraction, and its
       extracted netlist goes into int1_settle and loop_test.
     - Rule for the layout, which is not drawn yet (pending).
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
     - ota1_noise, split by device.
