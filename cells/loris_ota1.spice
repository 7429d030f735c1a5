* loris_ota1: integrator 1 OTA, tailless two-stage with bulk-driven CM control
.subckt loris_ota1 VDD VSS INP INN OUTP OUTN VCM IBN P1 P1B RST RSTB

* input pair
XMINP FP INP VDD VDD sg13_lv_pmos w=13u l=9u ng=8 as=4.42e-12 ad=4.42e-12 ps=26.68e-6 pd=26.68e-6 $ 16 uA at Vsg 0.85 V, 117 um2 against 1/f
XMINN FN INN VDD VDD sg13_lv_pmos w=13u l=9u ng=8 as=4.42e-12 ad=4.42e-12 ps=26.68e-6 pd=26.68e-6 $ 16 uA at Vsg 0.85 V, 117 um2 against 1/f

* feedforward twins and their diodes
XMTWP TWIN INP VDD VDD sg13_lv_pmos w=6.5u l=9u ng=4 as=2.21e-12 ad=2.21e-12 ps=13.68e-6 pd=13.68e-6 $ half an input device, so each sink has fan-out 1:2 from its diode
XMTWN TWIN INN VDD VDD sg13_lv_pmos w=6.5u l=9u ng=4 as=2.21e-12 ad=2.21e-12 ps=13.68e-6 pd=13.68e-6 $ half an input device
* The diodes need no cascode: the fold nodes are held at a sink diode's voltage, so twin and sink
* drains already sit at the same level.
XMFFDP TWIN TWIN VSS VSS sg13_lv_nmos w=12u l=4u ng=4 as=4.08e-12 ad=4.08e-12 ps=26.72e-6 pd=26.72e-6 $ half a feedforward sink
XMFFDN TWIN TWIN VSS VSS sg13_lv_nmos w=12u l=4u ng=4 as=4.08e-12 ad=4.08e-12 ps=26.72e-6 pd=26.72e-6 $ half a feedforward sink

* fold sinks and cascodes
* Sinks run at 2.7 uA a square (gm/Id near 10), where Vgs clears vdsat by 90 mV at 85 C and
* leaves the cascode as much. The feedforward mirror's pole (L 4 um) must stay
* well above the loop's crossover, or its lag turns the cancelled common-mode current into gain
* through Ci1.
XMSFP FP TWIN VSS VSS sg13_lv_nmos w=24u l=4u ng=8 as=8.16e-12 ad=8.16e-12 ps=53.44e-6 pd=53.44e-6 $ cancels the input device's current, 96 um2 against 1/f
XMSXP FP FIXED VSS VSS sg13_lv_nmos w=72u l=12u ng=8 as=24.48e-12 ad=24.48e-12 ps=149.4e-6 pd=149.4e-6 $ carries the load current, 864 um2 against 1/f
XMCP O1P VCN FP VSS sg13_lv_nmos w=60u l=2.5u ng=8 as=20.4e-12 ad=20.4e-12 ps=125.4e-6 pd=125.4e-6 $ W/L 24, vdsat 0.15 V at 85 C
XMSFN FN TWIN VSS VSS sg13_lv_nmos w=24u l=4u ng=8 as=8.16e-12 ad=8.16e-12 ps=53.44e-6 pd=53.44e-6 $ cancels the input device's current
XMSXN FN FIXED VSS VSS sg13_lv_nmos w=72u l=12u ng=8 as=24.48e-12 ad=24.48e-12 ps=149.4e-6 pd=149.4e-6 $ carries the load current
XMCN O1N VCN FN VSS sg13_lv_nmos w=60u l=2.5u ng=8 as=20.4e-12 ad=20.4e-12 ps=125.4e-6 pd=125.4e-6 $ W/L 24

* first-stage loads in well 1
XML1P O1P PB1 VDD WELL1 sg13_lv_pmos w=150u l=12u ng=16 as=51e-12 ad=51e-12 ps=300.7e-6 pd=300.7e-6 $ gm/Id near 10, long against 1/f
XML1N O1N PB1 VDD WELL1 sg13_lv_pmos w=150u l=12u ng=16 as=51e-12 ad=51e-12 ps=300.7e-6 pd=300.7e-6 $ gm/Id near 10, long against 1/f

