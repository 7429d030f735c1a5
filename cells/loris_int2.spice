* loris_int2: integrator 2, switched-capacitor network around its OTA
.subckt loris_int2 VDD VSS VCM VREFP VREFN Y1P Y1N Y2P Y2N IBN
+ P1 P1B P1D P2 P2D DP DN RST RSTB
xsc VDD VSS VCM VREFP VREFN Y1P Y1N S2P S2N Y2P Y2N P1 P1D P2 P2D DP DN RST loris_int2_sc
xota VDD VSS S2N S2P Y2P Y2N VCM IBN P1 P1B RST RSTB loris_ota2

* estimated wiring of the nets between the network and the OTA, the whole net
cw_s2p S2P VSS 5f
cw_s2n S2N VSS 5f
cw_y2p Y2P VSS 8f
cw_y2n Y2N VSS 8f
.ends loris_int2
