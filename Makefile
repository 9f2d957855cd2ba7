# diopcm

CELLS := bias sense_amp osc slope_sum pwm_comp err_amp ron_ref soft_start
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/diopcm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

CORNER_BENCHES := loop loop_offset model iq sense_dc sense_step sense_loop osc osc_ref slope startup soft_start \
    stage slope_sum_dc pwm_comp_delay err_amp_ac err_amp_slew err_amp_blend ron_ref ron_ref_loop
CROSSINGS := ff_hot_low,ss_cold_low_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc
CROSSING_BENCHES := startup sense_dc sense_step osc slope_sum_dc pwm_comp_delay err_amp_ac err_amp_slew ron_ref ron_ref_loop \
    stage soft_start err_amp_blend

.PHONY: all build netlist rtl typical corners crossings mismatch loadstep disturbance plots layout extract model \
    model-loop logic check signoff test clean

# A comma inside call arguments
, := ,
# Corner of the runs outside CI, and the jobs of make model-loop
CORNER ?= tt
MODEL_LOOP_JOBS ?= 4

# Run signoff sim with its bench logs echoed while it runs
# signoff prints nothing until every run has ended, so scripts/follow.tcl prints
# the new lines of each bench's log until signoff exits, and the status is signoff's.
define follow
$(SIGNOFF) sim $(1) & sim=$$!; tclsh scripts/follow.tcl $(2) $$sim; wait $$sim
endef

all: build

build: netlist rtl

netlist: $(NETLISTS) build/xschem/sense_amp_schematic.spice

build/xschem/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.tcl
	tclsh scripts/netlist.tcl $*

# The sense offset is judged on the schematic, under a name that no layout covers
build/xschem/sense_amp_schematic.spice: build/xschem/sense_amp.spice
	sed 's/^\.subckt sense_amp /.subckt sense_amp_schematic /' $< > $@
	grep -q '^\.subckt sense_amp_schematic ' $@

rtl: build/rtl/pwm_logic.vvp

build/rtl/pwm_logic.vvp: rtl/pwm_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Whole controller at the typical corner
typical: build layout
	$(call follow,$(CONFIG) loop --corner tt --out build/typical,build/typical)

# Every bench at every corner of its rows
corners: build layout
	$(SIGNOFF) sim $(CONFIG) $(CORNER_BENCHES) --samples 0

# Each block's shortest bench at the crossings that the four corners leave out
crossings: build layout
	status=0; $(SIGNOFF) sim corners/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings || status=$$?; \
	tclsh scripts/crossings_table.tcl build/crossings doc/corners_table.rst && exit $$status

# Rows with mismatch samples, 30 each at tt
mismatch: build layout
	$(SIGNOFF) sim $(CONFIG) sense_offset osc_mismatch err_amp_ac ron_ref_mismatch --corner tt

# Transistor load step from 150 to 300 mA at CORNER, outside CI
loadstep: build layout
	$(call follow,benches/loadstep.toml loadstep --corner $(CORNER) --samples 0 --out build/loadstep_$(CORNER) -j 1,\
	    build/loadstep_$(CORNER))

# Transistor VIN dip from 5.5 to 4.5 V and back at ff_cold, outside CI
disturbance: build layout
	$(call follow,benches/disturbance.toml disturbance --corner ff_cold --samples 0 --out build/disturbance -j 1,\
	    build/disturbance)

# Datasheet plots from bench runs at tt
plots: build layout
	tclsh scripts/plots.tcl

# Sense amplifier layout, drawn by Magic from the project's root
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/sense_amp.gds

# Magic's chatter (cells it creates, device diagnostics) goes to its log, printed only on a failure
build/layout/sense_amp.gds: layout/sense_amp.tcl
	mkdir -p build/layout
	@echo "layout: drawing the sense amplifier, Magic's log in build/layout/magic.log"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/sense_amp.tcl </dev/null >build/layout/magic.log 2>&1 \
	    || { cat build/layout/magic.log; echo "layout: Magic failed"; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "layout: Magic wrote no $@"; exit 1; }

# Magic's extraction and netgen's match against the netlisted schematic
extract: build/layout/sense_amp.gds build/xschem/sense_amp.spice
	$(SIGNOFF) extract signoff/sense_amp.toml

# Real-number model against the transistors at the typical corner
model: build layout
	$(call follow,$(CONFIG) model --corner tt --out build/model,build/model)

# Voltage loop's shape from the model alone at every corner, for the planted model fault
model-loop: build layout
	$(call follow,tests/model_loop.toml model_loop --corner tt$(,)ss_cold$(,)ss_hot$(,)ff_cold --samples 0 \
	    --out build/model_loop -j $(MODEL_LOOP_JOBS),build/model_loop)

# Logic testbench, reset test and the stock OpenROAD flow, one after the other
logic: rtl
	$(SIGNOFF) sim $(CONFIG) logic flow --out build/logic -j 1

check:
	tclsh tests/run.tcl

signoff: build layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: build check signoff

clean:
	rm -rf build spec
