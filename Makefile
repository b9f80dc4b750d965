# cascaderatio build, tests and sign-off

SHELL   := /bin/bash
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := bias innet fbsw ota1 cint1 ota2 rcint2 comp
SCH     := $(CELLS:%=cells/%.sch)
NETS    := $(CELLS:%=build/cells/%.spice)
CONFIG  := signoff/cascaderatio.toml

.PHONY: all netlists cosim demo test unit signoff ota1_chop ota_swing clean
# xschem runs that start together can exit with no netlist: netlist one cell at a time.
.NOTPARALLEL:

# ---- Checks before anything runs -------------------------------------------------------------
# Every goal first checks the kit and each tool that it calls, names each one missing on a line
# of its own and stops before it runs anything. A build step's own tools and kit files count only
# when make would run that step (`make -q` on its products), so that on a built tree `make unit`
# runs without signoff or Magic.
KIT      := $(PDK_ROOT)/sky130A
MAGICRC  := $(KIT)/libs.tech/magic/sky130A.magicrc
THIS_MAKEFILE := $(abspath $(lastword $(MAKEFILE_LIST)))

# Build steps: their products, tools and kit files
BUILD_STEPS      := cells cosim layout extract model
cells.products   := $(NETS)
cells.tools      := xschem
cells.kit        := $(XSCHEMRC)
cosim.products   := build/ratio_logic_cosim.so
cosim.tools      := ngspice verilator g++
layout.products  := build/layout/ota1.gds
layout.tools     := magic grep
layout.kit       := $(MAGICRC)
extract.products := build/extracted/ota1_fingers.spice
extract.tools    := signoff magic netgen $(PYTHON)
extract.kit      := $(MAGICRC)
model.products   := build/model/model_run
model.tools      := verilator g++

# Goals: the build steps they can run, the tools their own recipes call, the kit they read and
# the Python modules they import. `signoff sim` extracts the drawn core with Magic and Netgen and
# runs benches in ngspice and python3, and the whole run also calls the DRC, logic and flow tools.
SIM_TOOLS := signoff magic netgen ngspice python3
RUN_TOOLS := $(SIM_TOOLS) klayout iverilog vvp verilator g++ yosys openroad bash

steps.netlists        := cells
steps.cosim           := cosim
steps.layout          := layout
steps.extract         := cells layout extract
steps.layout_png      := layout
steps.model           := model
steps.model_deadband  := model
steps.seq_bench       :=
steps.decim_bench     :=
steps.seq_flow        :=

tools.all             := $(PYTHON)
tools.netlists        := $(PYTHON)
tools.unit            := $(PYTHON) iverilog vvp ngspice
tools.signoff         := $(RUN_TOOLS)
tools.test            := $(tools.unit) $(tools.signoff)
tools.demo            := $(SIM_TOOLS) tee grep head sed awk
tools.ota1_chop       := $(SIM_TOOLS)
tools.ota_swing       := $(SIM_TOOLS)
tools.model_deadband  := $(PYTHON)
tools.model_records   := $(SIM_TOOLS) $(PYTHON)
tools.datasheet       := $(SIM_TOOLS) $(PYTHON)
tools.seq_bench       := bash iverilog vvp verilator g++
tools.decim_bench     := bash iverilog vvp
tools.seq_flow        := bash make yosys openroad
tools.crossings       := $(SIM_TOOLS) $(PYTHON) tee
tools.layout_png      := $(PYTHON_EXE)

kit.signoff           := $(KIT)
kit.test              := $(KIT)
kit.demo              := $(KIT)
kit.ota1_chop         := $(KIT)
kit.ota_swing         := $(KIT)
kit.model_records     := $(KIT)
kit.datasheet         := $(KIT)
kit.crossings         := $(KIT)
kit.seq_flow          := $(KIT)
kit.layout_png        := $(KIT)/libs.tech/klayout/tech/sky130A.lyp

modules.unit          := pytest numpy
modules.model_records := numpy
modules.datasheet     := numpy matplotlib

# Run no check inside the checks' own `make -q`, nor for clean alone
GOALS := $(or $(MAKECMDGOALS),all)
ifneq ($(PREFLIGHT),done)
ifneq ($(GOALS),clean)

