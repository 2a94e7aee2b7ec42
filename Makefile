CONFIG := signoff/adfbamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := function loop step
PYTHON ?= python3
SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/layout/adfbamp_core.gds
LAYOUT_CELLS := adfbamp_core adfbamp_bias adfbamp

.PHONY: all typical test deps unit layout extracted signoff clean op png plots figures model-params records \
  supply-seeds edges noise

all: typical

# BENCH RUNS THAT MAY MISS A ROW
# signoff sim exits 1 both on a missed row and on a bench that gave no figure, so
# its row lines decide: every row must read met or missed, and a run must judge
# at least one. A missed row is printed as missed and does not stop the target.
# $(call sim,ARGUMENTS,LOG)
define sim
signoff sim $(1) > $(2) 2>&1; \
if ! grep -q '^row ' $(2) || grep '^row ' $(2) | grep -qvE '^row [a-z0-9_]+, (met|missed)( on the schematic)?[:,]'; then \
  grep -v '^row ' $(2) | tail -n 20; grep '^row ' $(2) | grep -vE '^row [a-z0-9_]+, (met|missed)( on the schematic)?[:,]'; \
  echo "error: a row of signoff sim $(1) has no figure (log in $(2))"; exit 1; \
fi; \
grep '^row [a-z0-9_]*, missed' $(2) || true
endef

# WHOLE BUFFER AT TYPICAL
typical: extracted
	@mkdir -p build/logs
	@for bench in $(MAIN_BENCHES); do \
	  $(call sim,$(CONFIG) $$bench --corner tt,build/logs/typical.$$bench.log) >/dev/null; \
	  echo; echo "## $$bench at tt"; cat build/signoff/adfbamp.sim.$$bench/spec/table.md; \
	done

# CHECKS
test: deps unit extracted signoff

# The project's Python is one package, src/adfbamp_sim. Every command script puts
# its own checkout's src first on the path and pytest.ini does the same for the
# tests, so nothing is installed for it and two checkouts never share one.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in ngspice magic verilator signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done

# Every core, through pytest-xdist. pytest's exit 5 (no test ran) fails the target.
unit:
	$(PYTHON) -m pytest -q -n auto tests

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

# DRAWN CELLS
# Always redrawn, in seconds, so that a patched script never meets a stale GDS.
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  gds=build/layout/$$cell.gds; log=build/layout/$$cell.log; \
	  rm -f $$gds; \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl > $$log 2>&1 \
	    || { tail -n 20 $$log; exit 1; }; \
	  ! grep -q "^Error" $$log || { grep "^Error" $$log; rm -f $$gds; exit 1; }; \
	  test -s $$gds || { tail -n 20 $$log; echo "error: Magic wrote no $$gds"; exit 1; }; \
	  echo "wrote $$gds"; \
	done
	@test -s build/layout/adfbamp.lef || { echo "error: Magic wrote no build/layout/adfbamp.lef"; exit 1; }
	@echo "wrote build/layout/adfbamp.lef"

# The netlists that signoff/adfbamp.toml simulates: Magic's flat extraction of
# the core and the bias generator, with each group of parallel alike fingers
# written as one instance with m and mult (layout/merge.py). The figures are those
# of the unmerged netlist (a step at ss_cold into 120 pF agrees to six digits)
# at about a third of the CPU. Magic's netlists come through
# signoff/adfbamp_core.toml, which names the same layouts and no netlist of the
# project's, so signoff extract writes Magic's own there.
MAGIC_NETLISTS := build/magic
EXTRACTED := build/extracted

