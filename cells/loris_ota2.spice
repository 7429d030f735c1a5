* loris_ota2: integrator 2 OTA, the OTA1 topology at about a seventh of the current
.subckt loris_ota2 VDD VSS INP INN OUTP OUTN VCM IBN P1 P1B RST RSTB

* input pair
XMINP FP INP VDD VDD sg13_lv_pmos w=1.368u l=9u ng=8 as=0.4651e-12 ad=0.4651e-12 ps=3.416e-6 pd=3.416e-6 $ 1.7 uA at Vsg 0.85 V, 12 um2 against 1/f
XMINN FN INN VDD VDD sg13_lv_pmos w=1.368u l=9u ng=8 as=0.4651e-12 ad=0.4651e-12 ps=3.416e-6 pd=3.416e-6 $ 1.7 uA at Vsg 0.85 V, 12 um2 against 1/f

* feedforward twins and their shared diode
XMTWP FFT INP VDD VDD sg13_lv_pmos w=0.342u l=9u ng=2 as=0.1163e-12 ad=0.1163e-12 ps=1.364e-6 pd=1.364e-6 $ quarter of an input device
XMTWN FFT INN VDD VDD sg13_lv_pmos w=0.342u l=9u ng=2 as=0.1163e-12 ad=0.1163e-12 ps=1.364e-6 pd=1.364e-6 $ quarter of an input device
XMFFCP FFT VCN FFD VSS sg13_lv_nmos w=0.63u l=2u ng=2 as=0.2142e-12 ad=0.2142e-12 ps=1.94e-6 pd=1.94e-6 $ quarter of a fold cascode, so FFD sits at the fold level
XMFFDP FFD FFT VSS VSS sg13_lv_nmos w=1.26u l=4u ng=2 as=0.4284e-12 ad=0.4284e-12 ps=3.2e-6 pd=3.2e-6 $ quarter of a feedforward sink
XMFFCN FFT VCN FFD VSS sg13_lv_nmos w=0.63u l=2u ng=2 as=0.2142e-12 ad=0.2142e-12 ps=1.94e-6 pd=1.94e-6 $ quarter of a fold cascode, so FFD sits at the fold level
XMFFDN FFD FFT VSS VSS sg13_lv_nmos w=1.26u l=4u ng=2 as=0.4284e-12 ad=0.4284e-12 ps=3.2e-6 pd=3.2e-6 $ quarter of a feedforward sink

* fold sinks and cascodes
XMSFP FP FFT VSS VSS sg13_lv_nmos w=5.04u l=4u ng=8 as=1.714e-12 ad=1.714e-12 ps=10.76e-6 pd=10.76e-6 $ fan-out 1:2 from the twin sum, 20 um2, short enough for a fast mirror
XMSXP FP FIXT VSS VSS sg13_lv_nmos w=10.08u l=6u ng=16 as=3.427e-12 ad=3.427e-12 ps=20.84e-6 pd=20.84e-6 $ fixed part, carries the load current, wide for a low Vdsat, 60 um2 against 1/f
XMCP O1P VCN FP VSS sg13_lv_nmos w=2.52u l=2u ng=8 as=0.8568e-12 ad=0.8568e-12 ps=5.72e-6 pd=5.72e-6 $ W/L 12, leaves the fold node near 0.18 V
XMSFN FN FFT VSS VSS sg13_lv_nmos w=5.04u l=4u ng=8 as=1.714e-12 ad=1.714e-12 ps=10.76e-6 pd=10.76e-6 $ fan-out 1:2 from the twin sum, 20 um2, short enough for a fast mirror
XMSXN FN FIXT VSS VSS sg13_lv_nmos w=10.08u l=6u ng=16 as=3.427e-12 ad=3.427e-12 ps=20.84e-6 pd=20.84e-6 $ fixed part, carries the load current, wide for a low Vdsat, 60 um2 against 1/f
XMCN O1N VCN FN VSS sg13_lv_nmos w=2.52u l=2u ng=8 as=0.8568e-12 ad=0.8568e-12 ps=5.72e-6 pd=5.72e-6 $ W/L 12, leaves the fold node near 0.18 V

