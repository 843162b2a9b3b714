# ------------------------------------------------------------------------------
# Makefile  builds, layout, flow, tests and the crossing runs
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL      := rtl/tetrarange_ctrl.sv
MODEL    := model/tetrarange_rnm.sv
COSIM    := build/cosim/tetrarange_cosim.vvp
TB       := build/rtl/tetrarange_ctrl_tb.vvp
CORE_GDS := build/layout/integrator_core.gds

.PHONY: all test-rtl rtl-bench synth-check clean

all: $(COSIM) $(CORE_GDS)

# ------------------------------------------------------------------------------
# d_cosim image
# ------------------------------------------------------------------------------

$(COSIM): rtl/tetrarange_cosim.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s tetrarange_cosim $^

# ------------------------------------------------------------------------------
# RTL testbench
# ------------------------------------------------------------------------------

$(TB): tests/rtl/tetrarange_ctrl_tb.sv $(MODEL) $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s tetrarange_ctrl_tb $^

test-rtl: $(TB)
	$(VVP) -N $(TB) </dev/null

# The sign-off's rtl bench: the counts are its figures, so a run that reaches
# its summary exits 0 here, and one that stops before it fails.
rtl-bench: $(TB)
	@$(VVP) -N $(TB) </dev/null >build/rtl/bench.log; cat build/rtl/bench.log; \
	grep -q '^failures = [0-9]' build/rtl/bench.log && grep -q '^reset_unknowns = [0-9]' build/rtl/bench.log && \
	grep -q '^cv_failures = [0-9]' build/rtl/bench.log

synth-check:
	$(YOSYS) -q -p "read_slang $(RTL); synth -top tetrarange_ctrl; check -assert"

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Project tests and the main run
# ------------------------------------------------------------------------------

.PHONY: test test-python ranges

test: test-python test-rtl

test-python:
	python3 -m unittest discover -s tests -p 'test_*.py'

# four strapped ranges at typical
ranges: all
	signoff sim signoff/tetrarange.toml ranges --corner typical

# ------------------------------------------------------------------------------
# Drawn integrator core
# ------------------------------------------------------------------------------

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: $(CORE_GDS)

# Magic in batch exits 0 even when the script stops on an error, so the GDS
# is removed first and must exist afterwards.
$(CORE_GDS): layout/integrator_core.tcl
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/integrator_core.tcl </dev/null >$(@D)/magic.log 2>&1
	test -s $@

# ------------------------------------------------------------------------------
# Sequencer through the stock flow
# ------------------------------------------------------------------------------

.PHONY: flow

flow:
	bash flow/run.sh build/flow

# ------------------------------------------------------------------------------
# Model ramp, outside CI
# ------------------------------------------------------------------------------
# The model bench fits the model at typical, then doc/ramp.py steps the cell
# current up each strapped range and redraws doc/model_ramp.png.

RAMP := build/ramp

.PHONY: ramp

ramp: all
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -r requirements.txt
	signoff sim signoff/tetrarange.toml model --corner typical --out $(RAMP)/fit
	python3 doc/ramp.py $(RAMP)/fit/spec/model/typical/parameters.txt --out $(RAMP) --plot doc/model_ramp.png

# ------------------------------------------------------------------------------
# Model CV scan, outside CI
# ------------------------------------------------------------------------------
# The model bench fits the model at typical, then doc/cv_scan.py runs the model
# with the sequencer in Verilator through a scan at 100 mV/s on range 4 and
# redraws doc/cv_scan.png. The run's date, commit and output go to
# build/cv/record.log.

CV := build/cv

.PHONY: cv

cv:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -r requirements.txt
	@mkdir -p $(CV)
	@$(STAMP) >$(CV)/record.log
	@status=0; \
	signoff sim signoff/tetrarange.toml model --corner typical --out $(CV)/fit >>$(CV)/record.log 2>&1 && \
	python3 doc/cv_scan.py $(CV)/fit/spec/model/typical/parameters.txt --out $(CV) \
	    --plot doc/cv_scan.png >>$(CV)/record.log 2>&1 || status=1; \
	date -u >>$(CV)/record.log; cat $(CV)/record.log; exit $$status

# ------------------------------------------------------------------------------
# Crossing runs, outside CI
# ------------------------------------------------------------------------------
# Each block's shortest bench at ss, 0 C, 3.6 V and ff, 70 C, 3.0 V through
# --at on the locked corners, then held, inl and the OTA's gm at corners that
# the locked file cannot give. --samples 0 leaves out the comparator's 30
# mismatch samples, so that its bench runs once at each crossing. Every run
# keeps going after a failed one, and the target fails at the end if any did.

CROSSINGS := build/crossings

.PHONY: crossings

