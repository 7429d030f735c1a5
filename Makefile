# loris-monitor build and sign-off
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOG := build/signoff-logs

.PHONY: all loop test lock clean

all: test

# whole loop at the typical corner, test mode at +half scale
loop:
	$(SIGNOFF) sim signoff/loris.toml loop_test --corner tt --samples 0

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
