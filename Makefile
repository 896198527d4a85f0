# ---------------------------------------------------------------------------
# Makefile  Simulation, tests and sign-off of krill-ledger
# ---------------------------------------------------------------------------

PYTHON    ?= python3
VENV      := .venv
VPYTHON   := $(VENV)/bin/python
PATTERN   ?= checker
CORNER    ?= tt
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TIMES     := build/times
MAIN      := krill
SIDE      := $(filter-out $(MAIN),$(basename $(notdir $(CONFIGS))))
REPORT    := build/signoff/krill/report.json
GDS       := build/layout/krill_core.gds
EXTRACTED := build/extracted/krill_core.spice
LUMPED    := build/extracted/krill_core_lumped.spice

# Each kit transistor keeps its own model card in ngspice, so a macro run holds
# about 3 GB. Transparent huge pages for malloc cut its time by about a seventh
# where the kernel grants them on request.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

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

.PHONY: sim block test pytest signoff run-commit benches layout gds venv clean times model bist datasheet leakage \
        sigma sigma-check sigma-table edge powerup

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

sim: venv $(LUMPED)
	signoff sim signoff/krill.toml $(PATTERN) --corner $(corner_name)

# one block bench, for example make block BENCH=cell_write CORNER=ss
block: venv
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(corner_name)

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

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

# loads and device geometry of the cells at the array's edges and straps
edge: venv $(EXTRACTED)
	$(VPYTHON) layout/edge_cells.py

# ---------------------------------------------------------------------------
# Model, self-test controller and datasheet
# ---------------------------------------------------------------------------

# characterises the blocks at the corner, writes build/model/CORNER and
# compares the model's read access with the whole macro's on transistors
model: venv $(LUMPED)
	signoff sim signoff/krill.toml model --corner $(corner_name)

# March C- benches around the model, then the controller's stock flow
bist: venv $(LUMPED)
	signoff sim signoff/krill.toml bist
	signoff sim signoff/krill.toml flow

# every failure of the cell in sigma and its data-retention voltage at one
# corner, with the drawn cell
sigma: venv $(LUMPED)
	signoff sim signoff/krill.toml sigma_write sigma_read sigma_halfsel sigma_hold sigma_retention --corner $(corner_name)

# the sigma bench's columns under 50 mismatch samples at ss_cold, whose spread
# checks the one that the sensitivities predict; outside CI
sigma-check: venv $(LUMPED)
	signoff sim benches/sigma/check.toml sigma_samples --corner ss_cold -j $(JOBS)

# the whole macro with its supplies raised from 0 V in 1 us, then written and
# read; outside CI
powerup: venv $(LUMPED)
	signoff sim benches/powerup/powerup.toml powerup --corner $(corner_name)

# threshold sigma of each device size from the kit, benches/sigma/device_sigma.csv;
# outside CI, after a device of the cell or the sense stage changes size
sigma-table: venv
	$(VPYTHON) benches/sigma/device_sigma.py

# the model's standby leakage over temperature and supply, recorded in
# doc/leakage_sweep.csv, and the whole macro's against VDDA at tt and ff_hot,
# recorded in doc/leakage_vdda.csv; outside CI
leakage: venv $(LUMPED)
	$(VPYTHON) model/leakage_sweep.py
	$(VPYTHON) benches/leakage/sweep.py $(JOBS)

# tables and plots from the last signoff run under build/signoff, which a
# fresh clone makes first (the whole sign-off)
datasheet: venv $(REPORT)
	$(VPYTHON) doc/make_datasheet.py

$(REPORT):
	$(MAKE) signoff

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	@rm -rf $(TIMES)
	@mkdir -p $(TIMES)
	@date +%s > $(TIMES)/.start
	$(MAKE) pytest signoff
	@date +%s > $(TIMES)/.end
	@$(MAKE) --no-print-directory times

pytest: venv
	@mkdir -p $(TIMES)
	/usr/bin/time -f "%e %U %S" -o $(TIMES)/pytest $(VPYTHON) -m pytest -q tests

# The core's configuration runs beside the macro's, so its short runs fill the
# cores that the macro's last runs leave idle. Its output follows the macro's.
signoff: venv $(LUMPED) run-commit
	@mkdir -p $(TIMES)
	@pids=""; \
	 for name in $(SIDE); do \
	   /usr/bin/time -f "%e %U %S" -o $(TIMES)/$$name signoff run signoff/$$name.toml -j $(JOBS) \
	     > build/signoff/$$name.log 2>&1 & pids="$$pids $$!"; \
	 done; \
	 echo "== signoff run signoff/$(MAIN).toml on $(JOBS) cores"; \
	 /usr/bin/time -f "%e %U %S" -o $(TIMES)/$(MAIN) signoff run signoff/$(MAIN).toml -j $(JOBS); status=$$?; \
	 for pid in $$pids; do wait $$pid || status=1; done; \
	 for name in $(SIDE); do \
	   echo "== signoff run signoff/$$name.toml on $(JOBS) cores, beside the macro's"; \
	   cat build/signoff/$$name.log; \
	 done; \
	 exit $$status
	@echo "== pending (signoff/pending)"
	@cat signoff/pending

# the commit of the run, for the datasheet
run-commit:
	@mkdir -p build/signoff
	@{ echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
	   if git status --porcelain --untracked-files=no 2>/dev/null | grep -q .; then echo "local_changes yes"; \
	   else echo "local_changes no"; fi; } > build/signoff/run_commit

# wall and CPU time of each step of the last make test, and the CPU time that
# the sigma bench printed at each of its corners; a fresh clone runs make test
times: $(TIMES)
	@test -n "$$(ls $(TIMES) 2>/dev/null)" || { echo "no times recorded in $(TIMES)"; exit 1; }
	@test -f $(TIMES)/.start -a -f $(TIMES)/.end || { echo "no whole make test recorded in $(TIMES)"; exit 1; }
	@awk -v whole=$$(( $$(cat $(TIMES)/.end) - $$(cat $(TIMES)/.start) )) \
	     '{ printf "time %-12s %7.1f min elapsed %7.1f CPU min\n", FILENAME, $$1 / 60, ($$2 + $$3) / 60; \
	        cpu += $$2 + $$3 } \
	      END { printf "time whole        %7.1f min elapsed %7.1f CPU min\n", whole / 60, cpu / 60; \
	            printf "time aim           100.0 min elapsed on 2 cores\n" }' \
	  $$(ls -d $(TIMES)/*) | sed "s|$(TIMES)/||"
	@logs=$$(ls build/signoff/krill/spec/sigma_*/*/command.log 2>/dev/null); \
	 test -n "$$logs" || { echo "no sigma bench logs under build/signoff/krill"; exit 1; }; \
	 awk '/^cpu_s = / { split(FILENAME, part, "/"); printf "time %-26s %5.1f CPU min\n", part[5] " " part[6], $$3 / 60; \
	                    total += $$3; found++ } \
	      END { if (!found) { print "the sigma bench printed no CPU time"; exit 1 } \
	            printf "time sigma bench, whole       %5.1f CPU min\n", total / 60 }' $$logs

$(TIMES):
	$(MAKE) test

clean:
	rm -rf build $(VENV)
