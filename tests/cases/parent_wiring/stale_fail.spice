* top: its wiring on MID left at an old estimate
.subckt top A B VSS
xa A MID VSS child_a
xb MID B VSS child_b
cw_mid MID VSS 8f
.ends top
