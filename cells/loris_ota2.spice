* loris_ota2: integrator 2 OTA, the OTA1 topology at a tenth of its width
.subckt loris_ota2 VDD VSS INP INN OUTP OUTN VCM IBN P1 P1B RST RSTB

* input pair
XMINP FP INP VDD VDD sg13_lv_pmos w=1.3u l=9u ng=2 as=0.442e-12 ad=0.442e-12 ps=3.96e-6 pd=3.96e-6 $ 1.7 uA at tt, a tenth of OTA1's
XMINN FN INN VDD VDD sg13_lv_pmos w=1.3u l=9u ng=2 as=0.442e-12 ad=0.442e-12 ps=3.96e-6 pd=3.96e-6 $ 1.7 uA at tt

* feedforward twins and their diodes
XMTWP TWIN INP VDD VDD sg13_lv_pmos w=0.65u l=9u ng=1 as=0.221e-12 ad=0.221e-12 ps=1.98e-6 pd=1.98e-6 $ half an input device, so each sink has fan-out 1:2 from its diode
XMTWN TWIN INN VDD VDD sg13_lv_pmos w=0.65u l=9u ng=1 as=0.221e-12 ad=0.221e-12 ps=1.98e-6 pd=1.98e-6 $ half an input device
XMFFDP TWIN TWIN VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1 as=0.408e-12 ad=0.408e-12 ps=3.08e-6 pd=3.08e-6 $ half a feedforward sink
XMFFDN TWIN TWIN VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1 as=0.408e-12 ad=0.408e-12 ps=3.08e-6 pd=3.08e-6 $ half a feedforward sink

* fold sinks and cascodes
* The fixed sinks and the loads run at half OTA1's length. Integrator 2's noise is shaped by the
* loop, so their 1/f noise does not need OTA1's area.
XMSFP FP TWIN VSS VSS sg13_lv_nmos w=2.4u l=4u ng=2 as=0.816e-12 ad=0.816e-12 ps=6.16e-6 pd=6.16e-6 $ cancels the input device's current, OTA1's current density
XMSXP FP FIXED VSS VSS sg13_lv_nmos w=3.6u l=6u ng=4 as=1.224e-12 ad=1.224e-12 ps=9.92e-6 pd=9.92e-6 $ carries the load current, OTA1's current density at half its length
XMCP O1P VCN FP VSS sg13_lv_nmos w=6u l=2.5u ng=2 as=2.04e-12 ad=2.04e-12 ps=13.36e-6 pd=13.36e-6 $ OTA1's current density
XMSFN FN TWIN VSS VSS sg13_lv_nmos w=2.4u l=4u ng=2 as=0.816e-12 ad=0.816e-12 ps=6.16e-6 pd=6.16e-6 $ cancels the input device's current
XMSXN FN FIXED VSS VSS sg13_lv_nmos w=3.6u l=6u ng=4 as=1.224e-12 ad=1.224e-12 ps=9.92e-6 pd=9.92e-6 $ carries the load current
XMCN O1N VCN FN VSS sg13_lv_nmos w=6u l=2.5u ng=2 as=2.04e-12 ad=2.04e-12 ps=13.36e-6 pd=13.36e-6 $ OTA1's current density

* first-stage loads in well 1
XML1P O1P PB1 VDD WELL1 sg13_lv_pmos w=7.5u l=6u ng=2 as=2.55e-12 ad=2.55e-12 ps=16.36e-6 pd=16.36e-6 $ gm/Id near 10, OTA1's current density at half its length
XML1N O1N PB1 VDD WELL1 sg13_lv_pmos w=7.5u l=6u ng=2 as=2.55e-12 ad=2.55e-12 ps=16.36e-6 pd=16.36e-6 $ gm/Id near 10

* second stage
XM2P OUTP O1P VSS VSS sg13_hv_nmos w=19.2u l=1u ng=2 as=6.528e-12 ad=6.528e-12 ps=39.76e-6 pd=39.76e-6 $ two level fingers, 2 uA, lifts the stage-1 level as in OTA1
XML2P OUTP PD2 VDD WELL2 sg13_lv_pmos w=2.59u l=1.5u ng=1 as=0.8806e-12 ad=0.8806e-12 ps=5.86e-6 pd=5.86e-6 $ gm/Id near 10, a finger twice a diode's as in OTA1
XM2N OUTN O1N VSS VSS sg13_hv_nmos w=19.2u l=1u ng=2 as=6.528e-12 ad=6.528e-12 ps=39.76e-6 pd=39.76e-6 $ two level fingers
XML2N OUTN PD2 VDD WELL2 sg13_lv_pmos w=2.59u l=1.5u ng=1 as=0.8806e-12 ad=0.8806e-12 ps=5.86e-6 pd=5.86e-6 $ gm/Id near 10

* compensation into the fold nodes, no nulling resistor
XCCP OUTP FP cap_cmim w=10u l=10u $ 0.15 pF
XCCN OUTN FN cap_cmim w=10u l=10u $ 0.15 pF

