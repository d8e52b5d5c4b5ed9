# sram32x8 build

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD   := $(ROOT)/build
SEQ_DIR := $(BUILD)/seq
SEQ_SRC := $(ROOT)/rtl/sram_seq.sv $(ROOT)/rtl/sram_seq_cosim.sv

.PHONY: seq clean
.DEFAULT_GOAL := all

# Sequencer as a d_cosim library (Verilator, through ngspice's vlnggen).
# SEQ_START_RETAIN: the benches rely on it to start from a collapsed retention
# state, and apply RSTB for a normal start. vlnggen names the library after
# the first .v source: the cosim top is linked in as sram_seq.v. Keep the path
# lower case.
seq: $(SEQ_DIR)/sram_seq.so

$(SEQ_DIR)/sram_seq.so: $(SEQ_SRC)
	rm -rf $(SEQ_DIR)/sram_seq_obj_dir $(SEQ_DIR)/sram_seq.v $@
	mkdir -p $(SEQ_DIR)
	ln -s $(ROOT)/rtl/sram_seq_cosim.sv $(SEQ_DIR)/sram_seq.v
	cd $(SEQ_DIR) && ngspice -b vlnggen -- -sv -Wall -Wno-DECLFILENAME \
	    -DSEQ_START_RETAIN --top-module sram_seq_cosim \
	    $(ROOT)/rtl/sram_seq.sv sram_seq.v
	test -f $@

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- benches

