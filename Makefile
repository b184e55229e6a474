PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

CELLS := idac8_unit idac8_switch idac8_switch_binary idac8_driver idac8_driver_binary idac8_bias idac8_holder
CELL_NETLISTS := $(CELLS:%=build/spice/%.spice)
GENERATED := build/logic/idac8_logic.spice build/netlist/idac8_array.spice build/netlist/idac8_drivers.spice build/benches/function_stimulus.spice build/benches/linearity_codes.spice

.PHONY: all netlists layout vdda-drop update test signoff crossings gear logic-test flow plots record clean

all: netlists

netlists: $(CELL_NETLISTS) $(GENERATED) build/model/idac8.osdi

# LEAF CELLS
# xschem needs its own folder in HOME, and memory undo when several run at once.
build/spice/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# LOGIC
build/logic/idac8_logic.blif: logic/idac8_logic.sv logic/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl -- $@

build/logic/idac8_logic.spice: build/logic/idac8_logic.blif logic/spice.tcl
	tclsh logic/spice.tcl $< $(KIT_CELLS) $@

# The RTL testbench and reset test in Icarus; signoff runs it as the bench logic
logic-test:
	tclsh benches/logic.tcl

# The stock OpenROAD flow on the logic in build/flow, and its timing at the slow and fast corners
flow:
	tclsh flow/run.tcl

# ARRAY, DRIVERS AND STIMULUS
build/netlist/idac8_array.spice build/netlist/idac8_drivers.spice &: netlist/array.tcl
	@mkdir -p $(@D)
	tclsh $< build/netlist/idac8_array.spice build/netlist/idac8_drivers.spice

build/benches/function_stimulus.spice: benches/function_stimulus.tcl benches/function_schedule.tcl
	@mkdir -p $(@D)
	tclsh $< $@

build/benches/linearity_codes.spice: benches/linearity_codes.tcl
	@mkdir -p $(@D)
	tclsh $< $@

# MODEL
build/model/idac8.osdi: model/idac8.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# DRAWN ARRAY
# Magic runs with HOME in the build folder, which it needs writable. The LVS schematic is the
# array with its leaf cells.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/idac8_array.gds build/layout/idac8_array.spice

build/layout/idac8_array.gds: layout/idac8_array.tcl
	@mkdir -p $(@D)
	HOME=$(abspath $(@D)) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2>&1 < /dev/null
	@test -s $@

# The committed picture of the array, remade by hand after a layout change
doc/idac8_array.png: build/layout/idac8_array.gds layout/snapshot.py
	LAYOUT_GDS=$< LAYOUT_PNG=$@ klayout -zz -r layout/snapshot.py

# VDDA drop from the drawn metal; signoff runs it as the bench vdda_drop
vdda-drop: build/layout/idac8_array.gds
	signoff extract signoff/idac8_array.toml idac8_array
	tclsh benches/vdda_drop.tcl

build/layout/idac8_array.spice: build/netlist/idac8_array.spice build/spice/idac8_unit.spice build/spice/idac8_switch.spice build/spice/idac8_switch_binary.spice
	@mkdir -p $(@D)
	cat $^ > $@

# Copy the generated files over their committed versions after a change to a generator
update: $(GENERATED)
	cp build/logic/idac8_logic.spice logic/
	cp build/netlist/idac8_array.spice build/netlist/idac8_drivers.spice netlist/
	cp build/benches/function_stimulus.spice build/benches/linearity_codes.spice benches/

test:
	tclsh tests/run.tcl

signoff: netlists
	signoff run signoff/idac8.toml

# OUTSIDE CI
# Each testbench once at the range crossings that the sign-off corners leave out
crossings: netlists layout
	signoff extract signoff/idac8.toml idac8_array
	tclsh crossings/run.tcl

# The test counter on the logic alone under Gear and trapezoidal integration
gear: netlists
	tclsh crossings/gear.tcl

# DATASHEET PLOTS
# From the run folders of a sign-off run; the drawn array's run sits beside RUN unless ARRAY_RUN says otherwise
RUN ?= build/signoff/idac8
ARRAY_RUN ?= $(dir $(patsubst %/,%,$(RUN)))idac8_array

plots:
	tclsh doc/plots.tcl $(RUN) $(ARRAY_RUN)

# The model over 1,000 fixed-seed mismatch sets, with its parameters from the model testbench at tt.
# The plot takes matplotlib from a virtual environment of its own.
RECORD_PYTHON := build/record/venv/bin/python

$(RECORD_PYTHON):
	python3 -m venv build/record/venv
	$(RECORD_PYTHON) -m pip install --quiet matplotlib==3.11.2

record: netlists $(RECORD_PYTHON)
	RECORD_PYTHON=$(RECORD_PYTHON) tclsh model/record.tcl

clean:
	rm -rf build
