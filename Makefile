# loris-monitor build and sign-off
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOG := build/signoff-logs

.PHONY: all loop test lock clean layout layout-rules layout-rules-test layout-png

all: test

# whole loop at the typical corner, test mode at +half scale
loop:
	$(SIGNOFF) sim signoff/loris.toml loop_test --corner tt --samples 0

# every configuration, then the open items; the drawn cells and their rule checks come first
test: layout layout-rules-test layout-rules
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

# drawn cells, written to build/layout by Magic in batch mode
MAGIC ?= magic
KLAYOUT ?= klayout
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/loris_int1_sc.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/loris_int1.tcl
	@mkdir -p build/layout && rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/loris_int1.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	@grep -q "^loris_int1_sc: " build/layout/magic.log || { tail -n 20 build/layout/magic.log; exit 1; }

# LU.b and wide-metal spacing, measured by our own script on the drawn cells
layout-rules: $(LAYOUT_GDS)
	$(PYTHON) layout/check_rules.py $(LAYOUT_GDS)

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

# picture of the drawn network for the README
layout-png: $(LAYOUT_GDS)
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_GDS) -rd png=doc/loris_int1_sc.png -r layout/snapshot.py

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
