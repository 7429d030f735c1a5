# loris-monitor build and sign-off
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOG := build/signoff-logs

.PHONY: all loop loop-stop model model-readings-test test lock clean layout layout-rules layout-rules-test layout-png \
        layout-wiring layout-wiring-test gain-check crossings extracted merge-fingers-test overload \
        cosim ctrl-cosim-test ctrl-bench ctrl-flow spectrum-test model-test model-sweep datasheet-plots loop-ctrl

all: test

# whole loop at the typical corner, test mode at +half scale
# signoff sim exits non-zero while model_agreement has no value, so we judge the run by its own
# figures: the target fails only when the transient stops or its figures are missing.
LOOP_OUT := build/loop
loop: extracted
	@mkdir -p $(LOOP_OUT)
	@$(SIGNOFF) sim signoff/loris.toml loop_test --corner tt --samples 0 --out $(LOOP_OUT)/run \
	  > $(LOOP_OUT)/sim.log 2>&1; \
	log=$(LOOP_OUT)/run/spec/loop_test/tt/run.log; \
	summary=$$(grep '^loop_test tt: count=' $(LOOP_OUT)/sim.log); \
	if [ -z "$$summary" ]; then \
	  cat $(LOOP_OUT)/sim.log; grep -h 'loop run stopped\|timestep too small' $$log 2>/dev/null; \
	  echo "loop: the run gave no count"; exit 1; \
	fi; \
	for name in count density power_uw; do \
	  echo "$$summary" | grep -q "[ ,]$$name=" || { echo "loop: no $$name in: $$summary"; exit 1; }; \
	done; \
	echo "$$summary"

# Reproduction of the whole-loop simulator stop, outside CI: it passes only on a simulator that runs
# the deck through, and ngspice-45 stops at 0.44 us, while the supply ramps.
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STOP_OUT := build/loop_stop
loop-stop:
	@mkdir -p $(STOP_OUT)
	@models=$(KIT)/libs.tech/ngspice/models; \
	{ for lib in MOSlv:mos_tt_mismatch MOShv:mos_tt_mismatch RES:res_typ_mismatch CAP:cap_typ_mismatch \
	             HBT:hbt_typ_mismatch DIO:dio_tt; do \
	    echo ".lib $$models/corner$${lib%%:*}.lib $${lib#*:}"; done; \
	  echo ".include $$models/sg13g2_bondpad.lib"; \
	  echo ".include $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; } > $(STOP_OUT)/header.spice
	@{ echo "set num_threads=1"; echo "set ng_nomodcheck"; \
	  for model in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $(KIT)/libs.tech/ngspice/osdi/$$model.osdi"; done; \
	} > $(STOP_OUT)/.spiceinit
	@SPICE_USERINIT_DIR=$(STOP_OUT) ngspice -b tests/cases/loop_stop.sp > $(STOP_OUT)/run.log 2>&1; \
	grep -hi 'timestep too small\|loop_stop_' $(STOP_OUT)/run.log; \
	grep -q '^loop_stop_reached_end = 1' $(STOP_OUT)/run.log

# model bench at the typical corner: block characterisation into build/model/run/.../model.params,
# then the model's records
MODEL_OUT := build/model
model: extracted
	@mkdir -p $(MODEL_OUT)
	@$(SIGNOFF) sim signoff/loris.toml model --corner tt --samples 0 --out $(MODEL_OUT)/run \
	  > $(MODEL_OUT)/sim.log 2>&1; status=$$?; cat $(MODEL_OUT)/sim.log; exit $$status

# the characterisation's log readings on made-up logs of known answer and on broken ones
model-readings-test:
	@tclsh tests/cases/model_readings.tcl

# every configuration, then the open items; the drawn cells and their rule checks come first
test: spectrum-test model-test model-readings-test gain-check layout layout-rules-test layout-rules \
      layout-wiring-test layout-wiring merge-fingers-test extracted cosim ctrl-cosim-test
	@mkdir -p $(LOG)
	@passed=0; failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config > $(LOG)/$$name.log 2>&1; status=$$?; \
	  cat $(LOG)/$$name.log; \
	  verdict=$$(tail -n 1 $(LOG)/$$name.log); \
	  case "$$status:$$verdict" in \
	    "0:SIGNOFF PASS"*|"0:SIGNOFF OPEN"*) passed=$$((passed + 1)) ;; \
	    *) failed=$$((failed + 1)) ;; \
	  esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "signoff: $$passed passed, $$failed failed"; \
	test $$failed -eq 0 -a $$passed -gt 0