* second stage
* Thick-oxide M2 lifts the first-stage level to 0.52 to 0.69 V, which leaves room for the sink and
* the cascode at 85 C. It runs near weak inversion so it stays saturated at 0.2 V out.
XM2P OUTP O1P VSS VSS sg13_hv_nmos w=192u l=1u ng=16 as=65.28e-12 ad=65.28e-12 ps=394.9e-6 pd=394.9e-6 $ 16 level fingers, 20 uA, Vdsat 0.13 V at 85 C
XML2P OUTP PD2 VDD WELL2 sg13_lv_pmos w=25.9u l=1.5u ng=8 as=8.806e-12 ad=8.806e-12 ps=52.48e-6 pd=52.48e-6 $ four stage-2 diodes, gm/Id near 10, short for a fast mirror
XM2N OUTN O1N VSS VSS sg13_hv_nmos w=192u l=1u ng=16 as=65.28e-12 ad=65.28e-12 ps=394.9e-6 pd=394.9e-6 $ 16 level fingers
XML2N OUTN PD2 VDD WELL2 sg13_lv_pmos w=25.9u l=1.5u ng=8 as=8.806e-12 ad=8.806e-12 ps=52.48e-6 pd=52.48e-6 $ four stage-2 diodes

* compensation
* Each Miller capacitor returns to the low-impedance fold node, so the feedforward path through it
* ends in the cascode and no nulling resistor is needed.
XCCP OUTP FP cap_cmim w=27.1u l=27.1u $ 1.1 pF, 55 degrees or more in both phases over the corners as drawn
XCCN OUTN FN cap_cmim w=27.1u l=27.1u $ 1.1 pF

* second-stage feedforward
XMT2P T2P O1P VSS VSS sg13_hv_nmos w=96u l=1u ng=8 as=32.64e-12 ad=32.64e-12 ps=197.4e-6 pd=197.4e-6 $ eight M2 fingers, the area that 3 sigma of level needs
XMT2CP PD2 VC2 T2P VSS sg13_lv_nmos w=16u l=1u ng=8 as=5.44e-12 ad=5.44e-12 ps=37.44e-6 pd=37.44e-6 $ holds the twin drain at the output level
XMT2N T2N O1N VSS VSS sg13_hv_nmos w=96u l=1u ng=8 as=32.64e-12 ad=32.64e-12 ps=197.4e-6 pd=197.4e-6 $ eight M2 fingers
XMT2CN PD2 VC2 T2N VSS sg13_lv_nmos w=16u l=1u ng=8 as=5.44e-12 ad=5.44e-12 ps=37.44e-6 pd=37.44e-6 $ holds the twin drain at the output level
XMD2P PD2 PD2 VDD WREF2 sg13_lv_pmos w=12.48u l=1.5u ng=8 as=4.243e-12 ad=4.243e-12 ps=30.4e-6 pd=30.4e-6 $ half a stage-2 load, trimmed 4% for the mirror's Vds difference
XMD2N PD2 PD2 VDD WREF2 sg13_lv_pmos w=12.48u l=1.5u ng=8 as=4.243e-12 ad=4.243e-12 ps=30.4e-6 pd=30.4e-6 $ half a stage-2 load

* replica bias, every branch an input replica with its gate on VCM
XMR1 FIXED VCM VDD VDD sg13_lv_pmos w=3.25u l=9u ng=2 as=1.105e-12 ad=1.105e-12 ps=7.86e-6 pd=7.86e-6 $ a quarter of an input device, 4 uA, enough to charge the fixed-sink gates within the reset
XMFXD FIXED FIXED VSS VSS sg13_lv_nmos w=18u l=12u ng=2 as=6.12e-12 ad=6.12e-12 ps=37.36e-6 pd=37.36e-6 $ two fixed-sink fingers
XMPBM PBD FIXED VSS VSS sg13_lv_nmos w=36u l=12u ng=4 as=12.24e-12 ad=12.24e-12 ps=74.72e-6 pd=74.72e-6 $ four fixed-sink fingers, drain held at the fold level like the sinks
XMPBC PB1 VCN PBD VSS sg13_lv_nmos w=30u l=2.5u ng=4 as=10.2e-12 ad=10.2e-12 ps=62.72e-6 pd=62.72e-6 $ four fold-cascode fingers
XMPB1 PB1 PB1 VDD WREF1 sg13_lv_pmos w=75u l=12u ng=8 as=25.5e-12 ad=25.5e-12 ps=155.4e-6 pd=155.4e-6 $ half a stage-1 load; 8 uA charges the 30 pF of load gates within the reset

* stage-1 level: four M2 fingers fed by their own replica, nothing stacked on it
* It also precharges both first-stage outputs, with the second stage's Miller load, within the reset.
XMR3 LVL1 VCM VDD VDD sg13_lv_pmos w=4.064u l=9u ng=4 as=1.382e-12 ad=1.382e-12 ps=10.85e-6 pd=10.85e-6 $ 5 uA, four M2 fingers' share
XMLV1 LVL1 LVL1 VSS VSS sg13_hv_nmos w=48u l=1u ng=4 as=16.32e-12 ad=16.32e-12 ps=98.72e-6 pd=98.72e-6 $ four M2 fingers, sets the stage-1 target

