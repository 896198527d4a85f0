# ---------------------------------------------------------------------------
# Makefile  Simulation, tests and sign-off of krill-ledger
# ---------------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
VPYTHON  := $(VENV)/bin/python
PATTERN  ?= checker
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TIMES    := build/times

# A whole-macro run takes about 3 GB, so the runs in parallel are limited by
# memory as well as by cores.
JOBS     ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ { jobs = int($$2 / 3500000); \
              if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_sf := sf_cold
corner_fs := fs_hot
corner_name = $(or $(corner_$(CORNER)),$(CORNER))

.PHONY: sim block test pytest signoff benches layout gds venv clean times model bist datasheet leakage

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# decks typed out from the cycle schedules
benches: venv
	$(VPYTHON) benches/gen_benches.py

sim: venv
	signoff sim signoff/krill.toml $(PATTERN) --corner $(corner_name)

# one block bench, for example make block BENCH=cell_write CORNER=ss
block:
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(corner_name)

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

GDS       := build/layout/krill_core.gds
EXTRACTED := build/extracted/krill_core.spice
LUMPED    := build/extracted/krill_core_lumped.spice

gds: $(GDS)

$(GDS): layout/krill_core.py $(VENV)/.done
	$(VPYTHON) layout/krill_core.py

# Magic's extraction, then the netlist that the macro benches simulate
$(EXTRACTED): $(GDS) cells/krill_core.spice cells/krill_col.spice cells/krill_bitcell.spice cells/krill_wsgate.spice
	signoff extract signoff/krill_core.toml krill_core

$(LUMPED): $(EXTRACTED) layout/lump_couplings.py
	$(VPYTHON) layout/lump_couplings.py $(EXTRACTED) $(LUMPED)

# draws the core, checks it (Magic and KLayout DRC, netgen LVS, Magic
# extraction) and reads the checkerboard back with it inside the periphery
layout: venv $(LUMPED)
	signoff run signoff/krill_core.toml --only drc,lvs,pex
	signoff sim signoff/krill.toml checker --corner $(corner_name)

# ---------------------------------------------------------------------------
# Model, self-test controller and datasheet
# ---------------------------------------------------------------------------

# characterises the blocks at the corner, writes build/model/CORNER and
# compares the model's read access with the whole macro's on transistors
model: venv $(LUMPED)
	signoff sim signoff/krill.toml model --corner $(corner_name)

# March C- benches around the model, then the controller's stock flow
bist: venv
	signoff sim signoff/krill.toml bist
	signoff sim signoff/krill.toml flow

# the model's standby leakage over temperature and supply, recorded in
# doc/leakage_sweep.csv; outside CI
leakage: venv
	$(VPYTHON) model/leakage_sweep.py

# tables and plots from the last signoff run under build/signoff
datasheet: venv
	$(VPYTHON) doc/make_datasheet.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	@rm -rf $(TIMES)
	$(MAKE) pytest signoff
	@$(MAKE) --no-print-directory times

pytest: venv
	@mkdir -p $(TIMES)
	/usr/bin/time -f "%e %U %S" -o $(TIMES)/pytest $(VPYTHON) -m pytest -q tests

# the commit of the run, for the datasheet
signoff: venv $(LUMPED)
	@mkdir -p $(TIMES) build/signoff
	@{ echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
	   if git status --porcelain --untracked-files=no 2>/dev/null | grep -q .; then echo "local_changes yes"; \
	   else echo "local_changes no"; fi; } > build/signoff/run_commit
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config on $(JOBS) cores"; \
	  /usr/bin/time -f "%e %U %S" -o $(TIMES)/$$name signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== pending (signoff/pending)"
	@cat signoff/pending

# wall and CPU time of each step of the last make test
times:
	@test -n "$$(ls $(TIMES) 2>/dev/null)" || { echo "no times recorded in $(TIMES)"; exit 1; }
	@awk '{ printf "time %-12s %7.1f min elapsed %7.1f CPU min\n", FILENAME, $$1 / 60, ($$2 + $$3) / 60; \
	        wall += $$1; cpu += $$2 + $$3 } \
	      END { printf "time whole        %7.1f min elapsed %7.1f CPU min\n", wall / 60, cpu / 60; \
	            printf "time aim            30.0 min elapsed on 8 cores, 150.0 CPU min\n" }' \
	  $$(ls -d $(TIMES)/*) | sed "s|$(TIMES)/||"

clean:
	rm -rf build $(VENV)