STIM := $(BUILD)/stim
CONFIGS := $(wildcard $(ROOT)/signoff/*.toml)
LIMITS := $(wildcard $(ROOT)/signoff/*.limits.toml) $(ROOT)/signoff/corners.toml
RUN_CONFIGS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all stim core run test unit signoff

all: seq stim core layout seq-cells

# bench stimulus and expected reads, generated from tools/stimulus.py
stim: $(STIM)/macro.json

$(STIM)/macro.json: $(ROOT)/tools/stimulus.py
	python3 $(ROOT)/tools/stimulus.py $(STIM)

# the core's top level is typed out by its generator; fail if the committed copy is stale
core:
	python3 $(ROOT)/ip/gen_core.py | cmp -s - $(ROOT)/ip/sram32x8_core.sp || \
	    { echo "ip/sram32x8_core.sp differs from ip/gen_core.py's output"; exit 1; }

# the whole macro at typical, about 35 CPU-minutes; the deck's own progress lines are shown
# as it goes
RUN_OUT := build/signoff/run

run: all
	@cd $(ROOT) && rm -rf $(RUN_OUT) && \
	    { signoff sim signoff/sram32.toml macro --corner tt --out $(RUN_OUT) & pid=$$!; } && \
	    shown=; while kill -0 $$pid 2>/dev/null; do \
	        sleep 5; line=$$(grep -ah '^progress:' $(RUN_OUT)/spec/macro/tt/run.log 2>/dev/null | tail -1); \
	        if [ -n "$$line" ] && [ "$$line" != "$$shown" ]; then echo "$$line"; shown=$$line; fi; \
	    done; wait $$pid

unit:
	cd $(ROOT) && python3 -m pytest -q tests

# unit tests, then every configuration whole, then the pending list
test: all unit signoff

# wall and CPU time of each configuration; the CPU time is the shell's waited-for children
# (signoff and every simulation under it), read from /proc in clock ticks
CHILD_TICKS = awk '{print $$16 + $$17}' /proc/$$$$/stat

signoff: all
	@cd $(ROOT) && tick=$$(getconf CLK_TCK) && for config in $(RUN_CONFIGS); do \
	    start=$$(date +%s); cpu=$$($(CHILD_TICKS)); \
	    signoff run $${config#$(ROOT)/} || exit 1; \
	    wall=$$(( $$(date +%s) - start )); cpu=$$(( $$($(CHILD_TICKS)) - cpu )); \
	    echo "$${config#$(ROOT)/}: wall $$(( wall / 60 )) min $$(( wall % 60 )) s," \
	        "CPU $$(( cpu / tick / 60 )) min"; \
	done
	@echo "== signoff/pending"
	@if [ -s $(ROOT)/signoff/pending ]; then cat $(ROOT)/signoff/pending; else echo "(no rows)"; fi

# ---------------------------------------------------------------- layout

# any Python with the klayout module: $(PYTHON_EXE) where it is set, else python3
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
GDS := $(BUILD)/gds

.PHONY: layout picture

layout: $(GDS)/colslice.gds

# the drawing takes its devices' sizes from the block netlists
$(GDS)/colslice.gds: $(ROOT)/layout/colslice.py $(addprefix $(ROOT)/ip/,bitcell.sp column.sp wdriver.sp senseamp.sp)
	mkdir -p $(GDS)
	$(KLAYOUT_PYTHON) $(ROOT)/layout/colslice.py $@

# the slice's plot in docs/, committed
picture: $(GDS)/colslice.gds
	$(KLAYOUT_PYTHON) $(ROOT)/layout/plot.py $< $(ROOT)/docs/colslice.png

# ---------------------------------------------------------------- sequencer flow

# The sequencer through the kit's OpenROAD flow, and its routed netlist as a subcircuit of kit
# cells for the power benches. Fill and tap cells, which hold no devices, are left out.
SEQ_FLOW := $(BUILD)/flow
SEQ_CELLS := $(SEQ_DIR)/sram_seq_cells.sp
SEQ_GATES := $(SEQ_DIR)/sram_seq_gates.v
SEQ_RESULTS := $(SEQ_FLOW)/orfs/results/sky130hd/sram_seq/base
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: seq-cells

seq-cells: $(SEQ_CELLS) $(SEQ_GATES)

$(SEQ_CELLS): $(ROOT)/rtl/sram_seq.sv $(ROOT)/flow/config.mk $(ROOT)/flow/constraint.sdc \
    $(ROOT)/flow/seq_flow.sh $(wildcard $(ROOT)/flow/*.tcl)
	$(ROOT)/flow/seq_flow.sh $(SEQ_FLOW)
	mkdir -p $(SEQ_DIR)
	CELLS_ODB=$(SEQ_RESULTS)/6_final.odb CELLS_KIT_SPICE=$(KIT_SPICE) CELLS_OUT=$@.tmp \
	    openroad -no_init -exit $(ROOT)/flow/cells.tcl
	mv $@.tmp $@

# the routed netlist under its own module name, for the reset test beside the RTL
$(SEQ_GATES): $(SEQ_CELLS)
	sed 's/^module sram_seq (/module sram_seq_gates (/' $(SEQ_RESULTS)/6_final.v > $@.tmp
	grep -q '^module sram_seq_gates (' $@.tmp
	mv $@.tmp $@

# ---------------------------------------------------------------- crossings

# Each block's shortest bench where the supply and temperature ranges cross the process
# corners, run once outside CI. The corner gives the process; vdd and temp each take their
# own --at, since commas inside one would sweep.
CROSSINGS := ss:1.98:-40 ff:1.62:85 sf:1.62:85 fs:1.62:-40 ff:1.98:-40
CROSSING_BENCHES := snm latch

.PHONY: crossings

crossings:
	@cd $(ROOT) && status=0; for point in $(CROSSINGS); do \
	    set -- $$(echo $$point | tr ':' ' '); \
	    echo "== $$1 $$2 V $$3 C"; \
	    signoff sim signoff/sram32.toml $(CROSSING_BENCHES) --corner $$1 --at vdd=$$2 \
	        --at temp=$$3 -j 3 --out build/signoff/crossings/$$1_$$2v_$$3c || status=1; \
	    signoff sim signoff/colslice.toml slice --corner $$1 --at vdd=$$2 \
	        --at temp=$$3 -j 1 --out build/signoff/crossings/slice_$$1_$$2v_$$3c || status=1; \
	done; exit $$status

# ---------------------------------------------------------------- model

MODEL_SRC := $(ROOT)/rtl/sram32x8_model.sv $(ROOT)/rtl/sram_seq.sv

.PHONY: march

# the model's March C- in Icarus with its typical defaults
march: $(BUILD)/model/march.vvp
	vvp -n $<

$(BUILD)/model/march.vvp: $(ROOT)/model/march_tb.sv $(MODEL_SRC)
	mkdir -p $(BUILD)/model
	iverilog -g2012 -o $@ -s march_tb $^

# ---------------------------------------------------------------- datasheet

# Sweeps behind the datasheet's curves, run once outside CI: access over temperature and
# supply at ss and tt, power-down current over temperature at ff and tt, and the nominal
# cell's butterfly at tt. Each takes two cores at most. Where the sleep bench's settling rule
# refuses a figure the target ends non-zero, and the plots draw those runs as not settled.
CURVES := $(BUILD)/signoff
SWEEP_TEMPS := -40,27,85
SWEEP_VDDS := 1.62,1.8,1.98

# the offset histograms read the samples of a whole signoff run of sram32.toml
SIGNOFF_RUN ?= $(BUILD)/signoff/sram32

.PHONY: curves plots datasheet

curves: all
	@cd $(ROOT) && status=0; \
	for corner in ss tt; do \
	    signoff sim signoff/sram32.toml access --corner $$corner --at temp=$(SWEEP_TEMPS) \
	        --at vdd=$(SWEEP_VDDS) -j 2 --out $(CURVES)/curves_access_$$corner || status=1; \
	done; \
	for corner in ff tt; do \
	    signoff sim signoff/sram32.toml sleep --corner $$corner --at temp=$(SWEEP_TEMPS) -j 2 \
	        --out $(CURVES)/curves_sleep_$$corner || status=1; \
	done; \
	signoff sim signoff/sram32.toml snm --corner tt --samples 0 --at vdd=1.8 -j 1 \
	    --out $(CURVES)/curves_snm_tt || status=1; \
	exit $$status

plots:
	python3 $(ROOT)/tools/plots.py $(CURVES) $(SIGNOFF_RUN) $(ROOT)/docs

# results table of docs/datasheet.md from the last whole run, named by RUN
datasheet:
	@test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="clean-clone CI run of commit abc1234"'; exit 1; }
	python3 $(ROOT)/tools/datasheet.py "$(RUN)" --sram32 $(BUILD)/signoff/sram32 \
	    --colslice $(BUILD)/signoff/colslice