* first-stage loads in well 1
XML1P O1P PB1 VDD WELL1 sg13_lv_pmos w=7.872u l=6u ng=8 as=2.676e-12 ad=2.676e-12 ps=16.42e-6 pd=16.42e-6 $ gm/Id near 10, 47 um2 against 1/f
XML1N O1N PB1 VDD WELL1 sg13_lv_pmos w=7.872u l=6u ng=8 as=2.676e-12 ad=2.676e-12 ps=16.42e-6 pd=16.42e-6 $ gm/Id near 10, 47 um2 against 1/f

* second stage
XM2P OUTP O1P VSS VSS sg13_lv_nmos w=2.4u l=2u ng=16 as=0.816e-12 ad=0.816e-12 ps=5.48e-6 pd=5.48e-6 $ 16 level replicas, gm/Id near 11, short for a small Miller-node load
XML2P OUTP PD2 VDD WELL2 sg13_lv_pmos w=4.2u l=1.5u ng=8 as=1.428e-12 ad=1.428e-12 ps=9.08e-6 pd=9.08e-6 $ eight stage-2 diodes, gm/Id near 10, short for a fast mirror
XCCP OUTP ZP cap_cmim w=8.2u l=8.2u $ 0.1 pF for its 0.5 pF integrator
XRZP ZP O1P VSS rppd w=0.5u l=141u b=0 $ 73 kOhm, puts the zero near the output pole
XM2N OUTN O1N VSS VSS sg13_lv_nmos w=2.4u l=2u ng=16 as=0.816e-12 ad=0.816e-12 ps=5.48e-6 pd=5.48e-6 $ 16 level replicas, gm/Id near 11, short for a small Miller-node load
XML2N OUTN PD2 VDD WELL2 sg13_lv_pmos w=4.2u l=1.5u ng=8 as=1.428e-12 ad=1.428e-12 ps=9.08e-6 pd=9.08e-6 $ eight stage-2 diodes, gm/Id near 10, short for a fast mirror
XCCN OUTN ZN cap_cmim w=8.2u l=8.2u $ 0.1 pF for its 0.5 pF integrator
XRZN ZN O1N VSS rppd w=0.5u l=141u b=0 $ 73 kOhm, puts the zero near the output pole

* second-stage feedforward
XMT2P T2P O1P VSS VSS sg13_lv_nmos w=0.3u l=2u ng=2 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 $ eighth of M2
XMT2CP PD2 VC2 T2P VSS sg13_lv_nmos w=0.526u l=1u ng=2 as=0.1788e-12 ad=0.1788e-12 ps=1.732e-6 pd=1.732e-6 $ holds the twin drain at the output level
XMT2N T2N O1N VSS VSS sg13_lv_nmos w=0.3u l=2u ng=2 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 $ eighth of M2
XMT2CN PD2 VC2 T2N VSS sg13_lv_nmos w=0.526u l=1u ng=2 as=0.1788e-12 ad=0.1788e-12 ps=1.732e-6 pd=1.732e-6 $ holds the twin drain at the output level
XMD2P PD2 PD2 VDD WREF2 sg13_lv_pmos w=0.546u l=1.5u ng=1 as=0.1856e-12 ad=0.1856e-12 ps=1.772e-6 pd=1.772e-6 $ eighth of a stage-2 load, 4% wider for the Vds differences of the mirror pair, well on its reference
XMD2N PD2 PD2 VDD WREF2 sg13_lv_pmos w=0.546u l=1.5u ng=1 as=0.1856e-12 ad=0.1856e-12 ps=1.772e-6 pd=1.772e-6 $ eighth of a stage-2 load, 4% wider for the Vds differences of the mirror pair, well on its reference

