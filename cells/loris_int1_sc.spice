* loris_int1_sc: integrator 1 switched-capacitor network
.subckt loris_int1_sc VDD VSS INP INN VCM VREFP VREFN TAPH TAPM TAPL S1P S1N Y1P Y1N
+ P1 P1D P2 P2D DP DN SIN TH TL TS RST

* The selects SIN, TH, TL, TS, DP and DN switch together with P1D and P2D in loris_clkgen,
* so they time the bottom plates directly and P1D and P2D are not used here.

* local complements for the PMOS halves
XINV_SIN SINB SIN VDD VSS sg13g2_inv_1
XINV_DP DPB DP VDD VSS sg13g2_inv_1
XINV_DN DNB DN VDD VSS sg13g2_inv_1

* sampling capacitors, two 0.5 pF units a side, top plate (PLUS) on the summing side
XCS1P1 T1P B1P cap_cmim w=18.2u l=18.2u $ 0.50 pF unit at 1.5 fF/um2 plus edge
XCS1P2 T1P B1P cap_cmim w=18.2u l=18.2u $ unit
XCS1N1 T1N B1N cap_cmim w=18.2u l=18.2u $ unit
XCS1N2 T1N B1N cap_cmim w=18.2u l=18.2u $ unit

* integrating capacitors, ten units a side, so a1 = 2/10 by unit count
XCI1P1 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1P2 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1P3 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1P4 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1P5 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1P6 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1P7 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1P8 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1P9 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1P10 S1P Y1P cap_cmim w=18.2u l=18.2u $ unit
XCI1N1 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit
XCI1N2 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit
XCI1N3 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit
XCI1N4 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit
XCI1N5 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit
XCI1N6 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit
XCI1N7 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit
XCI1N8 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit
XCI1N9 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit
XCI1N10 S1N Y1N cap_cmim w=18.2u l=18.2u $ unit

* top-plate switches
* The VCM switch opens with both plates floating on the tap or pin resistance, and its charge
* kicks the pair down until the source restores it a few ns later. At 3 um the kick was 25 mV,
* so it is kept at minimum useful width.
XT1P T1P P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ 3.2 kOhm at 0.35 V, ss_cold
XT1N T1N P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ matches XT1P
XT2P T1P P2 S1P VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ 1.1 kOhm at 0.35 V, ss_cold
XT2N T1N P2 S1N VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ matches XT2P

* input sampling, 0.15 to 0.55 V
* Every PMOS well here sits on VREFP rather than VDD. Without body effect the PMOS conducts
* about ten times better at 0.55 V, and no plate voltage in normal use exceeds VREFP.
XSINP B1P SIN INP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72e-12 ad=1.52e-12 ps=9.36e-6 pd=4.76e-6 $ 6.8 kOhm at 0.55 V, ss_cold
XSIPP B1P SINB INP VREFP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72e-12 ad=1.52e-12 ps=9.36e-6 pd=4.76e-6 $ 6.6 kOhm at 0.55 V, ss_cold, TG about 3.3 kOhm
XSINN B1N SIN INN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72e-12 ad=1.52e-12 ps=9.36e-6 pd=4.76e-6 $ matches XSINP
XSIPN B1N SINB INN VREFP sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72e-12 ad=1.52e-12 ps=9.36e-6 pd=4.76e-6 $ matches XSIPP

* test taps, NMOS only: the 19 kOhm ladder dominates
XTHP B1P TH TAPH VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ 4 kOhm at 0.45 V, ss_cold
XTLP B1P TL TAPL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ same size on every tap for equal injection
XTSP B1P TS TAPM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ same size
XTHN B1N TH TAPL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ same size
XTLN B1N TL TAPH VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ same size
XTSN B1N TS TAPM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ same size

* reference switches
XRPP B1P DP VREFP VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08e-12 ad=2.28e-12 ps=13.36e-6 pd=6.76e-6 $ 4.5 kOhm at 0.55 V, ss_cold
XRPPP B1P DPB VREFP VREFP sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08e-12 ad=2.28e-12 ps=13.36e-6 pd=6.76e-6 $ 4.4 kOhm, TG about 2.2 kOhm at ss_cold
XRNP B1P DN VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ 0.3 kOhm at 0.15 V, ss_cold
XRPN B1N DN VREFP VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08e-12 ad=2.28e-12 ps=13.36e-6 pd=6.76e-6 $ matches XRPP
XRPPN B1N DNB VREFP VREFP sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08e-12 ad=2.28e-12 ps=13.36e-6 pd=6.76e-6 $ matches XRPPP
XRNN B1N DP VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ matches XRNP

* reset: Ci1 cleared with both plates on VCM
XRSP S1P RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ minimum useful, stays on for clocks
XRSN S1N RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ matches XRSP
XRYP Y1P RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ same
XRYN Y1N RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ same

.ends