# the controller as d_cosim loads it beside a transistor loop
COSIM := build/cosim
CTRL_RTL := rtl/loris_ctrl.sv rtl/loris_ctrl_cosim.sv
cosim: $(COSIM)/loris_ctrl_cosim.vvp $(COSIM)/.spiceinit
$(COSIM)/loris_ctrl_cosim.vvp: $(CTRL_RTL)
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ $(CTRL_RTL)
$(COSIM)/.spiceinit:
	@mkdir -p $(COSIM)
	@echo "set num_threads=1" > $@

# the d_cosim view and its serial readout on ideal sources with a BS pattern of known count
ctrl-cosim-test: cosim
	@SPICE_USERINIT_DIR=$(COSIM) ngspice -b tests/cases/ctrl_cosim.sp > $(COSIM)/ctrl_cosim.log 2>&1; \
	grep -h '^serial_count = \|^ctrl readout: \|^ctrl_cosim: ' $(COSIM)/ctrl_cosim.log; \
	grep -q '^ctrl_cosim: pass' $(COSIM)/ctrl_cosim.log

# the controller's testbench and its stock flow, outside signoff
ctrl-bench:
	tclsh tests/ctrl/run.tcl build/ctrl
ctrl-flow:
	tclsh flow/loris_ctrl/run.tcl build/ctrl_flow

# spectrum.py on synthetic bitstreams of known SNDR and DR, and on bad input
TCLSH ?= tclsh
spectrum-test:
	@OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) tests/spectrum/test_spectrum.py build/spectrum_test

# the model on the ideal and realistic sets, its 1/f generator and bad parameter files (about 5 minutes)
model-test:
	@OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 PYTHON_EXE=$(PYTHON) $(TCLSH) tests/model/model_test.tcl build/model_test

# SNDR against input level for the datasheet, from one parameter file (7 to 12 minutes), outside CI
model-sweep:
	@test -n "$(PARAMS)" || { echo "model-sweep: give PARAMS=FILE"; exit 1; }
	@OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 PYTHON_EXE=$(PYTHON) $(TCLSH) model/run_sweep.tcl $(PARAMS) build/model_sweep

# Datasheet plots from one corner's model parameters (a model bench run folder's model.params),
# outside CI: the -3 dBFS record with its integrator outputs, the level sweep, then the PNG files.
# PLOT_PYTHON needs matplotlib; LABEL names the run and the source of the parameters.
PLOT_PYTHON ?= python3
PLOTS := build/datasheet_plots
datasheet-plots:
	@test -n "$(PARAMS)" -a -n "$(LABEL)" || { echo "datasheet-plots: give PARAMS=FILE and LABEL=TEXT"; exit 1; }
	@mkdir -p $(PLOTS)
	iverilog -g2012 -o $(PLOTS)/record.vvp model/loris_modulator.sv model/loris_record.sv
	vvp -n $(PLOTS)/record.vvp +params=$(PARAMS) +seed=1 +input=sine +level_dbfs=-3 +freq_hz=500 \
	  +samples=131072 +bits=$(PLOTS)/sine.bits +states=$(PLOTS)/states.txt > $(PLOTS)/record.log
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 PYTHON_EXE=$(PYTHON) $(TCLSH) model/run_sweep.tcl $(PARAMS) \
	  $(PLOTS)/sweep > $(PLOTS)/sweep.txt
	cat $(PLOTS)/sweep.txt
	$(PLOT_PYTHON) doc/plots.py --bits $(PLOTS)/sine.bits --states $(PLOTS)/states.txt \
	  --sweep $(PLOTS)/sweep.txt --label "$(LABEL)"