extracted: layout
	@mkdir -p $(EXTRACTED)
	@rm -f $(MAGIC_NETLISTS)/*.spice $(EXTRACTED)/*.merged.spice
	@signoff extract signoff/adfbamp_core.toml adfbamp_core adfbamp_bias --to $(MAGIC_NETLISTS) \
	  > $(EXTRACTED)/extract.log 2>&1 || { tail -n 20 $(EXTRACTED)/extract.log; exit 1; }
	@for cell in adfbamp_core adfbamp_bias; do \
	  grep -q "extracted by Magic" $(MAGIC_NETLISTS)/$$cell.spice \
	    || { echo "error: $(MAGIC_NETLISTS)/$$cell.spice is not Magic's extraction"; exit 1; }; \
	  $(PYTHON) layout/merge.py $(MAGIC_NETLISTS)/$$cell.spice $(EXTRACTED)/$$cell.merged.spice || exit 1; \
	done

# The pictures of the drawn core and macro in the README
png: layout
	$(KLAYOUT_PYTHON) doc/layout_png.py $(CORE_GDS) doc/adfbamp_core.png --width 900
	$(KLAYOUT_PYTHON) doc/layout_png.py build/layout/adfbamp.gds doc/adfbamp.png --cell adfbamp --width 700

# OPERATING POINT
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

op:
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) op --corner $$corner --schematic || exit 1; \
	done

# DATASHEET PLOTS
# Each bench gets its own run folder, and -j 2 keeps to two simulations at a time.
# The loops, steps and power-up are on the extracted core, the operating points
# on the schematic (the op bench reads device parameters).
PLOTS := build/plots
comma := ,
empty :=
space := $(empty) $(empty)
ALL_CORNERS := $(subst $(space),$(comma),$(CORNERS))

plots: extracted
	@mkdir -p $(PLOTS)
	@$(call sim,$(CONFIG) loop --corner tt$(comma)ss_cold --at cload=100p$(comma)120p -j 2 --out $(PLOTS)/loop,$(PLOTS)/loop.log)
	@$(call sim,$(CONFIG) local --corner tt$(comma)ff_hot --at cload=80p$(comma)100p -j 2 --out $(PLOTS)/local,$(PLOTS)/local.log)
	@$(call sim,$(CONFIG) step --corner tt$(comma)ss_cold --at cload=80p$(comma)100p$(comma)120p -j 2 --out $(PLOTS)/step,$(PLOTS)/step.log)
	@$(call sim,$(CONFIG) function --corner tt$(comma)ff_cold -j 2 --out $(PLOTS)/function,$(PLOTS)/function.log)
	signoff sim $(CONFIG) op --corner $(ALL_CORNERS) --schematic -j 2 --out $(PLOTS)/op
	signoff sim $(CONFIG) moscap --corner $(ALL_CORNERS) -j 2 --out $(PLOTS)/moscap
	@$(call sim,$(CONFIG) ramp --corner tt$(comma)ss_cold --at tramp=1u$(comma)1m -j 2 --out $(PLOTS)/ramp,$(PLOTS)/ramp.log)
	signoff sim $(CONFIG) supply --corner tt,ss_cold,ff_hot -j 2 --out $(PLOTS)/supply
	@$(call sim,$(CONFIG) loop_heavy --corner tt$(comma)ff_cold --at cload=1n -j 2 --out $(PLOTS)/loop_heavy,$(PLOTS)/loop_heavy.log)
	@$(call sim,$(CONFIG) step_heavy --corner tt$(comma)ss_cold --at cload=1n -j 2 --out $(PLOTS)/step_heavy,$(PLOTS)/step_heavy.log)
	@$(call sim,$(CONFIG) range --corner tt$(comma)ss_hot --at cload=330p -j 2 --out $(PLOTS)/range,$(PLOTS)/range.log)
	$(PYTHON) doc/plots.py --runs $(PLOTS) --out doc

# EDGES ACROSS THE LOAD RANGE
# The 200 mV step at every corner into the light range's loads and the heavy
# range's with no DC current (signoff sim would add the rows' DC currents to a
# load given alone), for the overshoot plot, and the closed-loop gain, a 50 mV step, DC
# load sweeps and 1 pC kicks for the datasheet's tables (doc/edges.txt).
EDGES := build/edges
LIGHT_STEP_LOADS := 80p$(comma)100p$(comma)120p$(comma)150p$(comma)220p$(comma)330p
HEAVY_STEP_LOADS := 330p$(comma)470p$(comma)680p$(comma)1n

edges: extracted
	@mkdir -p $(EDGES)
	@$(call sim,$(CONFIG) step --corner $(ALL_CORNERS) --at cload=$(LIGHT_STEP_LOADS) --at ipush=0 -j 4 --out $(EDGES)/step,$(EDGES)/step.log)
	@$(call sim,$(CONFIG) step_heavy --corner $(ALL_CORNERS) --at cload=$(HEAVY_STEP_LOADS) --at ipush=0 -j 4 --out $(EDGES)/step_heavy,$(EDGES)/step_heavy.log)
	signoff sim $(CONFIG) closed --corner $(ALL_CORNERS) --at cload=100p,220p -j 4 --out $(EDGES)/closed
	signoff sim $(CONFIG) closed --corner $(ALL_CORNERS) --at cload=1n --at heavy=1 -j 4 --out $(EDGES)/closed_heavy
	signoff sim $(CONFIG) step_small --corner $(ALL_CORNERS) --at cload=100p,220p --at vstep=0.05 -j 4 --out $(EDGES)/step_small
	signoff sim $(CONFIG) step_small --corner $(ALL_CORNERS) --at cload=1n --at heavy=1 --at vstep=0.05 -j 4 --out $(EDGES)/step_small_heavy
	signoff sim $(CONFIG) dcload --corner $(ALL_CORNERS) --at cload=100p -j 4 --out $(EDGES)/dcload
	signoff sim $(CONFIG) dcload --corner $(ALL_CORNERS) --at cload=1n --at heavy=1 -j 4 --out $(EDGES)/dcload_heavy
	signoff sim $(CONFIG) kick --corner $(ALL_CORNERS) --at cload=100p -j 4 --out $(EDGES)/kick
	signoff sim $(CONFIG) kick --corner $(ALL_CORNERS) --at cload=1n --at heavy=1 -j 4 --out $(EDGES)/kick_heavy
	$(PYTHON) doc/edges.py --runs $(EDGES) --out doc

# DATASHEET TABLES
# Distortion at tt in both ranges, and the offset at 0.8, 0.9 and 1.0 V with the
# rows' 30 seeds at tt and at the corner where each range's offset row is worst
# (ff_hot in both ranges), which keeps the heavy range to 180 runs.
# Then the class-AB stage's peak and held currents at every corner, the supply
# stepped across its range, the light range's loop at 1 nF, a load of the heavy
# range, and the heavy range's local loop at 80 pF, a load of the light range.
FIGURES := build/figures

figures: extracted
	@mkdir -p $(FIGURES)
	signoff sim $(CONFIG) thd --corner tt -j 2 --out $(FIGURES)/thd_light
	signoff sim $(CONFIG) thd --corner tt --at heavy=1 --at cload=1n -j 2 --out $(FIGURES)/thd_heavy
	@$(call sim,$(CONFIG) offset --corner tt$(comma)ff_hot --at vin=0.8$(comma)0.9$(comma)1.0 -j 2 --out $(FIGURES)/offset,$(FIGURES)/offset.log)
	@$(call sim,$(CONFIG) offset_heavy --corner tt$(comma)ff_hot --at vin=0.8$(comma)0.9$(comma)1.0 -j 2 --out $(FIGURES)/offset_heavy,$(FIGURES)/offset_heavy.log)
	@$(call sim,$(CONFIG) classab --corner $(ALL_CORNERS) -j 2 --out $(FIGURES)/classab,$(FIGURES)/classab.log)
	signoff sim $(CONFIG) supply_step --corner tt,ss_cold,ff_hot -j 2 --out $(FIGURES)/supply_step
	@$(call sim,$(CONFIG) loop --corner $(ALL_CORNERS) --at cload=1n -j 2 --out $(FIGURES)/loop_light_1n,$(FIGURES)/loop_light_1n.log)
	@$(call sim,$(CONFIG) local_heavy --corner $(ALL_CORNERS) --at cload=80p -j 2 --out $(FIGURES)/local_heavy_80p,$(FIGURES)/local_heavy_80p.log)
	@for run in thd_light thd_heavy offset offset_heavy classab supply_step loop_light_1n local_heavy_80p; do \
	  echo; echo "## $$run"; cat $(FIGURES)/$$run/spec/values.csv; \
	done

# REAL-NUMBER MODEL
# One parameter file a corner and range for the chip's simulations. Each run of the
# model benches extracts both ranges and sets the model against the transistors at
# its range's loads; the heavy bench's files are the ones kept.
MODEL_RUNS := build/model

model-params: extracted
	@mkdir -p model/params $(MODEL_RUNS)
	@$(call sim,$(CONFIG) model --corner $(ALL_CORNERS) -j 4 --out $(MODEL_RUNS)/light,$(MODEL_RUNS)/light.log)
	@$(call sim,$(CONFIG) model_heavy --corner $(ALL_CORNERS) -j 4 --out $(MODEL_RUNS)/heavy,$(MODEL_RUNS)/heavy.log)
	@for corner in $(CORNERS); do \
	  run=$$(ls -d $(MODEL_RUNS)/heavy/spec/model_heavy/$$corner $(MODEL_RUNS)/heavy/spec/model_heavy/$${corner}_cload_* 2>/dev/null); \
	  [ $$(echo "$$run" | wc -w) -eq 1 ] || { echo "error: no single run of model_heavy at $$corner"; exit 1; }; \
	  for range in light heavy; do \
	    cp $$run/adfbamp_params_$$range.txt model/params/$${corner}_$$range.txt || exit 1; \
	  done; \
	done
	$(PYTHON) model/agreement.py --runs $(MODEL_RUNS) --out doc/model_agreement.rst \
	  --source "signoff sim $(CONFIG) model and model_heavy at every corner (make model-params)"

# Records too long for CI, through the model from the committed parameter files.
# A record that fails is written into the table as such.
records:
	$(PYTHON) model/records.py --params model/params --out doc/model_records.txt

# SUPPLY UNDER MISMATCH, 100 SEEDS
# Both supply rows at tt on 100 seeds of the extraction, outside CI, into
# doc/supply_seeds.txt. Each row sets its own range's load and heavy.
SEEDS := build/supply_seeds
SEED_SAMPLES := 100
SEED_RUN := $(CONFIG) supply_mc --corner tt --samples $(SEED_SAMPLES) -j 4 --out $(SEEDS)/run

supply-seeds: extracted
	@mkdir -p $(SEEDS)
	@$(call sim,$(SEED_RUN),$(SEEDS)/run.log)
	$(PYTHON) doc/supply_seeds.py --runs $(SEEDS)/run --samples $(SEED_SAMPLES) --out doc/supply_seeds.txt \
	  --source "make supply-seeds (signoff sim $(SEED_RUN), then doc/supply_seeds.py)"

# INPUT NOISE AT EVERY CORNER
# The noise bench on the extraction, for the spectrum plot and the table of its
# band figures (doc/noise.png, doc/noise.txt)
NOISE := build/noise
NOISE_RUN := $(CONFIG) noise --corner $(ALL_CORNERS) -j 2 --out $(NOISE)

noise: extracted
	@mkdir -p build
	@$(call sim,$(NOISE_RUN),$(NOISE).log)
	$(PYTHON) doc/noise.py --runs $(NOISE) --out doc \
	  --source "make noise (signoff sim $(NOISE_RUN), then doc/noise.py)"