* second-stage feedforward
XMT2P T2P O1P VSS VSS sg13_hv_nmos w=9.6u l=1u ng=1 as=3.264e-12 ad=3.264e-12 ps=19.88e-6 pd=19.88e-6 $ one M2 finger
XMT2CP PD2 VC2 T2P VSS sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544e-12 ad=0.544e-12 ps=3.88e-6 pd=3.88e-6 $ holds the twin drain at the output level
XMT2N T2N O1N VSS VSS sg13_hv_nmos w=9.6u l=1u ng=1 as=3.264e-12 ad=3.264e-12 ps=19.88e-6 pd=19.88e-6 $ one M2 finger
XMT2CN PD2 VC2 T2N VSS sg13_lv_nmos w=1.6u l=1u ng=1 as=0.544e-12 ad=0.544e-12 ps=3.88e-6 pd=3.88e-6 $ holds the twin drain at the output level
XMD2P PD2 PD2 VDD WREF2 sg13_lv_pmos w=1.236u l=1.5u ng=1 as=0.4202e-12 ad=0.4202e-12 ps=3.152e-6 pd=3.152e-6 $ half a stage-2 load less 4.6%, trimmed to centre the stage-2 level over the corners
XMD2N PD2 PD2 VDD WREF2 sg13_lv_pmos w=1.236u l=1.5u ng=1 as=0.4202e-12 ad=0.4202e-12 ps=3.152e-6 pd=3.152e-6 $ half a stage-2 load less 4.6%

* replica bias, every branch an input replica with its gate on VCM
XMR1 FIXED VCM VDD VDD sg13_lv_pmos w=0.65u l=9u ng=1 as=0.221e-12 ad=0.221e-12 ps=1.98e-6 pd=1.98e-6 $ one input finger, a narrower one runs 9% denser
XMFXD FIXED FIXED VSS VSS sg13_lv_nmos w=1.8u l=6u ng=2 as=0.612e-12 ad=0.612e-12 ps=4.96e-6 pd=4.96e-6 $ two fixed-sink fingers
XMPBM PBD FIXED VSS VSS sg13_lv_nmos w=1.8u l=6u ng=2 as=0.612e-12 ad=0.612e-12 ps=4.96e-6 pd=4.96e-6 $ two fixed-sink fingers, drain held at the fold level like the sinks
XMPBC PBX VCN PBD VSS sg13_lv_nmos w=3u l=2.5u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ one fold-cascode finger
* MPBS keeps the load gate voltage, 0.28 V above the first-stage output at ff_hot, off the replica
* cascode's drain. Without it the drain conductance put PBD 8.4 mV above the fold nodes.
XMPBS PB1 VLS PBX VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ source follows LVX, the first-stage level
XMPB1 PB1 PB1 VDD WREF1 sg13_lv_pmos w=3.75u l=6u ng=1 as=1.275e-12 ad=1.275e-12 ps=8.18e-6 pd=8.18e-6 $ one stage-1 load finger

* stage-1 level: one M2 finger fed by its own replica, nothing stacked on it
XMR3 LVL1 VCM VDD VDD sg13_lv_pmos w=0.8128u l=9u ng=1 as=0.2764e-12 ad=0.2764e-12 ps=2.306e-6 pd=2.306e-6 $ 1 uA, one M2 finger's share
XMLV1 LVL1 LVL1 VSS VSS sg13_hv_nmos w=9.6u l=1u ng=1 as=3.264e-12 ad=3.264e-12 ps=19.88e-6 pd=19.88e-6 $ one M2 finger, sets the stage-1 target

* holding gate: a copy of the stage-1 level with a follower's Vgs on top
* At ss_cold the load gate sits 87 mV below the first-stage output, so MR6 starves and MPBS just
* conducts. PBD then reads 2.7 mV low, 0.3 mV lower than without MPBS.
XMR6 VLS VCM VDD VDD sg13_lv_pmos w=0.2032u l=9u ng=1 as=0.06909e-12 ad=0.06909e-12 ps=1.086e-6 pd=1.086e-6 $ 0.4 uA at ff_hot; 30 mV at PBX moves PBD only 1 mV
XMLS VLS VLS LVX VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 $ MPBS's density
XMLV2 LVX LVX VSS VSS sg13_hv_nmos w=2.88u l=1u ng=1 as=0.9792e-12 ad=0.9792e-12 ps=7.44e-6 pd=7.44e-6 $ an M2 finger's density

* cascode gates
XMR4 VCN VCM VDD VDD sg13_lv_pmos w=0.65u l=9u ng=1 as=0.221e-12 ad=0.221e-12 ps=1.98e-6 pd=1.98e-6 $ a twin's copy
XMCT VCN VCN FOLD VSS sg13_lv_nmos w=3u l=2.5u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ half a fold cascode
XMFT FOLD FOLD VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1 as=0.408e-12 ad=0.408e-12 ps=3.08e-6 pd=3.08e-6 $ a feedforward diode's copy, so the fold nodes sit at the diodes' voltage
XMR5 VC2 VCM VDD VDD sg13_lv_pmos w=0.2032u l=9u ng=1 as=0.06909e-12 ad=0.06909e-12 ps=1.086e-6 pd=1.086e-6 $ 0.3 uA
XMC2T VC2 VC2 VCM VSS sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136e-12 ad=0.136e-12 ps=1.48e-6 pd=1.48e-6 $ a twin cascode's density, so the twin drains sit at VCM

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
