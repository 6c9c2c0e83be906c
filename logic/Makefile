BUILD ?= ../build/logic
override BUILD := $(abspath $(BUILD))
PYTHON := $(abspath ../build/venv/bin/python)

RTL := rtl/thr_decode.sv rtl/word_align.sv rtl/prbs7_check.sv rtl/bringup_seq.sv \
       rtl/apb_regs.sv rtl/islenta_logic.sv
PKG := $(BUILD)/islenta_regs_pkg.sv
REGS := $(BUILD)/regs.stamp

# Every file of a bench run goes under BENCH_DIR, which a sign-off run points at its own folder.
BENCH_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/bench)
JOBS ?= 4

# one training on the cycle model, paths relative to this folder
PARAMS ?= ../model/corners/typical.json
TRAIN_DIR ?= $(BUILD)/train
# a fixed CTLE code, or empty for the logic's own choice; a sampling instant (ps), or empty
# for the cycle model's set phase
CTLE ?=
SAMPLING_PS ?=

.PHONY: regs lint synth reset checker bench train clean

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

checker: $(REGS)
	iverilog -g2012 -Wall -o $(BUILD)/checker.vvp $(PKG) $(RTL) tests/checker_tb.sv
	vvp -n $(BUILD)/checker.vvp

# the self-checking bench on the model, with the reset and checker tests
bench:
	$(PYTHON) bench/run_bench.py --out $(BENCH_DIR) --jobs $(JOBS)

train:
	$(PYTHON) bench/train.py --params $(PARAMS) --out $(TRAIN_DIR) $(if $(CTLE),--ctle $(CTLE)) \
	    $(if $(SAMPLING_PS),--sampling-time-ps $(SAMPLING_PS))

clean:
	rm -rf $(BUILD)
