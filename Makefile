# ---------------------------------------------------------------------------
# Makefile  Simulation, tests and sign-off of krill-ledger
# ---------------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
VPYTHON  := $(VENV)/bin/python
PATTERN  ?= checker
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_sf := sf_cold
corner_fs := fs_hot
corner_name = $(or $(corner_$(CORNER)),$(CORNER))

.PHONY: sim block test pytest signoff benches venv clean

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
# Tests and sign-off
# ---------------------------------------------------------------------------

test: pytest signoff

pytest: venv
	$(VPYTHON) -m pytest -q tests

signoff: venv
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  /usr/bin/time -f "cpu $$config: %U s user, %S s system, %e s elapsed" \
	    signoff run $$config || exit 1; \
	done
	@echo "== pending (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
