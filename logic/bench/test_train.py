import json
import os
from pathlib import Path

import cocotb

import islenta_regs as regs
from islenta_tb import LogicBench, load_params
from slice_lines import SLICERS, line_list


@cocotb.test()
async def train_once(dut):
    out = Path(os.environ["ISLENTA_TRAIN_OUT"])
    params_path = os.environ["ISLENTA_PARAMS"]
    ctle = os.environ.get("ISLENTA_CTLE", "")
    seed = int(os.environ["ISLENTA_SEED"])
    bench = LogicBench(dut, load_params(params_path), seed=seed)
    await bench.start()
    figures = await bench.train(*(["--ctle", ctle] if ctle else []))

    result = {
        "passed": bool(figures["passed"]),
        "cause": regs.CAUSE_NAMES[figures["cause"]],
        "cause_state": regs.STATE_NAMES[figures["cause_state"]],
        "codes": [figures[f"code{s}"] for s in range(SLICERS)],
        "lines": [line_list(line) for line in bench.lines],
        "ctle_code": bench.ctle_code,
        "smallest_spans": [figures[f"smallest_span_code{code}"] for code in range(4)],
        "trim_codes": [figures[f"trim{s}"] for s in range(SLICERS)],
        "training_us": round(figures["training_us"], 3) if "training_us" in figures else None,
        "shift": figures["shift"],
        "slicer_offset_v": [float(offset) for offset in bench.model.slicer_offset_v],
        "sampling_time_s": bench.model.sampling_time_s.get(bench.ctle_code),
        "params": str(Path(params_path).resolve()),
        "seed": seed,
    }
    with open(out / "train.json", "w") as handle:
        json.dump(result, handle, indent=1)
        handle.write("\n")
    bench.write_trace(out / "trace.txt",
                      f"logic/bench/train.py on the cycle model, {Path(params_path).name}, "
                      f"CTLE code {ctle or 'chosen by the logic'}, seed {seed}")