crossings: all $(CORE_GDS)
	@status=0; \
	signoff sim signoff/tetrarange.toml loop held comparator startup --corner slow_cold --at vdd=3.6 \
	    --samples 0 -j 2 --out $(CROSSINGS)/slow_cold_3v6 || status=1; \
	signoff sim signoff/tetrarange.toml loop held comparator startup --corner fast_hot --at vdd=3.0 \
	    --samples 0 -j 2 --out $(CROSSINGS)/fast_hot_3v0 || status=1; \
	signoff sim crossings/crossings.toml held inl transfer --corner slow_hot_low \
	    -j 2 --out $(CROSSINGS)/slow_hot_low || status=1; \
	signoff sim crossings/crossings.toml ota_gm --corner slow_hot_low,fast_cold_high \
	    --out $(CROSSINGS)/ota_gm || status=1; \
	for table in $(CROSSINGS)/*/spec/table.md; do echo "$$table"; cat "$$table"; done; \
	exit $$status

# ------------------------------------------------------------------------------
# Cosimulated runs with mismatch, outside CI
# ------------------------------------------------------------------------------
# The search and over-range benches at fast_hot with eight fixed mismatch
# samples each. A run that stops fails its rows, and the target fails.

MISMATCH := build/mismatch

.PHONY: mismatch

mismatch: all
	signoff sim crossings/mismatch.toml search overrange --corner fast_hot -j 4 --out $(MISMATCH)

# ------------------------------------------------------------------------------
# Long searches, outside CI
# ------------------------------------------------------------------------------
# The cost run counts the time points a microsecond of each range before the
# two searches start. Each command's output and the run's date and commit go
# to build/search_long/record.log.

LONG := build/search_long

.PHONY: search-long

search-long: all
	@mkdir -p $(LONG)
	@status=0; \
	{ date -u; git rev-parse --short HEAD; git status --short; } >$(LONG)/record.log; \
	signoff sim datasheet/datasheet.toml search_cost --corner typical \
	    --out $(LONG)/cost >>$(LONG)/record.log 2>&1 || status=1; \
	date -u >>$(LONG)/record.log; \
	signoff sim datasheet/datasheet.toml search_50n search_8n --corner typical -j 2 \
	    --out $(LONG)/search >>$(LONG)/record.log 2>&1 || status=1; \
	date -u >>$(LONG)/record.log; \
	cat $(LONG)/record.log; \
	exit $$status

# ------------------------------------------------------------------------------
# Datasheet runs and plots, outside CI
# ------------------------------------------------------------------------------
# Extracted core at typical, the held-value sweep also at slow_cold and
# fast_hot. signoff sim empties its output folder, so each run's date, commit
# and output go to build/datasheet/NAME.log beside the folder, where the plots
# read them. The power deck includes a metered copy of the assemblies that
# datasheet/metered.py writes first.

DATASHEET := build/datasheet
STAMP     = { date -u; git rev-parse --short HEAD; git status --short; }

.PHONY: datasheet-runs datasheet-loop datasheet-power datasheet-held datasheet-transfer datasheet-plots

datasheet-runs: datasheet-loop datasheet-power datasheet-held datasheet-transfer
	$(MAKE) --no-print-directory datasheet-plots

datasheet-loop: all
	@mkdir -p $(DATASHEET)
	@$(STAMP) >$(DATASHEET)/loop.log
	signoff sim signoff/tetrarange.toml loop --corner typical \
	    --out $(DATASHEET)/loop >>$(DATASHEET)/loop.log 2>&1; \
	status=$$?; date -u >>$(DATASHEET)/loop.log; cat $(DATASHEET)/loop.log; exit $$status

datasheet-power: all
	@mkdir -p $(DATASHEET)
	@$(STAMP) >$(DATASHEET)/power.log
	python3 datasheet/metered.py build/power/metered.inc >>$(DATASHEET)/power.log 2>&1 && \
	signoff sim datasheet/datasheet.toml power_blocks --corner typical \
	    --out $(DATASHEET)/power >>$(DATASHEET)/power.log 2>&1; \
	status=$$?; date -u >>$(DATASHEET)/power.log; cat $(DATASHEET)/power.log; exit $$status

datasheet-held: all
	@mkdir -p $(DATASHEET)
	@$(STAMP) >$(DATASHEET)/held_sweep.log
	signoff sim datasheet/datasheet.toml held_sweep --corner typical,slow_cold,fast_hot -j 2 \
	    --out $(DATASHEET)/held_sweep >>$(DATASHEET)/held_sweep.log 2>&1; \
	status=$$?; date -u >>$(DATASHEET)/held_sweep.log; cat $(DATASHEET)/held_sweep.log; exit $$status

datasheet-transfer: all
	@mkdir -p $(DATASHEET)
	@$(STAMP) >$(DATASHEET)/transfer.log
	signoff sim datasheet/datasheet.toml transfer_10n transfer_1n transfer_100p transfer_source \
	    --corner typical -j 2 --out $(DATASHEET)/transfer >>$(DATASHEET)/transfer.log 2>&1; \
	status=$$?; date -u >>$(DATASHEET)/transfer.log; cat $(DATASHEET)/transfer.log; exit $$status

datasheet-plots:
	python3 doc/plots.py $(DATASHEET)

# The datasheet's row and held tables, from a sign-off run folder or from
# several signoff sim folders (RUNS="build/a build/b"), each row in one only.
# The CV section's table by corner comes from the first folder.
RUNS ?= build/signoff/tetrarange
CV_ROWS = cv_zero,cv_transfer,cv_inl,cv_inl_span,cv_scan,cv_mode_change,cv_mode_change_dl,cv_overrange,cv_overrange_flag,cv_overrange_hold,cv_agreement,\
cv_sequence,ota_cv_reach,comparator_cv_low_tap,comparator_cv_high_tap,comparator_cv_decision,tap_amplifier_pm,\
overrange_range1,overrange_range1_recovery,reversed_small

.PHONY: datasheet-table

datasheet-table:
	python3 doc/results.py signoff/tetrarange.toml $(RUNS) --update doc/datasheet.rst
	python3 doc/results.py signoff/tetrarange.toml $(RUNS) --held --update doc/datasheet.rst
	python3 doc/results.py signoff/tetrarange.toml $(firstword $(RUNS)) --corners "$(CV_ROWS)" --marker cv \
	    --update doc/datasheet.rst
