* loris_int1: integrator 1, switched-capacitor network around its OTA
.subckt loris_int1 VDD VSS INP INN VCM VREFP VREFN TAPH TAPM TAPL Y1P Y1N IBN
+ P1 P1B P1D P2 P2D DP DN SIN TH TL TS RST RSTB
xsc VDD VSS INP INN VCM VREFP VREFN TAPH TAPM TAPL S1P S1N Y1P Y1N
+ P1 P1D P2 P2D DP DN SIN TH TL TS RST loris_int1_sc
* the P-side summing node drives the inverting input, so Y1P follows the P-side input
xota VDD VSS S1N S1P Y1P Y1N VCM IBN P1 P1B RST RSTB loris_ota1

.ends loris_int1
