# ------------------------------------------------------------
# layout.mk  drawn cells, their LVS schematics and the plots
# ------------------------------------------------------------

MAGIC         ?= magic
PYTHON_EXE    ?= python3
MAGIC_RC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_OUT    := build/layout
LVS_OUT       := build/lvs
PEX_OUT       := build/pex
# A leaf is drawn once its script layout/CELL.tcl exists.
LEAF_ALL      := vm_replica buf bias cas_bias vddi_reg out_sf hold_sw out_hold
LEAF_CELLS    := $(filter $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)),$(LEAF_ALL))
LAYOUT_CELLS  := gm_lin_n gm_lin_p $(LEAF_CELLS)
LAYOUT_GDS    := $(addprefix $(LAYOUT_OUT)/,$(addsuffix .gds,$(LAYOUT_CELLS)))
LVS_NETS      := $(addprefix $(LVS_OUT)/,$(addsuffix .spice,$(LAYOUT_CELLS)))
PEX_NETS      := $(addprefix $(PEX_OUT)/,$(addsuffix .spice,$(LAYOUT_CELLS)))
LVS_CHILDREN  := $(addprefix $(XSCHEM_OUT)/,inv_amp_1.spice inv_amp_c.spice unit_gm.spice)
LAYOUT_PLOT   := doc/plots/gm_lin_layout.png doc/plots/vddi_reg_layout.png

# layout-leaves is what the filter benches simulate; layout adds the
# section assembly, whose wiring follows the leaves' drawn pins.
.PHONY: layout layout-leaves layout-plot
layout: layout-leaves
layout-leaves: $(LAYOUT_GDS) $(LVS_NETS) $(PEX_NETS)
layout-plot: $(LAYOUT_PLOT)

# One script draws both polarities; the log keeps Magic's own messages.
$(LAYOUT_OUT)/gm_lin_%.gds: layout/gm_lin.tcl layout/draw.tcl
	@mkdir -p $(@D)
	printf 'quit -noprompt\n' | POLARITY=$* LAYOUT_OUT=$(@D) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	  layout/gm_lin.tcl > $(@D)/gm_lin_$*.log 2>&1
	@! grep -Eq '^Error|Error parsing' $(@D)/gm_lin_$*.log || { grep -E '^Error|Error parsing' $(@D)/gm_lin_$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }

# A drawn leaf has its own script, which sources the primitives too.
$(addprefix $(LAYOUT_OUT)/,$(addsuffix .gds,$(LEAF_CELLS))): $(LAYOUT_OUT)/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	printf 'quit -noprompt\n' | LAYOUT_OUT=$(@D) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	  layout/$*.tcl > $(@D)/$*.log 2>&1
	@! grep -Eq '^Error|Error parsing' $(@D)/$*.log || { grep -E '^Error|Error parsing' $(@D)/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }

$(LVS_OUT)/gm_lin_%.spice: mk/lvs.py spice/gm_lin_%.spice $(LVS_CHILDREN)
	python3 mk/lvs.py gm_lin_$* $@ spice/gm_lin_$*.spice $(LVS_CHILDREN)

$(addprefix $(LVS_OUT)/,$(addsuffix .spice,$(LEAF_CELLS))): $(LVS_OUT)/%.spice: mk/lvs.py $(XSCHEM_OUT)/%.spice
	python3 mk/lvs.py $* $@ $(XSCHEM_OUT)/$*.spice

# The project's own extraction, which every bench simulates (the cells'
# extracted key); its .subckt line must carry the schematic's ports in order.
$(PEX_OUT)/%.spice: layout/pex.tcl $(LAYOUT_OUT)/%.gds $(LVS_OUT)/%.spice
	@mkdir -p $(@D)
	printf 'quit -noprompt\n' | CELL=$* GDS=$(LAYOUT_OUT)/$*.gds SCHEMATIC=$(LVS_OUT)/$*.spice PEX_OUT=$@ \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/pex.tcl > $(@D)/$*.log 2>&1
	@! grep -Eq '^Error|Error parsing|^Couldn.t find' $(@D)/$*.log || { grep -E '^Error|Error parsing|^Couldn.t find' $(@D)/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }
	@grep -qx ".subckt $* $$(sed -n 's/^\.subckt $* //Ip' $(LVS_OUT)/$*.spice)" $@ || { echo "$@: ports differ from $(LVS_OUT)/$*.spice"; rm -f $@; exit 1; }