* cascode gates
* VCN is a cascode diode stacked on a feedforward diode, all of the same finger width as the devices
* they copy, so the fold nodes sit at the twin diodes' voltage at every corner.
XMR4 VCN VCM VDD VDD sg13_lv_pmos w=6.5u l=9u ng=4 as=2.21e-12 ad=2.21e-12 ps=13.68e-6 pd=13.68e-6 $ a twin's copy
XMCT VCN VCN FOLD VSS sg13_lv_nmos w=30u l=2.5u ng=4 as=10.2e-12 ad=10.2e-12 ps=62.72e-6 pd=62.72e-6 $ half a fold cascode
XMFT FOLD FOLD VSS VSS sg13_lv_nmos w=12u l=4u ng=4 as=4.08e-12 ad=4.08e-12 ps=26.72e-6 pd=26.72e-6 $ a feedforward diode's copy, so the fold nodes sit at the diodes' voltage
XMR5 VC2 VCM VDD VDD sg13_lv_pmos w=1.016u l=9u ng=1 as=0.345e-12 ad=0.345e-12 ps=2.71e-6 pd=2.71e-6 $ 1.25 uA
XMC2T VC2 VC2 VCM VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ copy of a twin cascode, so the twin drains sit at VCM

* well references
XMIB IBN IBN VSS VSS sg13_lv_nmos w=1.7u l=10u ng=1 as=0.578e-12 ad=0.578e-12 ps=4.08e-6 pd=4.08e-6 $ narrow, keeps the pin near 0.47 V
XMW1 WREF1 IBN VSS VSS sg13_lv_nmos w=0.85u l=10u ng=1 as=0.289e-12 ad=0.289e-12 ps=2.38e-6 pd=2.38e-6 $ half of MIB
XRW1 VDD WREF1 VSS rppd w=0.5u l=192u b=0 $ well reference 0.1 V below VDD
XMW2 WREF2 IBN VSS VSS sg13_lv_nmos w=0.85u l=10u ng=1 as=0.289e-12 ad=0.289e-12 ps=2.38e-6 pd=2.38e-6 $ half of MIB
XRW2 VDD WREF2 VSS rppd w=0.5u l=192u b=0 $ well reference 0.1 V below VDD

* stage 1 CM detector
* Its level side sits at 0.5 to 0.75 V, where an NMOS alone is too weak at ss and -40 C, so those
* switches are transmission gates.
XCS1P O1P WELL1 cap_cmim w=8u l=8u $ sense
XCR1P RA1P RB1P cap_cmim w=5.6u l=5.6u $ refresh, half the sense cap
XSA1P RA1P P1 LVL1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSA1PP RA1P P1B LVL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSB1P RB1P P1B WREF1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC1P RA1P P1B O1P VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC1PP RA1P P1 O1P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSD1P RB1P P1 WELL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XCS1N O1N WELL1 cap_cmim w=8u l=8u $ sense
XCR1N RA1N RB1N cap_cmim w=5.6u l=5.6u $ refresh, half the sense cap
XSA1N RA1N P1 LVL1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSA1NP RA1N P1B LVL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSB1N RB1N P1B WREF1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC1N RA1N P1B O1N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC1NP RA1N P1 O1N VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSD1N RB1N P1 WELL1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6

* stage 2 CM detector
XCS2P OUTP WELL2 cap_cmim w=10u l=10u $ sense
XCR2P RA2P RB2P cap_cmim w=7u l=7u $ refresh, half the sense cap
XSA2P RA2P P1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSB2P RB2P P1B WREF2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC2P RA2P P1B OUTP VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSD2P RB2P P1 WELL2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XCS2N OUTN WELL2 cap_cmim w=10u l=10u $ sense
XCR2N RA2N RB2N cap_cmim w=7u l=7u $ refresh, half the sense cap
XSA2N RA2N P1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSB2N RB2N P1B WREF2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSC2N RA2N P1B OUTN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSD2N RB2N P1 WELL2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6

* precharge, the stage-1 side through transmission gates for the same reason
XSR1P O1P RST LVL1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
XSR1PP O1P RSTB LVL1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
XSR2P OUTP RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 $ low enough to keep the second stage's gain, and so the Miller load of the precharge, small
XSR1N O1N RST LVL1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
XSR1NP O1N RSTB LVL1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6
XSR2N OUTN RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
XSW1 WELL1 RSTB WREF1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6
XSW2 WELL2 RSTB WREF2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6

.ends loris_ota1
