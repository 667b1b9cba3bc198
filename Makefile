PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CELL_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CELL_CDL = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
CONFIG = signoff/kokmod.toml
CORNERS = tt_27C_1v80 ss_m40C_1v62 ff_85C_1v98

.PHONY: all flow logic layout test dc dc-extracted signoff switch comparator blocks crossings plots datasheet

all: logic layout model

# LOGIC FLOW AND ITS TRANSISTOR NETLIST
FLOW_RESULTS = build/flow/results/sky130hd/kokmod_logic/base
FLOW_FILES = rtl/kokmod_logic.sv $(wildcard flow/*)

flow: $(FLOW_RESULTS)/6_final.cdl

# Each run starts from an empty folder, because ORFS does not track config.mk or the hooks.
$(FLOW_RESULTS)/6_final.cdl: $(FLOW_FILES)
	rm -rf build/flow
	mkdir -p build/flow
	flow/run.sh > build/flow/run.log 2>&1 || { tail -n 40 build/flow/run.log; exit 1; }

logic: build/logic/kokmod_logic.spice build/cosim/kokmod_outputs

build/logic/kokmod_logic.spice: $(FLOW_RESULTS)/6_final.cdl kokmod/netlist.py
	mkdir -p build/logic
	$(PYTHON) -m kokmod.netlist $(FLOW_RESULTS)/6_final.cdl $(FLOW_RESULTS)/1_2_yosys.v kokmod_logic $(CELL_SPICE) $(CELL_CDL) $@

# OUTPUT REGISTERS FOR THE WHOLE-MODULATOR BENCHES, RUN UNDER D_COSIM
build/cosim/kokmod_outputs: benches/kokmod_outputs_cosim.sv rtl/kokmod_logic.sv
	mkdir -p build/cosim
	iverilog -g2012 -s kokmod_outputs_cosim -o $@ $^

# LOGIC BENCHES AROUND THE MODEL
.PHONY: logic-bench
logic-bench: model
	$(PYTHON) -m kokmod.logic

# FIRST INTEGRATOR LAYOUT
# LVS reads the schematics without their estimated wire loads, which the drawn core replaces.
layout: build/layout/kokmod_int1.gds build/lvs/kokmod_int1.spice

build/layout/kokmod_int1.gds: layout/kokmod_int1.py
	mkdir -p build/layout
	$(PYTHON) layout/kokmod_int1.py $@

build/lvs/kokmod_int1.spice: spice/kokmod_int1.spice spice/kokmod_ota1.spice spice/kokmod_bootsw.spice
	mkdir -p build/lvs
	grep -hv '^Cwire' $^ > $@

# BEHAVIOURAL MODEL
# Contracted multiply-adds are kept off, so the chaotic loop gives the same codes on every machine.
.PHONY: model
model: build/model/kokmod_model_bench

build/model/kokmod_model_bench: model/kokmod_model.sv model/kokmod_model_bench.sv
	mkdir -p build/model
	verilator --binary --timing -O2 --build-jobs 1 -CFLAGS -ffp-contract=off -Mdir build/model/obj \
	  --top-module kokmod_model_bench -o ../kokmod_model_bench $^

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

# THE DC BENCH ON THE EXTRACTED FIRST INTEGRATOR, RESULTS RECORDED IN doc/design_notes.md
# 30 to 37 CPU minutes a run: the three inputs at tt, then -0.6 FS at ss and ff (sweeps/dc_extracted.toml).
# Both runs go ahead, and the target fails if either one misses.
dc-extracted: logic layout
	signoff sim sweeps/dc_extracted.toml dc --corner tt_27C_1v80 --at dcin=-0.6,0,0.6 --out build/dc_extracted/tt; \
	typical=$$?; \
	signoff sim sweeps/dc_extracted.toml dc --corner ss_m40C_1v62,ff_85C_1v98 --at dcin=-0.6 --out build/dc_extracted/corners; \
	corners=$$?; \
	[ $$typical -eq 0 ] && [ $$corners -eq 0 ]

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

# PLOTS, FROM THE RUN FOLDERS OF THE LAST WHOLE SIGN-OFF
# RUN names that sign-off run in the titles, for example RUN="clean-clone CI of commit 1234abc".
SPEC = build/signoff/kokmod/spec
RUN ?= the last signoff run

plots: build/layout/kokmod_int1.gds
	$(PYTHON) layout/render.py build/layout/kokmod_int1.gds doc/plots/kokmod_int1_layout.png
	$(PYTHON) -m kokmod.plots dc-run $(SPEC)/dc/tt_27C_1v80_dcin_0.6 0.6 "dc run, tt_27C_1v80, +0.6 FS, schematic, $(RUN)" doc/plots/dc_tt_plus06.png
	$(PYTHON) -m kokmod.plots transfer $(SPEC) "dc error at three inputs, transistors (schematic), $(RUN)" doc/plots/dc_transfer.png
	$(PYTHON) -m kokmod.plots trim $(SPEC) "trim steps at 27 C and 1.8 V, schematic, $(RUN)" doc/plots/trim_steps.png
	$(PYTHON) -m kokmod.plots spectrum $(SPEC)/sndr/tt_27C_1v80 "output spectrum, -2 dBFS, model at tt_27C_1v80, $(RUN)" doc/plots/spectrum_tt.png
	$(PYTHON) -m kokmod.plots levels $(SPEC)/sndr/tt_27C_1v80 "SNDR against input level, model at tt_27C_1v80, $(RUN)" doc/plots/sndr_levels_tt.png

# DATASHEET TABLES, FROM THE SAME RUN
datasheet:
	$(PYTHON) -m kokmod.datasheet build/signoff/kokmod/spec/values.csv "$(RUN)"
	$(PYTHON) -m kokmod.datasheet build/signoff/kokmod_int1/spec/values.csv "$(RUN)" --config signoff/kokmod_int1.toml
