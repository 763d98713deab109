# cicada-sar

BUILD := build
IVERILOG := iverilog -g2012

.PHONY: all setup controller test converter clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: controller

setup: controller
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

controller: $(BUILD)/sar_ctrl.vvp

$(BUILD)/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -o $@ $^

converter: setup
	signoff sim signoff/sar_adc.toml converter --corner tt

test: setup
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
