# bowtrim build, benches and sign-off

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CORNER  ?= tt

.PHONY: all venv channel lane cal rtl-lint unit test signoff pending clean

all: channel

venv: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# channel netlists are generated; rebuild them and fail if they differ from the committed ones
channel: venv
	$(PY) channel/generate.py
	git diff --exit-code -- channel/*.sp

# one data bit and the forwarded clock on transistors; CORNER=ss runs both slow corners, CORNER=ff the fast one
LANE_CORNERS = $(or $(filter $(CORNER),tt ss_hot ss_cold ff_cold),$(if $(filter ss,$(CORNER)),ss_hot ss_cold),$(if $(filter ff,$(CORNER)),ff_cold))

lane: venv
	@test -n "$(LANE_CORNERS)" || { echo "CORNER must be tt, ss, ff or one of ss_hot, ss_cold, ff_cold" >&2; exit 2; }
	@for corner in $(LANE_CORNERS); do echo "lane at $$corner"; $(PY) benches/lane.py --corner $$corner || exit 1; done

# the logic's self-checking bench in Icarus around the model, with the reset test
cal: venv
	$(PY) benches/logic.py

RTL_FILES = $(shell cat rtl/files.f)

rtl-lint:
	verilator --lint-only -Wall --top-module d2d_logic $(RTL_FILES)
	yosys -q -p "read_slang --top d2d_logic $(RTL_FILES); hierarchy -check -top d2d_logic"

unit: venv
	$(PY) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

signoff: venv
	signoff run signoff/lane.toml

test: channel rtl-lint unit pending signoff

clean:
	rm -rf build
