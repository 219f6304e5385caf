# rhiqcol: netlists, tests, sign-off and the longer sweeps

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/rhiqcol.toml
CORNER ?= tt_025C_1v80
RUN := build/signoff/rhiqcol.sim.ramp/spec/ramp/$(CORNER)

.PHONY: all netlists check-netlists layout layout-png tests test-measure test-rtl logic flow signoff ramp plot headroom mismatch30 comparator30 datasheet-runs datasheet-plots datasheet-html clean

all: netlists tests

# NETLISTS
netlists:
	$(PYTHON) scripts/netlist_gen.py

check-netlists: netlists
	git diff --exit-code -- spice/mirror_array.sp spice/encoder.sp spice/rhiqcol.sp

# LAYOUT: mirror_array drawn from the kit's generators into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mirror_array.tcl > build/magic_layout.log 2>&1 || { tail -20 build/magic_layout.log; exit 1; }
	test -s build/layout/mirror_array.gds

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/mirror_array.gds doc/mirror_array.png

# TESTS
tests: test-measure test-rtl

test-measure:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# the clock gate's functional model, read from the kit as a library
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_LIBRARY := -DFUNCTIONAL -DUNIT_DELAY= -l $(CELL_MODELS)/primitives.v -l $(CELL_MODELS)/sky130_fd_sc_hd.v

test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall $(CELL_LIBRARY) -o build/rtl/sequencer_tb.vvp rtl/rhiqcol_sequencer.sv tests/sequencer_tb.sv
	vvp -n build/rtl/sequencer_tb.vvp | tee build/rtl/sequencer_tb.log
	grep -q '^failures = 0$$' build/rtl/sequencer_tb.log

# LOGIC: the sequencer's bench around the model and its reset test, as signoff runs them
logic:
	mkdir -p build/logic
	$(PYTHON) benches/logic.py bench | tee build/logic/bench.txt
	$(PYTHON) benches/logic.py reset | tee build/logic/reset.txt
	grep -q '^failures = 0$$' build/logic/bench.txt
	grep -q '^unknown_outputs = 0$$' build/logic/reset.txt

# SEQUENCER FLOW: the stock OpenROAD flow into build/flow, then its figures
flow:
	flow/run_flow.sh
	$(PYTHON) scripts/flow_report.py build/flow

# SIGN-OFF
signoff:
	$(SIGNOFF) run $(CONFIG)

# MAIN JOB: whole-circuit ramp at one corner, codes, DNL and a plot into build/
# The bench's deck runs its transient from a control block, where ngspice prints no
# progress whatever the spice init says, so sim_progress.py prints the elapsed time and
# ngspice's CPU time every minute instead.
ramp: layout
	@echo "ramp: whole circuit at $(CORNER), 170 conversions of a 0.1 LSB ramp, schematic with the mirror array extracted"
	@echo "ramp: about 16 CPU-minutes at tt in CI here, two or three times longer on a slow host"
	$(PYTHON) scripts/sim_progress.py --label ramp -- $(SIGNOFF) sim $(CONFIG) ramp --corner $(CORNER) --samples 0
	$(PYTHON) scripts/rhiqcol_measure.py ramp $(RUN)/ramp.txt --expect 170
	$(PYTHON) scripts/plot_ramp.py $(RUN)/ramp.txt build/ramp_$(CORNER).png
	@echo "ramp: plot in build/ramp_$(CORNER).png"

# LONGER SWEEPS, recorded in doc/
# corner:label:--at settings joined by +
HEADROOM_RUNS := tt_025C_1v80:tt_25C_1.80V: ss_n40C_1v71:ss_-40C_1.71V: ff_105C_1v89:ff_105C_1.89V: \
	ss_n40C_1v71:ss_105C_1.71V:temp=105 ff_105C_1v89:ff_-40C_1.71V:temp=-40+vdd=1.71
headroom: layout
	mkdir -p build/headroom
	set -e; for run in $(HEADROOM_RUNS); do \
		corner=$${run%%:*}; rest=$${run#*:}; label=$${rest%%:*}; at=$${rest#*:}; \
		$(SIGNOFF) sim $(CONFIG) headroom --corner $$corner --samples 0 $${at:+--at $$(echo $$at | sed 's/+/ --at /g')}; \
		cp build/signoff/rhiqcol.sim.headroom/spec/headroom/$$corner*/run.log build/headroom/$$label.log; \
		done
	$(PYTHON) scripts/headroom_table.py $(foreach r,$(HEADROOM_RUNS),"$(word 2,$(subst :, ,$(r)))=build/headroom/$(word 2,$(subst :, ,$(r))).log") > build/headroom/table.rst
	cat build/headroom/table.rst

mismatch30: layout
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt_025C_1v80 --samples 30 -j 2

# one comparator's trip point, 30 fixed-seed mismatch samples at each corner, mean and sigma
TRIP_CORNERS := tt_025C_1v80 ss_n40C_1v71 ff_105C_1v89
comparator30:
	set -e; for corner in $(TRIP_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) comparator_trip --corner $$corner --samples 30 -j 2 --out build/signoff/comparator30_$$corner; \
		echo "$$corner:"; \
		$(PYTHON) scripts/trip_stats.py build/signoff/comparator30_$$corner/spec/comparator_trip/$${corner}_sample_*/post.log; \
		done

# DATASHEET: figures from two runs of their own, the only target that draws into doc/
DS_RAMP := build/signoff/ds_ramp/spec/ramp/tt_025C_1v80
DS_TESTMODE := build/signoff/ds_testmode/spec/testmode/tt_025C_1v80
datasheet-runs: layout
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt_025C_1v80 --samples 0 -j 1 --out build/signoff/ds_ramp
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt_025C_1v80 --samples 0 -j 1 --out build/signoff/ds_testmode

datasheet-plots:
	@for file in $(DS_RAMP)/ramp.txt $(DS_TESTMODE)/testmode.txt $(DS_TESTMODE)/testmode_drive.txt; do \
		test -s $$file || { echo "datasheet-plots: $$file is missing, run make datasheet-runs"; exit 1; }; done
	$(PYTHON) scripts/plot_ramp.py $(DS_RAMP)/ramp.txt doc/transfer_tt.png --dnl doc/dnl_tt.png --label "simulated, array extracted"
	$(PYTHON) scripts/plot_ramp.py $(DS_RAMP)/ramp.txt doc/ramp_tt_025C_1v80.png
	$(PYTHON) scripts/plot_testmode.py $(DS_TESTMODE) doc/test_mode_timing.png
	$(PYTHON) scripts/rhiqcol_measure.py ramp $(DS_RAMP)/ramp.txt --expect 170
	$(PYTHON) scripts/output_timing.py $(DS_RAMP)/ramp.txt
	@for png in doc/transfer_tt.png doc/dnl_tt.png doc/ramp_tt_025C_1v80.png doc/test_mode_timing.png; do \
		test $$(stat -c %s $$png) -lt 100000 || { echo "datasheet-plots: $$png is 100 kB or more"; exit 1; }; done

datasheet-html:
	mkdir -p build/doc
	cp doc/*.png build/doc/
	rst2html.py --halt=warning doc/datasheet.rst build/doc/datasheet.html

clean:
	rm -rf build
