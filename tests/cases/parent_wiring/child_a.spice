* child_a, extraction: 1 fF on its output
.subckt child_a IN OUT VSS
Cw0 OUT VSS 1e-15
.ends child_a
