* loris_ota2: integrator 2 OTA, the OTA1 topology at an eighth of its width
.subckt loris_ota2 VDD VSS INP INN OUTP OUTN VCM IBN P1 P1B RST RSTB

* input pair
XMINP FP INP VDD VDD sg13_lv_pmos w=1.625u l=9u ng=2 as=0.5525e-12 ad=0.5525e-12 ps=4.61e-6 pd=4.61e-6 $ 2 uA at Vsg 0.85 V, an eighth of OTA1's
XMINN FN INN VDD VDD sg13_lv_pmos w=1.625u l=9u ng=2 as=0.5525e-12 ad=0.5525e-12 ps=4.61e-6 pd=4.61e-6 $ 2 uA at Vsg 0.85 V

* feedforward twins and their diodes
XMTWP TWIN INP VDD VDD sg13_lv_pmos w=0.8125u l=9u ng=1 as=0.2762e-12 ad=0.2762e-12 ps=2.305e-6 pd=2.305e-6 $ half an input device, so each sink has fan-out 1:2 from its diode
XMTWN TWIN INN VDD VDD sg13_lv_pmos w=0.8125u l=9u ng=1 as=0.2762e-12 ad=0.2762e-12 ps=2.305e-6 pd=2.305e-6 $ half an input device
XMFFDP TWIN TWIN VSS VSS sg13_lv_nmos w=1.5u l=4u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6 $ half a feedforward sink
XMFFDN TWIN TWIN VSS VSS sg13_lv_nmos w=1.5u l=4u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6 $ half a feedforward sink

* fold sinks and cascodes
* The fixed sinks and the loads run at half OTA1's length. Integrator 2's noise is shaped by the
* loop, so their 1/f noise does not need OTA1's area.
XMSFP FP TWIN VSS VSS sg13_lv_nmos w=3u l=4u ng=2 as=1.02e-12 ad=1.02e-12 ps=7.36e-6 pd=7.36e-6 $ cancels the input device's current, OTA1's density
XMSXP FP FIXED VSS VSS sg13_lv_nmos w=4.5u l=6u ng=4 as=1.53e-12 ad=1.53e-12 ps=11.72e-6 pd=11.72e-6 $ carries the load current, OTA1's W/L at half its length
XMCP O1P VCN FP VSS sg13_lv_nmos w=7.5u l=2.5u ng=2 as=2.55e-12 ad=2.55e-12 ps=16.36e-6 pd=16.36e-6 $ W/L 3 a finger, OTA1's density
XMSFN FN TWIN VSS VSS sg13_lv_nmos w=3u l=4u ng=2 as=1.02e-12 ad=1.02e-12 ps=7.36e-6 pd=7.36e-6 $ cancels the input device's current
XMSXN FN FIXED VSS VSS sg13_lv_nmos w=4.5u l=6u ng=4 as=1.53e-12 ad=1.53e-12 ps=11.72e-6 pd=11.72e-6 $ carries the load current
XMCN O1N VCN FN VSS sg13_lv_nmos w=7.5u l=2.5u ng=2 as=2.55e-12 ad=2.55e-12 ps=16.36e-6 pd=16.36e-6 $ W/L 3 a finger

* first-stage loads in well 1
XML1P O1P PB1 VDD WELL1 sg13_lv_pmos w=9.375u l=6u ng=2 as=3.188e-12 ad=3.188e-12 ps=20.11e-6 pd=20.11e-6 $ gm/Id near 10, OTA1's W/L at half its length
XML1N O1N PB1 VDD WELL1 sg13_lv_pmos w=9.375u l=6u ng=2 as=3.188e-12 ad=3.188e-12 ps=20.11e-6 pd=20.11e-6 $ gm/Id near 10

