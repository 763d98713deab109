# cicada-sar

BUILD := build
IVERILOG := iverilog -g2012

.PHONY: all controller test converter signoff clean

all: controller

controller: $(BUILD)/sar_ctrl.vvp

$(BUILD)/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -o $@ $^

converter: controller
	signoff sim signoff/sar_adc.toml converter --corner tt

test: controller
	python3 -m pytest -q tests
	signoff run signoff/sar_adc.toml

clean:
	rm -rf $(BUILD)
