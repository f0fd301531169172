# bowtrim build, benches and sign-off

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CORNER  ?= tt

.PHONY: all venv channel lane unit test signoff pending clean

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

unit: venv
	$(PY) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

signoff: venv
	signoff run signoff/lane.toml

test: channel unit pending signoff

clean:
	rm -rf build
