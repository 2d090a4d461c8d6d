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
# Every grid point of the range with the benches of each block; the row
# verdicts land in build/crossings/rows.txt, misses included.
CROSSING_CORNERS := tt slow_cold fast_hot ff_lv_hot ff_cold ss_hot ss_cold_plow ff_hot_phigh
CROSSING_BENCHES := ratio stability tune im3 gm_lin wakeup
CROSSING_JOBS    ?= 6

crossings: all
	@mkdir -p build/crossings
	@cat signoff/hpf.toml mk/crossings.toml > build/crossings/hpf.toml
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim build/crossings/hpf.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    -j $(CROSSING_JOBS) --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
	  grep -h '^row ' build/crossings/$$corner.log || status=1; \
	done; \
	grep -h '^row ' $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_CORNERS))) > build/crossings/rows.txt; \
	exit $$status

clean:
	rm -rf build
