# ==========================================================================
#  Makefile  --  duffel-hpf netlists, main job and tests
# ==========================================================================
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON   ?= python3
SIGNOFF  ?= signoff

.PHONY: all netlists sim test clean
all: netlists rtl

include mk/xschem.mk
include mk/rtl.mk

# --------------------------------------------------------------------------
#  Main job: the filter at typical
# --------------------------------------------------------------------------
sim: all
	$(SIGNOFF) sim signoff/hpf.toml tune --corner tt
	$(SIGNOFF) sim signoff/hpf.toml function --corner tt

# --------------------------------------------------------------------------
#  Tests and sign-off
# --------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	@echo "== signoff/pending"
	@cat signoff/pending
	$(SIGNOFF) run signoff/hpf.toml

clean:
	rm -rf build
