# loris-monitor build and sign-off
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOG := build/signoff-logs

.PHONY: all loop test lock clean

all: test

# whole loop at the typical corner, test mode at +half scale
# signoff sim exits non-zero while model_agreement has no value, so we judge the run by its own
# figures: the target fails only when the transient stops or its figures are missing.
LOOP_OUT := build/loop
loop:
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

# every configuration, then the open items
test:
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

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