# Find the steps that can run, and those that make would run now
due = $(shell $(MAKE) -q --no-print-directory -f $(THIS_MAKEFILE) PREFLIGHT=done $(1) >/dev/null 2>&1 || echo due)
goal_steps = $(if $(filter undefined,$(origin steps.$(1))),$(BUILD_STEPS),$(steps.$(1)))
STEPS := $(sort $(foreach goal,$(GOALS),$(call goal_steps,$(goal))))
DUE   := $(if $(filter clean,$(GOALS)),$(STEPS),$(foreach step,$(STEPS),$(if $(call due,$($(step).products)),$(step))))

# Gather what the goals need
NEED_TOOLS   := $(sort $(foreach goal,$(GOALS),$(tools.$(goal))) $(foreach step,$(DUE),$($(step).tools)))
NEED_KIT     := $(sort $(foreach goal,$(GOALS),$(kit.$(goal))) $(foreach step,$(DUE),$($(step).kit)))
NEED_MODULES := $(sort $(foreach goal,$(GOALS),$(modules.$(goal))))

# Name each one missing
MISSING_TOOLS := $(foreach tool,$(NEED_TOOLS),$(if $(shell command -v $(tool)),,$(tool)))
MISSING_KIT   := $(if $(NEED_KIT),$(if $(wildcard $(KIT)),$(foreach file,$(NEED_KIT),$(if $(wildcard $(file)),,$(file))),$(KIT)))
MISSING_MODULES := $(if $(filter $(PYTHON),$(MISSING_TOOLS)),,$(foreach module,$(NEED_MODULES),$(if $(shell $(PYTHON) -c 'import $(module)' 2>/dev/null && echo found),,$(module))))
MISSING_SETTINGS := $(if $(filter layout_png,$(GOALS)),$(if $(PYTHON_EXE),,PYTHON_EXE))

