# cicada-sar

BUILD := build
IVERILOG := iverilog -g2012
PDK_ROOT ?= /opt/pdk
# The kit's cell models for the controller's clock gates, read as library files
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS := -DFUNCTIONAL -DUNIT_DELAY=\#1 -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v

.PHONY: all setup controller logic layout layout-png test converter flow crossings mismatch supply self-timed plots datasheet clean

LAYOUT_CELLS := sar_comparator sar_latch sar_bootstrap sar_cdac sar_core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: controller

setup: controller
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

controller: $(BUILD)/sar_ctrl.vvp

$(BUILD)/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -o $@ $^ $(KIT_MODELS)

# The controller's self-checking bench and its reset test, in Icarus alone, as signoff runs them
logic:
	mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(BUILD)/logic python3 benches/logic.py

# Each script writes build/layout/CELL.gds itself. Magic in batch mode exits 0 after a Tcl
# error, so the old GDS is removed first and a missing one fails the target with Magic's log.
layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl cells/%.spice
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) layout/$*.tcl </dev/null > $(BUILD)/layout/$*.log 2>&1; \
	test -s $@ || { cat $(BUILD)/layout/$*.log; echo "layout: no $@"; exit 1; }

# The core reads the drawn cells' GDS and writes its LEF beside its own GDS.
$(BUILD)/layout/sar_core.gds: $(BUILD)/layout/sar_comparator.gds $(BUILD)/layout/sar_latch.gds \
	$(BUILD)/layout/sar_bootstrap.gds $(BUILD)/layout/sar_cdac.gds

# The committed pictures in doc/layout are made from the built GDS by this target.
layout-png: setup layout
	python3 layout/render.py $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

converter: setup layout
	signoff sim signoff/sar_adc.toml converter --corner tt

# The controller through OpenROAD to the routed block, timed at the slow and fast corners
flow:
	python3 benches/flow.py

# Every configuration's sign-off starts at once, so that the drawn cells' configurations run
# beside the tone, which is the critical path. Each log is printed when all have ended.
test: setup layout
	python3 -m pytest -q tests
	@started=$$(date +%s); mkdir -p $(BUILD)/logs; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; echo; done; \
	echo "sign-off wall time: $$(( $$(date +%s) - started )) s"; \
	exit $$status

# Outside CI: each block's shortest bench at the crossings of the ranges (doc/crossings.md),
# and the converter at typical over 8 fixed mismatch seeds (doc/mismatch.md).
crossings: setup layout
	signoff run signoff/sweeps/crossings.toml; status=$$?; \
	python3 benches/crossings_table.py $(BUILD)/signoff/crossings/spec/values.csv > $(BUILD)/crossings.md && \
	cp $(BUILD)/crossings.md doc/crossings.md && exit $$status

mismatch: setup layout
	rm -rf $(BUILD)/mismatch
	signoff sim signoff/sar_adc.toml converter --corner tt --samples 8 --out $(BUILD)/mismatch
	python3 benches/mismatch_table.py $(BUILD)/mismatch/spec/converter > $(BUILD)/mismatch.md
	cp $(BUILD)/mismatch.md doc/mismatch.md

# Outside CI: the converter at typical with VDD through a bond wire and the grid, run beside the
# ideal-supply converter (doc/supply.md)
supply: setup layout
	rm -rf $(BUILD)/supply
	signoff sim signoff/sweeps/supply.toml converter --corner tt --out $(BUILD)/supply/ideal & ideal=$$!; \
	signoff sim signoff/sweeps/supply.toml converter_supply --corner tt --out $(BUILD)/supply/real; status=$$?; \
	wait $$ideal || status=1; \
	test $$status -eq 0 && python3 benches/supply_table.py $(BUILD)/supply > $(BUILD)/supply.md && \
	cp $(BUILD)/supply.md doc/supply.md

# Outside CI: the self-timed mode's timeout cases at ss_cold and ff_hot and its sampler run at
# ff_hot, about 30 to 40 minutes of CPU each
self-timed: setup layout
	signoff run signoff/sweeps/self_timed.toml

# The datasheet's pictures in doc/plots, from the model and tone folders that make test leaves
plots:
	python3 -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	python3 benches/datasheet_plots.py $(BUILD)/signoff/sar_adc/spec

# The datasheet's table of rows, rewritten in place from the same run
datasheet: plots
	python3 benches/datasheet_table.py $(BUILD)/signoff/sar_adc/spec/values.csv doc/datasheet.md

clean:
	rm -rf $(BUILD)
