* top: its wiring on MID as extracted
.subckt top A B VSS
xa A MID VSS child_a
xb MID B VSS child_b
cw_mid MID VSS 2.0f
.ends top