$(foreach tool,$(MISSING_TOOLS),$(info missing tool: $(tool) is not on PATH))
$(foreach name,$(MISSING_SETTINGS),$(info missing setting: $(name) is not set (a Python with the klayout module)))
$(if $(filter $(KIT),$(MISSING_KIT)),$(info missing kit: PDK_ROOT=$(PDK_ROOT) holds no sky130A (set PDK_ROOT to the folder that holds the SKY130 kit)))
$(foreach file,$(filter-out $(KIT),$(MISSING_KIT)),$(info missing kit file: $(file)))
$(foreach module,$(MISSING_MODULES),$(info missing Python module: $(PYTHON) can't import $(module) (pip install -r tests/requirements.txt)))
MISSING := $(strip $(MISSING_TOOLS) $(MISSING_SETTINGS) $(MISSING_KIT) $(MISSING_MODULES))
ifneq ($(MISSING),)
$(error make $(GOALS) stopped before running anything: $(words $(MISSING)) missing, named above)
endif

endif
endif

all: netlists cosim extract model

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $< > build/cells/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*; see build/cells/$*.log"; exit 1; }

netlists: $(NETS)
	$(PYTHON) tools/netcheck.py $(NETS)

# The logic in ngspice: Verilator through ngspice's vlnggen script. Its output is named after
# the first Verilog (.v) file, the wrapper with one input and one output vector. rtl/logic.f lists
# the logic's sources for every tool that reads them.
RTL := $(shell sed -e '/^\/\//d' rtl/logic.f)
cosim: build/ratio_logic_cosim.so

build/ratio_logic_cosim.so: rtl/logic.f $(RTL) rtl/ratio_logic_cosim.v
	@mkdir -p build && rm -rf build/ratio_logic_cosim_obj_dir $@
	cd build && ngspice vlnggen $(RTL:%=../%) ../rtl/ratio_logic_cosim.v > vlnggen.log 2>&1
	@test -s $@ || { echo "vlnggen built no library; see build/vlnggen.log"; exit 1; }

clean:
	rm -rf build

# ---- Tests -------------------------------------------------------------------------------------
# Run the project's own tests, none of them a sign-off check
unit: all
	@mkdir -p build
	iverilog -g2012 -o build/seq_tb.vvp rtl/seq.sv tests/seq_tb.sv
	vvp -n build/seq_tb.vvp
	ngspice -b benches/seq_smoke.sp
	$(PYTHON) -m pytest -q tests

# Run both sign-off configurations side by side; the drawn core's log follows the other's.
signoff: all
	signoff run signoff/ota1.toml > build/signoff-ota1.log 2>&1 & drawn=$$!; \
	signoff run $(CONFIG); whole=$$?; \
	wait $$drawn; core=$$?; \
	echo "---- signoff run signoff/ota1.toml ----"; cat build/signoff-ota1.log; \
	echo "signoff: cascaderatio exited $$whole, ota1 exited $$core"; \
	test $$whole -eq 0 && test $$core -eq 0

test: unit signoff

# make demo: X = 300 mV, Y = 150 mV, gain one, at typical; the density beside its ideal, 1/3.
# pipefail keeps signoff's exit status through tee, and a run that prints no density fails.
demo: all
	set -o pipefail; signoff sim $(CONFIG) mod_g1 --corner tt --out build/signoff/demo 2>&1 | tee build/demo.log
	@density=$$(sed -nE 's/^mod_g1 tt: (.*[ ,])?density=([-+]?[0-9][-+0-9.e]*).*/\2/p' build/demo.log | head -1); \
	  test -n "$$density" || { echo "demo: signoff printed no density for mod_g1; see build/demo.log"; exit 1; }; \
	  awk -v density="$$density" 'BEGIN { printf "density = %.5f (ideal 1/3 = 0.33333, error %+.5f)\n", density, density - 1/3 }'

# Run OTA1's chop-charge bench (design review R2) at three corners, outside CI
ota1_chop: all
	signoff sim benches/review.toml ota1_chop --corner tt,ss_cold,ff_hot --out build/signoff/ota1_chop

# Run both OTAs' DC gain against differential output swing at three corners, outside CI. The two
# benches share one command, because signoff sim empties its --out folder before it runs.
ota_swing: all
	signoff sim benches/review.toml ota1_swing ota2_swing --corner tt,ss_cold,ff_hot -j 3 \
	  --out build/signoff/ota_swing

# ---- Drawn core ------------------------------------------------------------------------------
# ota1's layout: Magic draws layout/ota1.tcl in batch. Magic exits 0 even when the script stops
# on an error, so the GDS is removed first and the log is searched for errors.
.PHONY: layout layout_png

layout: build/layout/ota1.gds

build/layout/ota1.gds: layout/ota1.tcl
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota1.tcl < /dev/null > build/layout/ota1.log 2>&1
	@! grep -i "error" build/layout/ota1.log || { echo "Magic failed; see build/layout/ota1.log"; rm -f $@; exit 1; }
	@test -s $@ || { echo "Magic wrote no GDS; see build/layout/ota1.log"; exit 1; }
	@grep "^ota1:" build/layout/ota1.log

# Magic's extraction by signoff, then each device's parallel fingers merged into one again
.PHONY: extract
extract: build/extracted/ota1_fingers.spice

build/extracted/ota1_fingers.spice: build/layout/ota1.gds build/cells/ota1.spice tools/mergefingers.py
	@rm -f $@
	signoff extract layout/extract.toml ota1
	$(PYTHON) tools/mergefingers.py build/extracted/ota1.spice $@

# The layout picture in docs/, drawn by KLayout with the kit's layer colours ($PYTHON_EXE has klayout)
layout_png: build/layout/ota1.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/ota1.gds docs/ota1_layout.png

# ---- Real-number model ---------------------------------------------------------------------
# The loop model around rtl/seq.sv itself, built by Verilator on one thread with portable code.
# The model's files are named for their block (loop.sv holds loop_model) and its processes step
# with blocking assignments from initialised variables, so those three warnings are off; every
# other -Wall warning stops the build. --unroll-count 8 keeps the set-up's matrix loops rolled
# (a fourth of the build time, and a faster run).
MODEL_SRC := $(RTL) model/loop.sv model/modulator.sv model/run.sv
PARAMS    ?= model/params/typical.params
.PHONY: model model_deadband

model: build/model/model_run

build/model/model_run: $(MODEL_SRC)
	@mkdir -p build/model && rm -rf build/model/obj $@
	verilator --binary --timing -O3 --unroll-count 8 -Wall -Wno-DECLFILENAME -Wno-BLKSEQ \
	  -Wno-PROCASSINIT --no-sched-zero-delay --timescale 1ns/1ps --top-module model_run \
	  --build-jobs 1 -MAKEFLAGS OPT_FAST=-O2 -Mdir build/model/obj -o model_run $(MODEL_SRC) \
	  > build/model/verilator.log 2>&1 || { grep -E '%(Error|Warning)' build/model/verilator.log; exit 1; }
	cp build/model/obj/model_run $@

# Sweep X = Y on the model: 21 points within +-1e-3, 2^16 periods each; docs/model-deadband.md
model_deadband: build/model/model_run
	$(PYTHON) tools/model_deadband.py --params $(PARAMS)

# Long records on the model, outside CI: the model bench's parameters at three corners, then
# density against input, SNDR of the bits and the words against level, the two-tap feedback, the
# budget, the seeds, the worst mismatch sample of fbsw_edge at tt, and automatic range on ramps
# and steps (docs/model-records.md)
RECORDS_SIM := build/records/sim/spec/model
# Name the tree that the records come from, as it stood when make started; the records themselves
# rewrite files under docs/, so those do not count as changes.
RUN_COMMIT := $(shell git describe --always 2>/dev/null || echo no commit)$(shell git diff --quiet HEAD -- . ':(exclude)docs' 2>/dev/null || echo -dirty)
.PHONY: model_records datasheet seq_bench decim_bench seq_flow

model_records: all
	signoff sim signoff/cascaderatio.toml model --corner tt,ss_cold,ff_hot --out build/records/sim
	@# Keep going when a sample misses fbsw_edge_mismatch: the records take every sample's e, and
	@# model_records.py fails unless all 20 printed one
	-signoff sim signoff/cascaderatio.toml fbsw_edge_sample --corner tt --samples 20 -j 2 --out build/records/edge
	$(PYTHON) tools/model_records.py --work build/records \
	  --edge-samples build/records/edge/spec/fbsw_edge_sample --edge-count 20 \
	  --params tt=$(RECORDS_SIM)/tt/model.params ss_cold=$(RECORDS_SIM)/ss_cold/model.params \
	  ff_hot=$(RECORDS_SIM)/ff_hot/model.params --out docs/model-records.md \
	  --run "make model_records at $(RUN_COMMIT)"

# The datasheet's plots: the records above, OTA1's loop gain at three corners, the model's spectrum
datasheet: model_records
	signoff sim benches/datasheet.toml loop_curve --corner tt,ss_cold,ff_hot --out build/datasheet/sim
	$(PYTHON) tools/datasheet_plots.py --model $(RECORDS_SIM) --records build/records/model-records.csv \
	  --loop build/datasheet --out docs --run "make datasheet at $(RUN_COMMIT)"

# ---- Logic: the sequencer's and the decimator's benches around the model, and the stock flow ---
seq_bench:
	bash tools/seq_bench.sh

decim_bench:
	bash tools/decim_bench.sh

# Run it in build/seq_flow and print route_violations, both slacks and the areas
seq_flow:
	flow/seq_flow.sh

# ---- Crossings, outside CI -------------------------------------------------------------------
# Run each block's shortest bench at the crossings of benches/crossings.toml, one corner at a
# time with two mismatch samples where a row has samples (signoff takes none or two or more), then
# mod_g1 once fast and hot at the low supply; docs/crossings.md is written from the logs.
CROSSINGS := ff_hot_lowv ss_cold_rclow ff_hot_rchigh tt_lowv tt_highv
CROSS_BENCHES := ota1_ol ota1_loop ota1_cmloop ota2_loop ota2_cmloop comp offset fbsw_edge reset startup
.PHONY: crossings

crossings: all
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $$corner --samples 2 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  echo "signoff sim exited $$? at $$corner" | tee -a build/crossings/$$corner.log; \
	done
	signoff sim benches/crossings.toml mod_g1 --corner ff_hot_lowv --out build/crossings/mod_g1 \
	  > build/crossings/mod_g1.log 2>&1; echo "signoff sim exited $$? for mod_g1" | tee -a build/crossings/mod_g1.log
	$(PYTHON) tools/crossings_table.py build/crossings $(CROSSINGS) > docs/crossings.md
