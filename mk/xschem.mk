# ------------------------------------------------------------
# xschem.mk  leaf-cell netlists and block testbenches
# ------------------------------------------------------------

XSCHEM        ?= xschem
NGSPICE       ?= ngspice
PDK_ROOT      ?= /opt/pdk
export PDK_ROOT

XSCHEM_DIR    := xschem
XSCHEM_OUT    := build/xschem
XSCHEM_CELLS  := $(basename $(notdir $(wildcard $(XSCHEM_DIR)/*.sch)))
XSCHEM_NETS   := $(addprefix $(XSCHEM_OUT)/,$(addsuffix .spice,$(XSCHEM_CELLS)))
XSCHEM_RC     := $(XSCHEM_DIR)/xschemrc
XSCHEM_HOME   := $(abspath $(XSCHEM_OUT))/home
SECTIONS      := build/spice/sections.spice

.DELETE_ON_ERROR:

.PHONY: netlists xschem-netlists
netlists: xschem-netlists $(SECTIONS)
xschem-netlists: $(XSCHEM_NETS)

# Bench views of the section, made from the SPICE sources and the
# extractions (mk/layout.mk)
$(SECTIONS): mk/sections.py spice/hpf.spice $(addprefix $(XSCHEM_OUT)/,vddi_reg.spice inv_amp_1.spice inv_amp_c.spice) \
	     $(addprefix build/pex/,gm_lin_n.spice gm_lin_p.spice vddi_reg.spice)
	python3 mk/sections.py spice $(XSCHEM_OUT) build/pex $@

# Netlist one cell as a .subckt in its symbol's port order. xschem gets its
# own HOME with the user folder made and undo kept in memory, because
# parallel runs otherwise exit 1 with no netlist.
$(XSCHEM_OUT)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym $(XSCHEM_RC)
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	cd $(XSCHEM_DIR) && HOME=$(XSCHEM_HOME) $(XSCHEM) -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(notdir $<) > $(abspath $(@D))/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }
	@! grep -Eiq '^\.(include|lib) ' $@ || { echo "$@: model include in cell netlist"; exit 1; }
	@! sed -e ':a' -e 'N;$$!ba' -e 's/\n+/ /g' $@ | grep -E '^XM' | grep -Ev ' ad=.* as=.* pd=.* ps=' | grep . \
	  || { echo "$@: MOS without junction areas"; exit 1; }

# ------------------------------------------------------------
# Block testbenches
# ------------------------------------------------------------

# corner             process  rescap  vdd   temp  vm
BLK_CORNERS := \
  tt,tt,nom,1.8,27,1.2 \
  slow_cold,ss,high,1.62,-40,0.97 \
  slow_cold_vm_high,ss,high,1.62,-40,1.05 \
  fast_hot,ff,low,1.98,85,1.4 \
  ff_low_vdd,ff,low,1.62,85,1.1 \
  ss_hot,ss,high,1.62,85,1.09

BLK_BENCHES := blk_buf blk_out_sf blk_stability_buffers blk_out_hold
BLK_CELLS   := $(XSCHEM_OUT)/buf.spice $(XSCHEM_OUT)/out_sf.spice $(XSCHEM_OUT)/out_hold.spice \
               $(XSCHEM_OUT)/hold_sw.spice
BLK_OUT     := build/blk
KIT_MODELS   = $(PDK_ROOT)/sky130A/libs.tech/combined

comma := ,
field  = $(word $(2),$(subst $(comma), ,$(1)))
rescap = $(if $(filter nom,$(1)),typical,$(1))

# Same sections as the kit's .lib, with the passives moved with the process
define corner_lines
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $(KIT_MODELS)/continuous/parameters_fet_$(2).spice
.include $(KIT_MODELS)/continuous/parameters_res_$(3).spice
.include $(KIT_MODELS)/continuous/parameters_cap_$(3).spice
.include $(KIT_MODELS)/continuous/models_global.spice
.include $(KIT_MODELS)/continuous/models_fet.spice
.include $(KIT_MODELS)/continuous/models_bjt.spice
.include $(KIT_MODELS)/continuous/models_diodes.spice
.include $(KIT_MODELS)/continuous/models_resistors.spice
.include $(KIT_MODELS)/continuous/models_capacitors.spice
.include $(KIT_MODELS)/corners/$(2).spice
.include $(KIT_MODELS)/corners/$(2)/specialized_cells.spice
.include $(KIT_MODELS)/rescap/res_$(call rescap,$(3))__cap_$(call rescap,$(3)).spice
.include $(KIT_MODELS)/rescap/res_$(call rescap,$(3))__cap_$(call rescap,$(3))__lin.spice
.temp $(5)
.param vdd=$(4) vm=$(6)
endef

.PHONY: blk $(BLK_BENCHES)
blk: $(BLK_BENCHES)

define blk_corner
$(BLK_OUT)/$(1)/$(call field,$(2),1)/run.log: benches/$(1).sp $(BLK_CELLS)
	$$(shell mkdir -p $$(@D))$$(file >$$(@D)/corner.spice,$$(call corner_lines,$(call field,$(2),1),$(call field,$(2),2),$(call field,$(2),3),$(call field,$(2),4),$(call field,$(2),5),$(call field,$(2),6)))
	@printf '.include %s\n' $(abspath $(BLK_CELLS)) > $$(@D)/cells.spice
	@printf '%s\n' 'set num_threads=1' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set norefvalue' > $$(@D)/.spiceinit
	cd $$(@D) && $(NGSPICE) -b $(abspath benches/$(1).sp) > run.log 2>&1
	@! grep -Ei '^error|no such vector|could not find' $$@ || { echo "$$@: simulation error"; exit 1; }
	@grep -E '^[a-z0-9_]+ = ' $$@ | sed 's|^|$(1) $(call field,$(2),1): |'
$(1): $(BLK_OUT)/$(1)/$(call field,$(2),1)/run.log
endef

$(foreach b,$(BLK_BENCHES),$(foreach c,$(BLK_CORNERS),$(eval $(call blk_corner,$(b),$(c)))))
