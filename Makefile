# santrimfilter

PYTHON ?= python3
CONFIG := signoff/santrimfilter.toml
LOGIC := build/rtl/sar_cal_cosim.so
RTL := rtl/sar_cal.sv rtl/sar_cal_cosim.sv

.PHONY: all logic calibrate test clean

all: calibrate

logic: $(LOGIC)

# Compile the SAR for d_cosim. vlnggen names the library after a .v source, and these are .sv, so it is renamed.
$(LOGIC): $(RTL)
	rm -rf build/rtl
	mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen -- --top-module sar_cal_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	@test -f build/rtl/.so || { cat build/rtl/vlnggen.log; echo "make: the SAR did not build"; exit 1; }
	mv build/rtl/.so $@

calibrate: $(LOGIC)
	signoff sim $(CONFIG) calibrate --corner tt

test: $(LOGIC)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
