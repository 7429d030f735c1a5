* merge_fingers case: a device that already has fingers must be refused
.subckt bad A Y VSS
X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u ng=2
.ends bad
