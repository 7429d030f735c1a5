* merge_fingers case: a two-finger device drawn with its fingers flipped, a lone device, a gate
* that differs and a width that differs (written with ng=1), between a wiring capacitor and a
* floating-net resistor
.subckt pair VDD VSS A B Y
X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
C0 Y VSS 1f
X1 VSS A Y VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=1u pre_layout=0
X2 Y B VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=1u pre_layout=0 ng=1
X4 Y A VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
Rfloat0 n1 0 1e15
.ends pair