doc/plots/gm_lin_layout.png: mk/plot_layout.py $(LAYOUT_OUT)/gm_lin_n.gds
	$(PYTHON_EXE) mk/plot_layout.py $(LAYOUT_OUT)/gm_lin_n.gds gm_lin_n $@ 1000

doc/plots/vddi_reg_layout.png: mk/plot_layout.py $(LAYOUT_OUT)/vddi_reg.gds
	$(PYTHON_EXE) mk/plot_layout.py $(LAYOUT_OUT)/vddi_reg.gds vddi_reg $@ 1000

# ------------------------------------------------------------
# The section: layout/hpf.tcl places the drawn leaves and wires them.
# Its LVS schematic is spice/hpf.spice with every leaf's netlist below.
# ------------------------------------------------------------
HPF_LEAVES    := gm_lin_n gm_lin_p $(LEAF_ALL)
HPF_GDS       := $(LAYOUT_OUT)/hpf.gds
HPF_PLOT      := doc/plots/hpf_layout.png
HPF_SOURCES   := spice/hpf.spice spice/gm_lin_n.spice spice/gm_lin_p.spice $(LVS_CHILDREN) \
                 $(addprefix $(XSCHEM_OUT)/,$(addsuffix .spice,$(LEAF_ALL)))

.PHONY: layout-hpf
layout: layout-hpf
layout-plot: $(HPF_PLOT)
layout-hpf: $(HPF_GDS) $(LVS_OUT)/hpf.spice $(PEX_OUT)/hpf.spice

$(HPF_GDS): layout/hpf.tcl layout/draw.tcl $(addprefix $(LAYOUT_OUT)/,$(addsuffix .gds,$(HPF_LEAVES)))
	@mkdir -p $(@D)
	printf 'quit -noprompt\n' | LAYOUT_OUT=$(@D) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	  layout/hpf.tcl > $(@D)/hpf.log 2>&1
	@! grep -Eq '^Error|Error parsing' $(@D)/hpf.log || { grep -E '^Error|Error parsing' $(@D)/hpf.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }
	@grep '^hpf area' $(@D)/hpf.log

$(LVS_OUT)/hpf.spice: mk/lvs.py $(HPF_SOURCES)
	python3 mk/lvs.py hpf $@ $(HPF_SOURCES)

# Extracted from a flattened copy: Magic's hierarchical extraction hands a
# node's whole junction area to one of its devices, which M then
# multiplies (design failure note "Junction area of whole nodes in one device"). Flattening
# keeps the leaves' labels as INSTANCE.NAME.
$(PEX_OUT)/hpf_flat.gds: $(HPF_GDS)
	@mkdir -p $(@D)
	printf 'gds readonly true\ngds read %s\nload hpf\nflatten hpf_flat\nload hpf_flat\ncellname delete hpf\ncellname rename hpf_flat hpf\ngds write %s\nquit -noprompt\n' \
	  $(HPF_GDS) $@ | $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) > $(@D)/hpf_flat.log 2>&1
	@test -s $@ || { echo "$@: not written"; exit 1; }

$(PEX_OUT)/hpf.spice: layout/pex.tcl $(PEX_OUT)/hpf_flat.gds $(LVS_OUT)/hpf.spice
	printf 'quit -noprompt\n' | CELL=hpf GDS=$(PEX_OUT)/hpf_flat.gds SCHEMATIC=$(LVS_OUT)/hpf.spice PEX_OUT=$@ \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/pex.tcl > $(@D)/hpf.log 2>&1
	@! grep -Eq '^Error|Error parsing|^Couldn.t find' $(@D)/hpf.log || { grep -E '^Error|Error parsing|^Couldn.t find' $(@D)/hpf.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }
	@grep -qx ".subckt hpf $$(sed -n 's/^\.subckt hpf //Ip' $(LVS_OUT)/hpf.spice)" $@ || { echo "$@: ports differ from $(LVS_OUT)/hpf.spice"; rm -f $@; exit 1; }

$(HPF_PLOT): mk/plot_layout.py $(HPF_GDS)
	$(PYTHON_EXE) mk/plot_layout.py $(HPF_GDS) hpf $@ 1000
