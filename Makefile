CONFIG := signoff/adfbamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := function loop step
PYTHON ?= python3
SHELL := /bin/bash

.PHONY: all typical test deps unit signoff clean op

all: typical

# WHOLE BUFFER AT TYPICAL
typical:
	@for bench in $(MAIN_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@for bench in $(MAIN_BENCHES); do \
	  echo; echo "## $$bench at tt"; cat build/signoff/adfbamp.sim.$$bench/spec/table.md; \
	done

# CHECKS
test: deps unit signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done

unit:
	$(PYTHON) -m pytest -q tests

# signoff exits 0 on PASS and OPEN; the verdict line is checked as well.
signoff:
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  signoff run $$config 2>&1 | tee $$log; code=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo; echo "## signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# OPERATING POINT
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

op:
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) op --corner $$corner || exit 1; \
	done