# the gain benches' readings on amplifiers of known gain
gain-check:
	@mkdir -p build
	@for ota in ota1 ota2; do \
	  ngspice -b tests/cases/$${ota}_gain_known.sp > build/$${ota}_gain_known.log 2>&1; \
	  grep -h 'gain_min_db\|known_gain_error_db\|_gain_known:' build/$${ota}_gain_known.log; \
	  grep -q "^$${ota}_gain_known: pass" build/$${ota}_gain_known.log || exit 1; \
	done

# drawn cells, written to build/layout by Magic in batch mode
MAGIC ?= magic
KLAYOUT ?= klayout
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := loris_int1_sc loris_ota1 loris_int1
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUT_GDS) build/layout/loris_int1.lvs.spice

# one Magic run draws every cell; Magic leaves layers off the rppd resistors, so we add them
$(LAYOUT_GDS) &: layout/loris_int1.tcl layout/loris_ota1.tcl layout/mend_rppd.py
	@mkdir -p build/layout && rm -f $(LAYOUT_GDS)
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/loris_int1.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	@for cell in $(LAYOUT_CELLS); do \
	  grep -q "^$$cell: " build/layout/magic.log || { tail -n 20 build/layout/magic.log; exit 1; }; \
	done
	@for gds in $(LAYOUT_GDS); do $(PYTHON) layout/mend_rppd.py $$gds || exit 1; done

# LVS compares the drawn loris_int1 with its schematic less the wiring capacitors, which stand in
# for the extraction in the benches
build/layout/loris_int1.lvs.spice: cells/loris_int1.spice
	@mkdir -p build/layout
	grep -v '^cw_' $< > $@

# Magic's flat extraction of every drawn cell, matched against its schematic
EXTRACTED := $(LAYOUT_CELLS:%=build/extracted/%.spice)
$(EXTRACTED) &: $(LAYOUT_GDS) build/layout/loris_int1.lvs.spice
	@$(SIGNOFF) extract signoff/loris_int1.toml $(LAYOUT_CELLS) > build/layout/extract.log 2>&1 \
	  || { cat build/layout/extract.log; exit 1; }

# The benches simulate loris_ota1 as extracted with its fingers merged into multi-finger devices
# (signoff/loris.toml, extracted): the same gate area and junctions as Magic's finger-by-finger
# netlist, in a quarter of the devices.
extracted: build/extracted/loris_ota1.merged.spice
build/extracted/loris_ota1.merged.spice: build/extracted/loris_ota1.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# the merge on small cases: one must give its expected netlist, the others must be refused
MERGE_CASES := tests/cases/merge_fingers
merge-fingers-test:
	@mkdir -p build/merge_fingers
	@$(PYTHON) layout/merge_fingers.py $(MERGE_CASES)/fingers.spice build/merge_fingers/fingers.spice > /dev/null \
	  && diff $(MERGE_CASES)/fingers.expected build/merge_fingers/fingers.spice \
	  || { echo "merge fingers: fingers.spice did not give its expected netlist"; exit 1; }
	@for case in missing_area continued multiplied; do \
	  if $(PYTHON) layout/merge_fingers.py $(MERGE_CASES)/$$case.spice build/merge_fingers/$$case.spice \
	      > /dev/null 2>&1; then echo "merge fingers: $$case.spice was not refused"; exit 1; fi; \
	done; echo "merge fingers cases: 4 run, 0 wrong"

# loris_int1's wiring capacitors against its extraction less its leaves
layout-wiring: $(EXTRACTED)
	$(PYTHON) layout/parent_wiring.py cells/loris_int1.spice \
	  $(foreach cell,loris_int1 loris_int1_sc loris_ota1,build/extracted/$(cell).spice)

# the same comparison on small cases; a case named *_pass must pass and *_fail must fail
WIRING_CASES := tests/cases/parent_wiring

