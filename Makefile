# thrush-ring build and test targets

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

.PHONY: rtl test-logic test-scripts

rtl: build/rtl/correction_cosim.vvp

build/rtl/correction_cosim.vvp: rtl/correction_cosim.sv rtl/correction.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/tests/correction_tb.vvp: tests/correction_tb.sv rtl/correction.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test-logic: build/tests/correction_tb.vvp
	$(VVP) -n $<

test-scripts:
	$(PYTHON) -m unittest discover -s tests -v
