import os
import subprocess
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

BENCH = Path(__file__).resolve().parent
LOGIC = BENCH.parent
ROOT = LOGIC.parent
TOPLEVEL = "islenta_tb"
RTL_ORDER = ["thr_decode", "word_align", "prbs7_check", "bringup_seq", "apb_regs", "islenta_logic"]
C_FLAGS = ["-O2", "-Wall", "-Wextra", "-Werror", "-std=c11"]


class BuildError(Exception):
    pass


def run_tool(command, log):
    with open(log, "a") as handle:
        handle.write(" ".join(str(part) for part in command) + "\n")
        handle.flush()
        status = subprocess.run([str(part) for part in command], stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BuildError(f"{Path(command[0]).name} exited with {status}, see {log}")


def build(out):
    """Register files, training program and simulator image, all under out."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    log = out / "build.log"
    log.write_text("")

    # REGISTERS
    generated = out / "regs"
    run_tool(["tclsh", LOGIC / "regs.tcl", generated], log)

    # TRAINING PROGRAM
    program = out / "sw" / "train"
    program.parent.mkdir(exist_ok=True)
    sources = sorted((LOGIC / "sw").glob("*.c"))
    run_tool(["gcc", *C_FLAGS, f"-I{generated}", "-o", program, *sources], log)

    # SIMULATOR
    rtl = [LOGIC / "rtl" / f"{name}.sv" for name in RTL_ORDER]
    missing = [str(path) for path in rtl if not path.exists()]
    if missing:
        raise BuildError(f"missing RTL: {', '.join(missing)}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=[generated / "islenta_regs_pkg.sv", *rtl, BENCH / "islenta_tb.sv"], hdl_toplevel=TOPLEVEL,
                     build_dir=out / "sim", timescale=("1ns", "1ps"), always=True,
                     log_file=out / "iverilog.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise BuildError(f"iverilog failed ({error}), see {out / 'iverilog.log'}") from error
    return {"out": out, "regs": generated, "program": program, "sim": out / "sim"}


def run_case(built, module, test_filter, case_dir, environment):
    """One cocotb test in its own simulator process and folder; returns its results file."""
    case_dir = Path(case_dir)
    case_dir.mkdir(parents=True, exist_ok=True)
    for stale in ("verdicts.json", "results.xml"):
        (case_dir / stale).unlink(missing_ok=True)
    for path in (str(BENCH), str(ROOT), str(built["regs"])):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    # GPI_LOG_LEVEL lets the simulator drop its debug messages before they reach Python,
    # which would otherwise discard them several times a word clock. One BLAS thread keeps
    # a case on one core.
    extra = {"ISLENTA_PROGRAM": str(built["program"]), "ISLENTA_CASE_DIR": str(case_dir),
             "PYTHONDONTWRITEBYTECODE": "1", "GPI_LOG_LEVEL": "INFO", "OPENBLAS_NUM_THREADS": "1",
             **environment}
    results = case_dir / "results.xml"
    runner.test(test_module=module, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                test_filter=test_filter,
                build_dir=built["sim"], test_dir=case_dir, results_xml=str(results),
                extra_env=extra, log_file=case_dir / "sim.log", seed=1)
    return results


def default_out(name):
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) if signoff_dir else ROOT / "build" / name