layout-wiring-test:
	@total=0; wrong=0; \
	for schematic in $(WIRING_CASES)/*_pass.spice $(WIRING_CASES)/*_fail.spice; do \
	  name=$$(basename $$schematic .spice); total=$$((total + 1)); \
	  $(PYTHON) layout/parent_wiring.py $$schematic \
	    $(foreach cell,parent child_a child_b,$(WIRING_CASES)/$(cell).spice) > /dev/null 2>&1; status=$$?; \
	  case "$$name:$$status" in \
	    *_pass:0|*_fail:1) echo "ok     $$name" ;; \
	    *) echo "WRONG  $$name (exit $$status)"; wrong=$$((wrong + 1)) ;; \
	  esac; \
	done; \
	echo "parent wiring cases: $$total run, $$wrong wrong"; \
	test $$total -gt 0 -a $$wrong -eq 0

# LU.b and wide-metal spacing, measured by our own script on the drawn cells
layout-rules: $(LAYOUT_GDS)
	@for gds in $(LAYOUT_GDS); do $(PYTHON) layout/check_rules.py $$gds || exit 1; done

# the same script on small drawn cases; a case named *_pass must pass and *_fail must fail
RULE_CASES := build/layout_rules

layout-rules-test:
	@rm -rf $(RULE_CASES) && $(PYTHON) tests/cases/layout_rule_cases.py $(RULE_CASES)
	@total=0; wrong=0; \
	for gds in $(RULE_CASES)/*.gds; do \
	  name=$$(basename $$gds .gds); total=$$((total + 1)); \
	  $(PYTHON) layout/check_rules.py $$gds > $(RULE_CASES)/$$name.log 2>&1; status=$$?; \
	  tail -n 1 $(RULE_CASES)/$$name.log | grep -q "^$$name: [0-9]* violations$$" || status=crash; \
	  case "$$name:$$status" in \
	    *_pass:0|*_fail:1) echo "ok     $$name" ;; \
	    *) echo "WRONG  $$name (exit $$status)"; tail -n 3 $(RULE_CASES)/$$name.log; wrong=$$((wrong + 1)) ;; \
	  esac; \
	done; \
	echo "layout rule cases: $$total run, $$wrong wrong"; \
	test $$total -gt 0 -a $$wrong -eq 0

# pictures of the drawn cells for the README
layout-png: $(LAYOUT_GDS)
	@for cell in $(LAYOUT_CELLS); do \
	  $(KLAYOUT) -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png -r layout/snapshot.py || exit 1; \
	done

# each block's shortest bench once at the crossings of the ranges, outside CI
# ss_cold is itself the slow, cold, low-supply crossing; the other three corners come from the
# crossings configuration, which CI does not run. Rows that miss make the target fail.
CROSSING_CORNERS := ss_cold,ff_low_hot,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := bias_start clk_phases comparator ota1_gain ota2_loop int1_settle sel_decode
CROSSING_JOBS ?= 2
crossings: extracted
	@mkdir -p build/crossings
	@$(SIGNOFF) sim signoff/crossings/loris_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j $(CROSSING_JOBS) --out build/crossings/run > build/crossings/sim.log 2>&1; \
	status=$$?; cat build/crossings/sim.log; exit $$status

# overload recovery, both polarities at every corner, outside CI: six whole-loop runs of 220 clocks
# (signoff/long/loris_long.toml); rows that miss or runs that stop make the target fail
OVERLOAD_JOBS ?= 6
overload: extracted
	@mkdir -p build/overload
	@$(SIGNOFF) sim signoff/long/loris_long.toml loop_overload --corner tt,ss_cold,ff_hot --samples 0 \
	  -j $(OVERLOAD_JOBS) --out build/overload/run > build/overload/sim.log 2>&1; \
	status=$$?; cat build/overload/sim.log; exit $$status

# loop_test with the controller beside the loop through d_cosim, outside CI (about 70 minutes a run)
loop-ctrl: extracted cosim
	@mkdir -p build/loop_ctrl
	@$(SIGNOFF) sim signoff/long/loris_long.toml loop_test_ctrl --corner tt,ss_cold,ff_hot --samples 0 \
	  -j 3 --out build/loop_ctrl/run > build/loop_ctrl/sim.log 2>&1; \
	status=$$?; cat build/loop_ctrl/sim.log; exit $$status

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
