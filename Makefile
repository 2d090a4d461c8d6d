# ==========================================================================
#  Makefile  --  duffel-hpf netlists, main job and tests
# ==========================================================================
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON   ?= python3
SIGNOFF  ?= signoff

.PHONY: all netlists sim test crossings clean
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

# --------------------------------------------------------------------------
#  Crossings, outside CI
# --------------------------------------------------------------------------
# ff at 85 C and 1.62 V, the crossing that --at can reach; the passive
# crossings need corners of their own.
CROSSING_BENCHES := ratio stability tune im3
crossings: all
	@for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim signoff/hpf.toml $$bench --corner fast_hot --at vdd=1.62 || exit 1; \
	done

clean:
	rm -rf build
