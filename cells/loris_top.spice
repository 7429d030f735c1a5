* loris_top: the whole modulator
.subckt loris_top VDD VSS CLK INP INN VREFP VREFN VCM RST_N TEST SEL1 SEL0 BS
xbias VDD VSS IBN1 IBN2 READY loris_bias
xclk VDD VSS CLK RST_N READY TEST SEL1 SEL0 Q QB
+ P1 P1B P1D P2 P2D CLKC DP DN SIN TH TL TS RST RSTB BS loris_clkgen
xref VDD VSS VREFP VREFN TEST TAPH TAPM TAPL loris_testref
xint1 VDD VSS INP INN VCM VREFP VREFN TAPH TAPM TAPL Y1P Y1N IBN1
+ P1 P1B P1D P2 P2D DP DN SIN TH TL TS RST RSTB loris_int1
xint2 VDD VSS VCM VREFP VREFN Y1P Y1N Y2P Y2N IBN2
+ P1 P1B P1D P2 P2D DP DN RST RSTB loris_int2
xcmp VDD VSS Y2P Y2N CLKC Q QB loris_comparator

* estimated wiring between blocks: phase lines run past both integrators
cw_p1 P1 VSS 30f
cw_p1b P1B VSS 20f
cw_p1d P1D VSS 30f
cw_p2 P2 VSS 30f
cw_p2d P2D VSS 30f
cw_dp DP VSS 25f
cw_dn DN VSS 25f
cw_rst RST VSS 25f
cw_rstb RSTB VSS 20f
cw_sin SIN VSS 15f
cw_th TH VSS 15f
cw_tl TL VSS 15f
cw_ts TS VSS 15f
cw_clkc CLKC VSS 8f
cw_q Q VSS 5f
cw_qb QB VSS 5f
cw_ibn1 IBN1 VSS 20f
cw_ibn2 IBN2 VSS 20f
cw_taph TAPH VSS 15f
cw_tapm TAPM VSS 15f
cw_tapl TAPL VSS 15f
.ends loris_top
