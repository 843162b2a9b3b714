# ------------------------------------------------------------------------------
# Makefile  logic build, tests and the main run of Tetrarange
# ------------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3

RTL   := rtl/tetrarange_ctrl.sv rtl/tetrarange_cosim.sv
COSIM := build/cosim/tetrarange_cosim.vvp

.PHONY: all test test-python test-rtl ranges clean

all: $(COSIM)

# d_cosim loads this file through ngspice's ivlng
$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s tetrarange_cosim $(RTL)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-python test-rtl

test-python:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-rtl: build/rtl/tb_tetrarange_ctrl.vvp
	$(VVP) -n $<

build/rtl/tb_tetrarange_ctrl.vvp: tests/rtl/tb_tetrarange_ctrl.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s tb_tetrarange_ctrl $^

# ------------------------------------------------------------------------------
# Main run: four strapped ranges at typical
# ------------------------------------------------------------------------------

ranges: $(COSIM)
	signoff sim signoff/tetrarange.toml ranges --corner typical

clean:
	rm -rf build spec
