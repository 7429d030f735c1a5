Design notes
============

Short notes of the design failures met on the way, each with its cause and the fix that went in.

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