* replica bias
XMR1 FIXT VCM VDD VDD sg13_lv_pmos w=0.171u l=9u ng=1 as=0.05814e-12 ad=0.05814e-12 ps=1.022e-6 pd=1.022e-6 $ input replica, an eighth
XMFXC FIXT VCN FIXD VSS sg13_lv_nmos w=0.315u l=2u ng=1 as=0.1071e-12 ad=0.1071e-12 ps=1.31e-6 pd=1.31e-6 $ eighth of a fold cascode
XMFXD FIXD FIXT VSS VSS sg13_lv_nmos w=1.26u l=6u ng=2 as=0.4284e-12 ad=0.4284e-12 ps=3.2e-6 pd=3.2e-6 $ eighth of a fixed sink
XMPBM PBD FIXT VSS VSS sg13_lv_nmos w=1.26u l=6u ng=2 as=0.4284e-12 ad=0.4284e-12 ps=3.2e-6 pd=3.2e-6 $ copy of MFXD
XMPBC PB1 VCN PBD VSS sg13_lv_nmos w=0.315u l=2u ng=1 as=0.1071e-12 ad=0.1071e-12 ps=1.31e-6 pd=1.31e-6 $ eighth of a fold cascode
XMPB1 PB1 PB1 VDD WREF1 sg13_lv_pmos w=1.008u l=6u ng=1 as=0.3427e-12 ad=0.3427e-12 ps=2.696e-6 pd=2.696e-6 $ eighth of a stage-1 load, 2.4% wider for the load's larger Vsd
XMR3 VC2 VCM VDD VDD sg13_lv_pmos w=0.171u l=9u ng=1 as=0.05814e-12 ad=0.05814e-12 ps=1.022e-6 pd=1.022e-6 $ input replica, an eighth
XMLV2 VC2 VC2 LVL1 VSS sg13_lv_nmos w=0.263u l=1u ng=1 as=0.08942e-12 ad=0.08942e-12 ps=1.206e-6 pd=1.206e-6 $ copy of a twin cascode finger at the same density
XMLV1 LVL1 LVL1 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ one M2 finger, sets the stage-1 target

* cascode gate
XMR4 VCN VCM VDD VDD sg13_lv_pmos w=0.171u l=9u ng=1 as=0.05814e-12 ad=0.05814e-12 ps=1.022e-6 pd=1.022e-6 $ input replica, an eighth
XMCT VCN VCN VCF VSS sg13_lv_nmos w=0.315u l=2u ng=1 as=0.1071e-12 ad=0.1071e-12 ps=1.31e-6 pd=1.31e-6 $ one fold-cascode finger at its density
XMFOL VDD LVL1 VCF VSS sg13_lv_nmos w=1.05u l=1u ng=2 as=0.357e-12 ad=0.357e-12 ps=2.78e-6 pd=2.78e-6 $ weak inversion, puts VCF (the fold level) about 0.2 V under the stage-1 target
XMFSK VCF FIXT VSS VSS sg13_lv_nmos w=2.52u l=6u ng=4 as=0.8568e-12 ad=0.8568e-12 ps=5.72e-6 pd=5.72e-6 $ twice MFXD, sinks MR4 and the follower

* well references
XMIB IBN IBN VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6 $ narrow, keeps the pin near 0.47 V
XMW1 WREF1 IBN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 $ half of MIB
XRW1 VDD WREF1 VSS rppd w=0.5u l=384u b=0 $ well reference 0.1 V below VDD
XMW2 WREF2 IBN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 $ half of MIB
XRW2 VDD WREF2 VSS rppd w=0.5u l=384u b=0 $ well reference 0.1 V below VDD

* stage 1 CM detector
XCS1P O1P WELL1 cap_cmim w=6u l=6u $ sense
XCR1P RA1P RB1P cap_cmim w=4.2u l=4.2u $ refresh, half the sense cap
XSA1P RA1P P1 LVL1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSB1P RB1P P1B WREF1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSC1P RA1P P1B O1P VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSD1P RB1P P1 WELL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XCS1N O1N WELL1 cap_cmim w=6u l=6u $ sense
XCR1N RA1N RB1N cap_cmim w=4.2u l=4.2u $ refresh, half the sense cap
XSA1N RA1N P1 LVL1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSB1N RB1N P1B WREF1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSC1N RA1N P1B O1N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSD1N RB1N P1 WELL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch

* stage 2 CM detector
XCS2P OUTP WELL2 cap_cmim w=6u l=6u $ sense
XCR2P RA2P RB2P cap_cmim w=4.2u l=4.2u $ refresh, half the sense cap
XSA2P RA2P P1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSB2P RB2P P1B WREF2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSC2P RA2P P1B OUTP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSD2P RB2P P1 WELL2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XCS2N OUTN WELL2 cap_cmim w=6u l=6u $ sense
XCR2N RA2N RB2N cap_cmim w=4.2u l=4.2u $ refresh, half the sense cap
XSA2N RA2N P1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSB2N RB2N P1B WREF2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSC2N RA2N P1B OUTN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSD2N RB2N P1 WELL2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch

* precharge
XSR1P O1P RST LVL1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSR2P OUTP RST VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSR1N O1N RST LVL1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSR2N OUTN RST VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSW1 WELL1 RSTB WREF1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch
XSW2 WELL2 RSTB WREF2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ minimum switch

.ends loris_ota2
