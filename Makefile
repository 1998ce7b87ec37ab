# santrimfilter

PYTHON ?= python3
CONFIG := signoff/santrimfilter.toml
LOGIC := build/rtl/sar_cal_cosim.so
RTL := rtl/sar_cal.sv rtl/sar_cal_cosim.sv

.PHONY: all logic calibrate layout mismatch test crossings yield linearity noise_breakdown clean

all: calibrate

logic: $(LOGIC)

# Compile the SAR for d_cosim. vlnggen names the library after a .v source, and these are .sv, so it is renamed.
$(LOGIC): $(RTL)
	rm -rf build/rtl
	mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen -- --top-module sar_cal_cosim $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	@test -f build/rtl/.so || { cat build/rtl/vlnggen.log; echo "make: the SAR did not build"; exit 1; }
	mv build/rtl/.so $@

# The mismatch samples of the calibrate bench are left out here; make mismatch runs them.
calibrate: $(LOGIC) layout
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

# Draw the gm_cell and the comparator with the kit's device generators, then extract each and merge
# its fingers for the filter's benches, which run about four times faster on the merged gm_cell.
DRAWN := gm_cell comparator
layout: $(foreach cell,$(DRAWN),build/layout/$(cell).gds build/layout/$(cell)_merged.spice)

# Magic leaves out the p-well to deep n-well junctions of the gm_cell's followers and shifters. Its
# drawing writes them as the kit's diodes for the gm_cell testbench, and its merged netlist gets them
# as capacitors that follow the corner's junction capacitance and temperature.
build/layout/gm_cell_merged.spice: build/layout/gm_cell.gds layout/merge_fingers.py layout/add_wells.py
	signoff extract signoff/gm_cell.toml gm_cell
	$(PYTHON) layout/merge_fingers.py build/extracted/gm_cell.spice build/layout/gm_cell_fingers.spice
	$(PYTHON) layout/add_wells.py build/layout/gm_cell_wells.spice build/layout/gm_cell_fingers.spice $@

build/layout/%_merged.spice: build/layout/%.gds layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

build/layout/%.gds: layout/%.tcl layout/devices.tcl spice/%.spice
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$*.tcl > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep "^$*:" build/layout/$*.log
	@test -f $@

# Calibrate 20 dies at tt and 5 each at ss_hot and ff_cold, JOBS at a time, then list every die's code and
# trimmed -3 dB frequency. Both runs go ahead even if the first misses a row, and make then fails.
MISMATCH := build/signoff/mismatch
JOBS ?= 2
mismatch: $(LOGIC) layout
	@status=0; \
	signoff sim $(CONFIG) calibrate --corner tt --samples 20 -j $(JOBS) --out $(MISMATCH)/tt || status=1; \
	signoff sim $(CONFIG) calibrate --corner ss_hot,ff_cold --samples 5 -j $(JOBS) --out $(MISMATCH)/corners || status=1; \
	echo "die code f3db_mhz"; \
	for run in $$(ls -dv $(MISMATCH)/tt/spec/calibrate/* $(MISMATCH)/corners/spec/calibrate/*); do \
	  code=$$(sed -n 's/^code = //p' $$run/command.log); \
	  f3db=$$(sed -n 's/^f3db_mhz = //p' $$run/command.log); \
	  echo "$$(basename $$run) $${code:-none} $${f3db:-none}"; \
	  test -n "$$code" -a -n "$$f3db" || status=1; \
	done; \
	exit $$status

test: $(LOGIC) layout
	$(PYTHON) -m pytest -q tests
	@status=0; \
	signoff run signoff/gm_cell.toml || status=1; \
	signoff run signoff/comparator.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# Run each block's shortest bench once at every crossing of the signoff corners, two
# simulations at a time, then rewrite the tables of doc/notes/crossings.rst. A missed row is
# recorded there and does not stop the run; a run that gives no figure fails the target.
CROSSING_CONFIG := crossings/crossings.toml
CROSSINGS := ss_cold_typical ff_hot_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := calibrate bank comparator startup cell_vs_plain stability filter_startup hd3

crossings: $(LOGIC) layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  echo "crossings: $$corner"; \
	  signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner 2>&1 | tee build/crossings/$$corner.log; \
	done
	$(PYTHON) crossings/tables.py build/crossings doc/notes/crossings.rst --corners $(CROSSINGS) --benches $(CROSSING_BENCHES)

# Trim 1000 model dies at each corner. The spreads come from the mismatch samples of the model,
# cell_gm and comparator benches at tt, run here JOBS at a time; the corners from the model bench.
# The tables of doc/notes/model.rst and the trim histogram are then rewritten.
YIELD := build/yield
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold
MODEL_SAMPLES ?= 10
GM_SAMPLES ?= 10
COMPARATOR_SAMPLES ?= 30

# The row cell_excess_phase_in_place is missed at ss_hot at present, so signoff sim fails on the
# model bench; the yield script then fails only if a figure it needs is missing.
yield: layout
	-signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out $(YIELD)/corners
	-signoff sim $(CONFIG) model --corner tt --samples $(MODEL_SAMPLES) -j $(JOBS) --out $(YIELD)/model_samples
	signoff sim $(CONFIG) cell_gm --corner tt --samples $(GM_SAMPLES) -j $(JOBS) --out $(YIELD)/cell_gm
	signoff sim $(CONFIG) comparator --corner tt --samples $(COMPARATOR_SAMPLES) -j $(JOBS) --out $(YIELD)/comparator
	$(PYTHON) -m model.trim_yield $(YIELD)
	$(PYTHON) doc/model_tables.py yield $(YIELD)/yield.json doc/notes/model.rst
	$(PYTHON) doc/plot_trim_histogram.py $(YIELD)/yield.json doc/figures/trim_histogram.png

# HD3 and IM3 of the model from the cells' cubic terms, against the hd3, im3 and noise benches at tt.
LINEARITY := build/linearity

# The noise row is missed at present, so signoff sim fails there; the linearity script then fails
# only if a figure it needs is missing.
linearity: layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(LINEARITY)/model
	-signoff sim $(CONFIG) hd3 im3 noise --corner tt --samples 0 -j $(JOBS) --out $(LINEARITY)/transistor
	$(PYTHON) -m model.linearity $(LINEARITY)
	$(PYTHON) doc/model_tables.py linearity $(LINEARITY)/linearity.json doc/notes/model.rst
	$(PYTHON) doc/plot_hd3_amplitude.py $(LINEARITY)/linearity.json doc/figures/hd3_amplitude.png

# Noise of the filter at tt by cell position and device role, on the schematic cells, whose
# devices keep their names (the extracted cells give positions only).
NOISE_BREAKDOWN := build/noise_breakdown

noise_breakdown: $(LOGIC)
	-signoff sim $(CONFIG) noise --corner tt --schematic --samples 0 --out $(NOISE_BREAKDOWN)
	@test -s $(NOISE_BREAKDOWN)/spec/noise/tt/post.log
	@sed -n 's/^noise_breakdown: //p' $(NOISE_BREAKDOWN)/spec/noise/tt/post.log
	@grep -q "by device role" $(NOISE_BREAKDOWN)/spec/noise/tt/post.log

clean:
	rm -rf build

# Run the SAR through OpenROAD-flow-scripts on sky130hd into build/flow
.PHONY: sar_flow
sar_flow:
	$(PYTHON) flow/sar_flow.py