* second stage
XM2P OUTP O1P VSS VSS sg13_hv_nmos w=24u l=1u ng=2 as=8.16e-12 ad=8.16e-12 ps=49.36e-6 pd=49.36e-6 $ two level fingers, 2.5 uA, lifts the stage-1 level as in OTA1
XML2P OUTP PD2 VDD WELL2 sg13_lv_pmos w=3.2375u l=1.5u ng=1 as=1.101e-12 ad=1.101e-12 ps=7.155e-6 pd=7.155e-6 $ OTA1's finger, gm/Id near 10
XM2N OUTN O1N VSS VSS sg13_hv_nmos w=24u l=1u ng=2 as=8.16e-12 ad=8.16e-12 ps=49.36e-6 pd=49.36e-6 $ two level fingers
XML2N OUTN PD2 VDD WELL2 sg13_lv_pmos w=3.2375u l=1.5u ng=1 as=1.101e-12 ad=1.101e-12 ps=7.155e-6 pd=7.155e-6 $ OTA1's finger

* compensation into the fold nodes, no nulling resistor
XCCP OUTP FP cap_cmim w=10u l=10u $ 0.15 pF
XCCN OUTN FN cap_cmim w=10u l=10u $ 0.15 pF

* second-stage feedforward
XMT2P T2P O1P VSS VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08e-12 ad=4.08e-12 ps=24.68e-6 pd=24.68e-6 $ one M2 finger
XMT2CP PD2 VC2 T2P VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ holds the twin drain at the output level
XMT2N T2N O1N VSS VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08e-12 ad=4.08e-12 ps=24.68e-6 pd=24.68e-6 $ one M2 finger
XMT2CN PD2 VC2 T2N VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ holds the twin drain at the output level
XMD2P PD2 PD2 VDD WREF2 sg13_lv_pmos w=1.56u l=1.5u ng=1 as=0.5304e-12 ad=0.5304e-12 ps=3.8e-6 pd=3.8e-6 $ OTA1's diode finger, so the load to diode ratio is OTA1's
XMD2N PD2 PD2 VDD WREF2 sg13_lv_pmos w=1.56u l=1.5u ng=1 as=0.5304e-12 ad=0.5304e-12 ps=3.8e-6 pd=3.8e-6 $ OTA1's diode finger

* replica bias, every branch an input replica with its gate on VCM
XMR1 FIXED VCM VDD VDD sg13_lv_pmos w=0.406u l=9u ng=1 as=0.138e-12 ad=0.138e-12 ps=1.492e-6 pd=1.492e-6 $ a quarter of an input device
XMFXD FIXED FIXED VSS VSS sg13_lv_nmos w=1.125u l=6u ng=1 as=0.3825e-12 ad=0.3825e-12 ps=2.93e-6 pd=2.93e-6 $ one fixed-sink finger
XMPBM PBD FIXED VSS VSS sg13_lv_nmos w=2.25u l=6u ng=2 as=0.765e-12 ad=0.765e-12 ps=5.86e-6 pd=5.86e-6 $ two fixed-sink fingers, drain held at the fold level like the sinks
XMPBC PB1 VCN PBD VSS sg13_lv_nmos w=3.75u l=2.5u ng=1 as=1.275e-12 ad=1.275e-12 ps=8.18e-6 pd=8.18e-6 $ one fold-cascode finger
XMPB1 PB1 PB1 VDD WREF1 sg13_lv_pmos w=4.6875u l=6u ng=1 as=1.594e-12 ad=1.594e-12 ps=10.05e-6 pd=10.05e-6 $ one stage-1 load finger

* stage-1 level: one M2 finger fed by its own replica, nothing stacked on it
XMR3 LVL1 VCM VDD VDD sg13_lv_pmos w=1.016u l=9u ng=1 as=0.3454e-12 ad=0.3454e-12 ps=2.712e-6 pd=2.712e-6 $ 1.25 uA, one M2 finger's share
XMLV1 LVL1 LVL1 VSS VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.08e-12 ad=4.08e-12 ps=24.68e-6 pd=24.68e-6 $ one M2 finger, sets the stage-1 target

