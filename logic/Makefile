BUILD ?= ../build/logic
override BUILD := $(abspath $(BUILD))

RTL := rtl/thr_decode.sv rtl/word_align.sv rtl/prbs7_check.sv rtl/bringup_seq.sv \
       rtl/apb_regs.sv rtl/islenta_logic.sv
PKG := $(BUILD)/islenta_regs_pkg.sv
REGS := $(BUILD)/regs.stamp

.PHONY: regs lint synth reset bench clean

regs: $(REGS)

$(REGS): registers.txt regs.tcl
	tclsh regs.tcl $(BUILD)
	touch $@

lint: $(REGS)
	verilator --lint-only -Wall --top-module islenta_logic lint.vlt $(PKG) $(RTL)

synth: $(REGS)
	BUILD=$(BUILD) RTL="$(PKG) $(RTL)" yosys -q -l $(BUILD)/synth.log -c synth.tcl

reset: $(REGS)
	iverilog -g2012 -Wall -o $(BUILD)/reset.vvp $(PKG) $(RTL) tests/reset_tb.sv
	vvp -n $(BUILD)/reset.vvp

# the self-checking bench on the model
bench: reset
	@echo "bench: the logic bench on the model is not in place yet" >&2
	@exit 1

clean:
	rm -rf $(BUILD)
