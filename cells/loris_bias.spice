* loris_bias: beta-multiplier bias with start-up and ready flag
.subckt loris_bias VDD VSS IBN1 IBN2 READY

* pmos mirror
XP3A VP VP VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 $ unit of 1 uA, Vsd,sat near 0.1 V, long L for output resistance
XP3B VP VP VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 $ unit
XP3C VP VP VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 $ unit
XP4A VC VP VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 $ unit
XP4B VC VP VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 $ unit
XP4C VC VP VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 $ unit

* nmos pair and resistor
XN1 VN VN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ 3 uA in moderate inversion
XN2A D2 VN NR VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ copy of XN1, four give K = 4
XN2B D2 VN NR VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ copy of XN1
XN2C D2 VN NR VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ copy of XN1
XN2D D2 VN NR VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ copy of XN1
XR1 NR VSS VSS rppd w=0.5u l=39u b=0 $ about 20 kOhm for 3 uA at tt

* The XN2 drain must follow VN. Without the cascodes its Vds tracks VDD, and DIBL alone moved
* the current by 28% between 0.7 and 1.2 V.
XC1 VC VC VN VSS sg13_lv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ narrow, so the XN1 branch runs out of headroom before the XN2 branch
XC2 VP VC D2 VSS sg13_lv_nmos w=1u l=2u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ same size as XC1, so D2 sits at VN

* outputs
XP5A IBN1 VP VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 $ unit, two give 2 uA into OTA1
XP5B IBN1 VP VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 $ unit
XP6 IBN2 VP VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72e-12 ad=2.72e-12 ps=16.68e-6 pd=16.68e-6 $ unit, 1 uA into OTA2

* start-up
* NX is held high by a weak pull-up until a copy of the core current pulls it low. While NX is
* high the injector pulls VP down. At ss_cold the core stays in the zero state without it.
XPU1 NX VSS PU1 VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98e-6 pd=0.98e-6 $ three in series give about 0.1 uA
XPU2 PU1 VSS PU2 VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98e-6 pd=0.98e-6 $ series pull-up
XPU3 PU2 VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98e-6 pd=0.98e-6 $ series pull-up
XND NX VN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=1.7e-13 ad=1.7e-13 ps=2.68e-6 pd=2.68e-6 $ 1/8 of XN1, 3 to 5x the pull-up over the corners
XNS VP NX VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=1.7e-13 ad=1.7e-13 ps=2.68e-6 pd=2.68e-6 $ injector, long L limits the kick

* ready flag
* A quarter-unit replica of the XP4 branch with a long cascode diode sits 70 mV or more higher
* than VC, so its PMOS leaves triode only after XP4 has. NY falls once the replica current
* reaches 0.88 of the XP3 copy, which puts the READY edge at 91 to 97% of the final current.
XQ QT VP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ quarter unit copy of XP4
XCQ QT QT QN VSS sg13_lv_nmos w=0.5u l=50u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.34e-6 pd=1.34e-6 $ long L lifts QT 70 to 200 mV above VC
XNQ QN QN VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-6 pd=2.68e-6 $ replica diode, sets QN
XPY NY VP VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-6 pd=4.68e-6 $ same as XQ
XNY NY QN VSS VSS sg13_lv_nmos w=1.14u l=4u ng=1 as=3.9e-13 ad=3.9e-13 ps=2.96e-6 pd=2.96e-6 $ 1.14x XNQ, trips at a replica ratio of 0.88
XRDY READY NX NY VDD VSS sg13g2_nor2_1

.ends