* cascode gates
XMR4 VCN VCM VDD VDD sg13_lv_pmos w=0.8125u l=9u ng=1 as=0.2762e-12 ad=0.2762e-12 ps=2.305e-6 pd=2.305e-6 $ a twin's copy
XMCT VCN VCN FOLD VSS sg13_lv_nmos w=3.75u l=2.5u ng=1 as=1.275e-12 ad=1.275e-12 ps=8.18e-6 pd=8.18e-6 $ half a fold cascode
XMFT FOLD FOLD VSS VSS sg13_lv_nmos w=1.5u l=4u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6 $ a feedforward diode's copy, so the fold nodes sit at the diodes' voltage
XMR5 VC2 VCM VDD VDD sg13_lv_pmos w=0.254u l=9u ng=1 as=0.08636e-12 ad=0.08636e-12 ps=1.188e-6 pd=1.188e-6 $ 0.31 uA
XMC2T VC2 VC2 VCM VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ a twin cascode's density, so the twin drains sit at VCM

* well references
XMIB IBN IBN VSS VSS sg13_lv_nmos w=0.6u l=10u ng=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6 $ narrow, keeps the pin near 0.47 V
XMW1 WREF1 IBN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 $ half of MIB
XRW1 VDD WREF1 VSS rppd w=0.5u l=384u b=0 $ well reference 0.1 V below VDD
XMW2 WREF2 IBN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6 $ half of MIB
XRW2 VDD WREF2 VSS rppd w=0.5u l=384u b=0 $ well reference 0.1 V below VDD

* stage 1 CM detector
* The level side sits at 0.52 to 0.70 V, too high for a lone NMOS at ss and -40 C, so those switches
* are transmission gates.
XCS1P O1P WELL1 cap_cmim w=6u l=6u $ sense
XCR1P RA1P RB1P cap_cmim w=4.2u l=4.2u $ refresh, half the sense cap
XSA1P RA1P P1 LVL1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSA1PP RA1P P1B LVL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSB1P RB1P P1B WREF1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC1P RA1P P1B O1P VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC1PP RA1P P1 O1P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSD1P RB1P P1 WELL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XCS1N O1N WELL1 cap_cmim w=6u l=6u $ sense
XCR1N RA1N RB1N cap_cmim w=4.2u l=4.2u $ refresh, half the sense cap
XSA1N RA1N P1 LVL1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSA1NP RA1N P1B LVL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSB1N RB1N P1B WREF1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC1N RA1N P1B O1N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC1NP RA1N P1 O1N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSD1N RB1N P1 WELL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6

* stage 2 CM detector
XCS2P OUTP WELL2 cap_cmim w=6u l=6u $ sense
XCR2P RA2P RB2P cap_cmim w=4.2u l=4.2u $ refresh, half the sense cap
XSA2P RA2P P1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSB2P RB2P P1B WREF2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC2P RA2P P1B OUTP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSD2P RB2P P1 WELL2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XCS2N OUTN WELL2 cap_cmim w=6u l=6u $ sense
XCR2N RA2N RB2N cap_cmim w=4.2u l=4.2u $ refresh, half the sense cap
XSA2N RA2N P1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSB2N RB2N P1B WREF2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC2N RA2N P1B OUTN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSD2N RB2N P1 WELL2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6

* precharge, the stage-1 side through transmission gates
XSR1P O1P RST LVL1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6
XSR1PP O1P RSTB LVL1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6
XSR2P OUTP RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XSR1N O1N RST LVL1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6
XSR1NP O1N RSTB LVL1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102e-12 ad=0.102e-12 ps=1.28e-6 pd=1.28e-6
XSR2N OUTN RST VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
XSW1 WELL1 RSTB WREF1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSW2 WELL2 RSTB WREF2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6

.ends loris_ota2
