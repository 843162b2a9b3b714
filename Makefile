# ------------------------------------------------------------------------------
# Makefile  builds, layout, tests and the crossing runs
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL      := rtl/tetrarange_ctrl.sv
COSIM    := build/cosim/tetrarange_cosim.vvp
TB       := build/rtl/tetrarange_ctrl_tb.vvp
CORE_GDS := build/layout/integrator_core.gds

.PHONY: all test-rtl synth-check clean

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

$(TB): tests/rtl/tetrarange_ctrl_tb.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ -s tetrarange_ctrl_tb $^

test-rtl: $(TB)
	$(VVP) -N $(TB) </dev/null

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
# fast_hot. Each run keeps going after a failed one, and the target fails at
# the end if any did. The plots are made from the run folders that are there.

DATASHEET := build/datasheet

.PHONY: datasheet-runs datasheet-plots

datasheet-runs: all
	@mkdir -p $(DATASHEET)
	@status=0; \
	{ date -u; git rev-parse --short HEAD; git status --short; } >$(DATASHEET)/record.log; \
	python3 datasheet/metered.py build/power/metered.inc >>$(DATASHEET)/record.log 2>&1 || status=1; \
	signoff sim signoff/tetrarange.toml loop --corner typical \
	    --out $(DATASHEET)/loop >>$(DATASHEET)/record.log 2>&1 || status=1; \
	signoff sim datasheet/datasheet.toml power_blocks --corner typical \
	    --out $(DATASHEET)/power >>$(DATASHEET)/record.log 2>&1 || status=1; \
	signoff sim datasheet/datasheet.toml held_sweep --corner typical,slow_cold,fast_hot -j 2 \
	    --out $(DATASHEET)/held_sweep >>$(DATASHEET)/record.log 2>&1 || status=1; \
	signoff sim datasheet/datasheet.toml transfer_10n transfer_1n transfer_100p transfer_source \
	    --corner typical -j 2 --out $(DATASHEET)/transfer >>$(DATASHEET)/record.log 2>&1 || status=1; \
	date -u >>$(DATASHEET)/record.log; \
	cat $(DATASHEET)/record.log; \
	$(MAKE) --no-print-directory datasheet-plots || status=1; \
	exit $$status

datasheet-plots:
	python3 doc/plots.py $(DATASHEET)
