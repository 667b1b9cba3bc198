PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CELL_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIG = signoff/kokmod.toml
CORNERS = tt_27C_1v80 ss_m40C_1v62 ff_85C_1v98

.PHONY: all logic layout test dc signoff switch comparator blocks crossings plots

all: logic layout

# ENCODER TO KIT CELLS
logic: build/logic/kokmod_logic.spice

build/logic/kokmod_logic.json: rtl/kokmod_logic.sv
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -p "read_slang $<; synth -top kokmod_logic -flatten; abc -liberty $(CELL_LIB) -dont_use sky130_fd_sc_hd__lpflow_*; opt_clean; write_json $@"

build/logic/kokmod_logic.spice: build/logic/kokmod_logic.json kokmod/netlist.py
	python3 -m kokmod.netlist $< kokmod_logic $(CELL_SPICE) $@

# FIRST INTEGRATOR LAYOUT
# LVS reads the schematics without their estimated wire loads, which the drawn core replaces.
layout: build/layout/kokmod_int1.gds build/lvs/kokmod_int1.spice

build/layout/kokmod_int1.gds: layout/kokmod_int1.py
	mkdir -p build/layout
	$(PYTHON) layout/kokmod_int1.py $@

build/lvs/kokmod_int1.spice: spice/kokmod_int1.spice spice/kokmod_ota1.spice spice/kokmod_bootsw.spice
	mkdir -p build/lvs
	grep -hv '^Cwire' $^ > $@

# MAIN JOB AND TESTS
dc: logic
	signoff sim $(CONFIG) dc --corner tt_27C_1v80 --at dcin=-0.6,0,0.6

test: logic
	python3 -m pytest -q tests

signoff: logic layout
	signoff run $(CONFIG)
	signoff run signoff/kokmod_int1.toml

# REVIEW BENCHES AND SWEEPS, RESULTS RECORDED IN doc/design_notes.md
switch:
	signoff sim $(CONFIG) switch --corner ss_m40C_1v62

comparator:
	signoff sim $(CONFIG) comparator --corner tt_27C_1v80 --samples 20
	signoff sim $(CONFIG) comparator --corner ss_m40C_1v62

blocks: logic
	for corner in $(CORNERS); do \
	  for bench in ota1 ota2 startup settle; do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; \
	done

# CROSSED CORNERS, EACH BLOCK'S SHORTEST BENCH, RESULTS RECORDED IN doc/design_notes.md
CROSSINGS = ss_85C_1v62 ff_85C_1v62 ff_m40C_1v98 tt_m40C_1v98 ss_m40C_1v62_rclow ff_85C_1v98_rchigh

crossings: logic
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in switch startup ota1 ota2 settle comparator trim; do \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1; \
	    echo "$$bench $$corner exit $$?"; \
	  done; \
	done

# PLOTS, FROM THE DC RUN OF THE LAST WHOLE SIGN-OFF
DC_RUN = build/signoff/kokmod/spec/dc/tt_27C_1v80_dcin_0.6

plots: build/layout/kokmod_int1.gds
	$(PYTHON) layout/render.py build/layout/kokmod_int1.gds doc/plots/kokmod_int1_layout.png
	python3 -m kokmod.plots $(DC_RUN) 0.6 "kokmod dc run, tt_27C_1v80, dcin = +0.6 FS, schematic (signoff run)" doc/plots/dc_tt_plus06.png
