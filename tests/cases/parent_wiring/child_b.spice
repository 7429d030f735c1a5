* child_b, extraction: 2 fF on its input
.subckt child_b IN OUT VSS
Cw0 IN VSS 2e-15
.ends child_b
