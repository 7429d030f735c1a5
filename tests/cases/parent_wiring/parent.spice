* top, flat extraction: 5 fF on MID, of which the children hold 3
.subckt top A B VSS
Cw0 mid VSS 4e-15
Cw1 mid a 1e-15
Cw2 a VSS 1e-15
.ends top
