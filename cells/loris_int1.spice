* loris_int1: integrator 1, switched-capacitor network around its OTA
.subckt loris_int1 VDD VSS INP INN VCM VREFP VREFN TAPH TAPM TAPL Y1P Y1N IBN
+ P1 P1B P1D P2 P2D DP DN SIN TH TL TS RST RSTB
xsc VDD VSS INP INN VCM VREFP VREFN TAPH TAPM TAPL S1P S1N Y1P Y1N
+ P1 P1D P2 P2D DP DN SIN TH TL TS RST loris_int1_sc
* the P-side summing node drives the inverting input, so Y1P follows the P-side input
xota VDD VSS S1N S1P Y1P Y1N VCM IBN P1 P1B RST RSTB loris_ota1

* wiring between the network and the OTA: the drawn cell's extraction less its leaves' (make layout-wiring)
cw_s1p S1P VSS 31.7f
cw_s1n S1N VSS 32.7f
cw_y1p Y1P VSS 34.3f
cw_y1n Y1N VSS 31.4f
cw_vcm VCM VSS 35.5f
cw_p1 P1 VSS 26.5f
cw_rst RST VSS 19.8f
.ends loris_int1
