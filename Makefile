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

all: netlists cosim extract model

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $< > build/cells/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*; see build/cells/$*.log"; exit 1; }

netlists: $(NETS)
	$(PYTHON) tools/netcheck.py $(NETS)

# The sequencer in ngspice: Verilator through ngspice's vlnggen script. Its output is named
# after the first Verilog (.v) file, the wrapper with one input and one output vector.
cosim: build/seq_cosim.so

build/seq_cosim.so: rtl/seq.sv rtl/seq_cosim.v
	@mkdir -p build && rm -rf build/seq_cosim_obj_dir $@
	cd build && ngspice vlnggen ../rtl/seq.sv ../rtl/seq_cosim.v > vlnggen.log 2>&1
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
demo: all
	signoff sim $(CONFIG) mod_g1 --corner tt --out build/signoff/demo | tee build/demo.log
	@grep -o 'density=[-0-9.e+]*' build/demo.log | head -1 | sed 's/density=//' | \
	  awk '{ printf "density = %.5f (ideal 1/3 = 0.33333, error %+.5f)\n", $$1, $$1 - 1/3 }'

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
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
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
MODEL_SRC := rtl/seq.sv model/loop.sv model/modulator.sv model/run.sv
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
# density against input, SNDR against level, the two-tap feedback, the budget and the seeds
# (docs/model-records.md)
RECORDS_SIM := build/records/sim/spec/model
.PHONY: model_records datasheet seq_bench seq_flow

model_records: all
	signoff sim signoff/cascaderatio.toml model --corner tt,ss_cold,ff_hot --out build/records/sim
	$(PYTHON) tools/model_records.py --work build/records \
	  --params tt=$(RECORDS_SIM)/tt/model.params ss_cold=$(RECORDS_SIM)/ss_cold/model.params \
	  ff_hot=$(RECORDS_SIM)/ff_hot/model.params --out docs/model-records.md

# The datasheet's plots: the records above, OTA1's loop gain at three corners, the model's spectrum
datasheet: model_records
	signoff sim benches/datasheet.toml loop_curve --corner tt,ss_cold,ff_hot --out build/datasheet/sim
	$(PYTHON) tools/datasheet_plots.py --model $(RECORDS_SIM) --records build/records/model-records.csv \
	  --loop build/datasheet --out docs

# ---- Sequencer: its bench around the model, and the stock flow --------------------------------
seq_bench:
	bash tools/seq_bench.sh

# Run it in build/seq_flow and print route_violations, slack_slow_ns and slack_fast_ns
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
