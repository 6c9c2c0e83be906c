ROOT := $(abspath ..)
PYTHON := $(ROOT)/build/venv/bin/python

# Every file of a bench run goes under BENCH_DIR, which a sign-off run points at its own folder.
BENCH_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(ROOT)/build/logic_bench)
JOBS ?= 2

# one training run on the cycle model: make train PARAMS=model/corners/typical.json TRAIN_DIR=...
PARAMS ?= $(ROOT)/model/corners/typical.json
TRAIN_DIR ?= $(ROOT)/build/logic_train
CTLE ?= 3

.PHONY: bench train

bench:
	$(PYTHON) bench/run_bench.py --out $(BENCH_DIR) --jobs $(JOBS)

train:
	$(PYTHON) bench/train.py --params $(PARAMS) --out $(TRAIN_DIR) --ctle $(CTLE)
