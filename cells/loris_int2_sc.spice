* loris_int2_sc: integrator 2 switched-capacitor network
.subckt loris_int2_sc VDD VSS VCM VREFP VREFN Y1P Y1N S2P S2N Y2P Y2N P1 P1D P2 P2D DP DN RST

* local complements for the PMOS halves
XINV_DP DPB DP VDD VSS sg13g2_inv_1
XINV_DN DNB DN VDD VSS sg13g2_inv_1

* capacitors, top plate (PLUS) on the summing side
* Cs2 and Cd2 share their top plate and its two switches.
XCS2P T2P B2P cap_cmim w=12.85u l=12.85u $ Cs2 0.25 pF at 1.5 fF/um2 plus edge
XCS2N T2N B2N cap_cmim w=12.85u l=12.85u $ Cs2 0.25 pF
XCD2P T2P D2P cap_cmim w=8.11u l=8.11u $ Cd2 0.10 pF
XCD2N T2N D2N cap_cmim w=8.11u l=8.11u $ Cd2 0.10 pF
XCI2P S2P Y2P cap_cmim w=18.21u l=18.21u $ Ci2 0.50 pF
XCI2N S2N Y2N cap_cmim w=18.21u l=18.21u $ Ci2 0.50 pF

* top-plate switches
XT1P T2P P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ 3.2 kOhm at 0.35 V, ss_cold: 1.1 ns on 0.35 pF
XT1N T2N P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ matches XT1P
XT2P T2P P2 S2P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ 3.2 kOhm at 0.35 V, ss_cold
XT2N T2N P2 S2N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ matches XT2P

* Cs2 bottom plates: Y1 in phase 1, VCM in phase 2
XSYP B2P P1D Y1P VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ 3.9 kOhm at 0.5 V, ss_cold: 1 ns on Cs2
XSYN B2N P1D Y1N VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ matches XSYP
XSCP B2P P2D VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ 1.6 kOhm at 0.35 V, ss_cold
XSCN B2N P2D VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ matches XSCP

* Cd2 bottom plates: VCM in phase 1, a reference in phase 2
XDCP D2P P1D VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ 3.2 kOhm at 0.35 V on 0.1 pF
XDCN D2N P1D VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ matches XDCP

* The PMOS wells sit on VREFP: without body effect the PMOS conducts about ten times better
* at 0.55 V, and no plate voltage in normal use exceeds VREFP.
XRPP D2P DP VREFP VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ 18 kOhm at 0.55 V, ss_cold
XRPPP D2P DPB VREFP VREFP sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ 17.5 kOhm, TG about 9 kOhm: 0.9 ns on Cd2
XRNP D2P DN VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ 1.2 kOhm at 0.15 V, ss_cold
XRPN D2N DN VREFP VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ matches XRPP
XRPPN D2N DNB VREFP VREFP sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ matches XRPPP
XRNN D2N DP VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ matches XRNP

* reset: Ci2 cleared with both plates on VCM
XRSP S2P RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-6 pd=1.68e-6 $ small, stays on for clocks
XRSN S2N RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-6 pd=1.68e-6 $ matches XRSP
XRYP Y2P RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-6 pd=1.68e-6 $ same
XRYN Y2N RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-6 pd=1.68e-6 $ same

* estimated wiring inside the cell
* Nets that leave the cell (S2P, S2N, Y2P, Y2N) carry their wiring in loris_int2, once per net.
CW_B2P B2P VSS 4f
CW_B2N B2N VSS 4f
CW_D2P D2P VSS 3f
CW_D2N D2N VSS 3f
CW_T2P T2P VSS 4f
CW_T2N T2N VSS 4f
.ends
