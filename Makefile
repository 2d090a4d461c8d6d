# ==========================================================================
#  Makefile  --  duffel-hpf netlists, main job and tests
# ==========================================================================
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON   ?= python3
SIGNOFF  ?= signoff

.PHONY: all netlists sim test crossings mismatch linearity clean
all: netlists rtl layout

include mk/xschem.mk
include mk/rtl.mk
include mk/layout.mk

# --------------------------------------------------------------------------
#  Main job: the filter at typical
# --------------------------------------------------------------------------
sim: all
	$(SIGNOFF) sim signoff/hpf.toml tune --corner tt
	$(SIGNOFF) sim signoff/hpf.toml function --corner tt

# --------------------------------------------------------------------------
#  Tests and sign-off
# --------------------------------------------------------------------------
# Every configuration in signoff/ runs, the drawn cells' own ones side by
# side with the filter's, as they would otherwise add their minutes to CI;
# their reports follow the filter's.
CONFIGS := $(filter-out %.limits.toml signoff/hpf.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	@echo "== signoff/pending"
	@cat signoff/pending
	@mkdir -p build
	@jobs=""; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config -j 2 > build/signoff_$$name.log 2>&1 & jobs="$$jobs $$!:$$config"; done; \
	  $(SIGNOFF) run signoff/hpf.toml; status=$$?; \
	  for job in $$jobs; do config=$${job#*:}; wait $${job%%:*} || status=1; \
	    echo "signoff run $$config"; cat build/signoff_$$(basename $$config .toml).log; done; \
	  exit $$status

# --------------------------------------------------------------------------
#  Crossings, outside CI
# --------------------------------------------------------------------------
# The specification's range at ss and ff, both supplies and both ends of
# temperature, with the passives along and against the process. Each bench
# at each point is one signoff sim of one ngspice, all the cores busy; the
# row verdicts land in build/crossings/rows.txt, misses included. The
# crossing rows of hpf.toml, which carry at, are left out, because the
# grid holds their points and signoff sim would run each of them again
# at every grid point.
CROSSING_POINTS  := slow_cold ss_lv_hot ss_hv_cold ss_hv_hot ff_lv_cold ff_lv_hot ff_hv_cold fast_hot ss_cold_plow ff_hot_phigh
CROSSING_BENCHES := ratio stability tune im3 im3_plain gm_lin wakeup
CROSSING_JOBS    ?= 8

crossings: all
	@rm -rf build/crossings && mkdir -p build/crossings
	@awk 'BEGIN { RS = ""; ORS = "\n\n" } !(/\[\[spec\]\]/ && /\nat +=/)' signoff/hpf.toml > build/crossings/hpf.toml
	@cat mk/crossings.toml >> build/crossings/hpf.toml
	@for point in $(CROSSING_POINTS); do for bench in $(CROSSING_BENCHES); do echo $$point $$bench; done; done | \
	  xargs -P $(CROSSING_JOBS) -n 2 sh -c '$(SIGNOFF) sim build/crossings/hpf.toml $$1 --corner $$0 --samples 0 -j 1 \
	    --out build/crossings/$$0/$$1 > build/crossings/$$0.$$1.log 2>&1; echo "$$0 $$1 exit $$?"' > build/crossings/exits.txt
	@cat build/crossings/*.log | grep -h '^row ' > build/crossings/rows.txt; cat build/crossings/rows.txt
	@! grep -v ' exit 0$$' build/crossings/exits.txt
	@! grep ' missed ' build/crossings/rows.txt | grep -v '_stretch, '

# --------------------------------------------------------------------------
#  Mismatch at typical, outside CI
# --------------------------------------------------------------------------
mismatch: all
	@rm -rf build/mismatch && mkdir -p build/mismatch
	$(SIGNOFF) sim signoff/hpf.toml im3 --corner tt --samples 100 -j $(CROSSING_JOBS) \
	  --out build/mismatch/im3 > build/mismatch/im3.log 2>&1
	$(PYTHON) mk/mismatch.py build/mismatch/im3/spec/values.csv im3_mismatch > build/mismatch/summary.txt
	@cat build/mismatch/summary.txt

# --------------------------------------------------------------------------
#  Linearity on the model, outside CI
# --------------------------------------------------------------------------
# IM3 against tone level and placement at both settings, at tt, with two
# points checked against the transistors. The table lands in
# build/linearity/linearity.csv, failures included.
linearity: all
	@rm -rf build/linearity && mkdir -p build/linearity
	@cat signoff/hpf.toml mk/linearity.toml > build/linearity/hpf.toml
	$(SIGNOFF) sim build/linearity/hpf.toml linearity --corner tt --samples 0 -j 1 \
	  --out build/linearity/run > build/linearity/run.log 2>&1 || { tail -n 20 build/linearity/run.log; exit 1; }
	@cp build/linearity/run/spec/linearity/tt/linearity.csv build/linearity/linearity.csv
	@cat build/linearity/linearity.csv
	@grep -h '^linearity tt\|^row \|err_db\|worst_' build/linearity/run.log || true

clean:
	rm -rf build
