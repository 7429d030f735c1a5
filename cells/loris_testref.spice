* loris_testref: test-input ladder across the references
.subckt loris_testref VDD VSS VREFP VREFN TEST TAPH TAPM TAPL

* four equal rppd segments, 25 kOhm each
xr_1 VREFP TAPH VSS rppd w=1u l=48u b=1 $ 25 kOhm for 4 uA over 0.4 V, 1 um wide for ratio matching
xr_2 TAPH TAPM VSS rppd w=1u l=48u b=1 $ matches xr_1
xr_3 TAPM TAPL VSS rppd w=1u l=48u b=1 $ matches xr_1
xr_4 TAPL ladder_low VSS rppd w=1u l=48u b=1 $ matches xr_1

* The ladder is switched at its VREFN end only. A switch at 0.55 V has too little gate drive at
* ss_cold to stay small against 25 kOhm, and with the low end open no current flows anyway.
XMS ladder_low TEST VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=9.36u pd=4.76u $ about 150 Ohm at ss_cold, 0.15% of the ladder
.ends loris_testref
