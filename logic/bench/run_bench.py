import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

# Bytecode caches would land in the source tree, which benches running side by side share.
sys.dont_write_bytecode = True

# The choices of phase run in worker processes, each on one core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from simulation import ROOT, BuildError, build, default_out, run_case  # noqa: E402

sys.path.insert(0, str(ROOT))
import numpy as np  # noqa: E402

from model import corner, cycle, stateye  # noqa: E402

CORNER_DIR = ROOT / "model" / "corners"
SYNTHETIC_CORNER = ROOT / "tests" / "cases" / "corner_typical.json"
TIMEOUT_STATES = ["trim", "align", "wait", "search", "check"]
LAUNCHES_MVPPD = [800, 600, 400]


def case_table(corners, typical_name):
    """cocotb test, the verdicts it must give and its own environment, the longest first."""
    cases = []
    for launch in LAUNCHES_MVPPD:
        for name, path in corners.items():
            verdicts = [f"train_{name}_{launch}", f"centring_{name}_{launch}"]
            environment = {"ISLENTA_CORNER_FILE": str(path), "ISLENTA_LAUNCH_VPPD": str(launch / 1000)}
            if launch == LAUNCHES_MVPPD[0] and name == typical_name:
                verdicts.append("partner_sending")
                environment["ISLENTA_PARTNER_CASE"] = "1"
            cases.append(("train_corner", verdicts, environment))
    cases.append(("relock_during_search", ["relock_during_search"], {}))
    for name, path in corners.items():
        cases.append(("boundary", [f"boundary_{name}"], {"ISLENTA_CORNER_FILE": str(path)}))
        cases.append(("small_swing", [f"small_swing_{name}"], {"ISLENTA_CORNER_FILE": str(path)}))
    cases.append(("decoder", ["decoder", "search_needs_lock"], {}))
    cases += [(test, [name], {}) for test, name in (
        ("trim_data_present", "trim_data_present"),
        ("trim_rail/rail=high", "trim_rail_high"),
        ("trim_rail/rail=low", "trim_rail_low"),
        ("dac1_forced/code=0", "dac1_forced_0"),
        ("dac1_forced/code=255", "dac1_forced_255"),
        ("swapped_lines", "swapped_lines"),
        ("swapped_lines_every_slicer", "swapped_lines_every_slicer"),
        ("constant_then_prbs", "constant_then_prbs"),
    )]
    cases += [(f"timeout/state={s}", [f"timeout_{s}"], {}) for s in TIMEOUT_STATES]
    return cases


def corner_files():
    """Corner name to parameter file, from the committed corners or else the synthetic one."""
    corners = {}
    paths = sorted(CORNER_DIR.glob("*.json")) or [SYNTHETIC_CORNER]
    for path in paths:
        with open(path) as handle:
            corners[json.load(handle)["corner"]] = path
    return corners


def clock_phase(path, out):
    """The model's CTLE code and set sampling instant (s) of a corner file, as `python -m model choose`
    gives them, and the statistical sub-eyes of every code at that instant.

    The eyes that choose the code also give the sub-eyes against which the cases at 800
    mVppd print their statistical threshold errors, so no case computes an eye again.
    """
    log = out / f"choose_{path.stem}.log"
    try:
        code, windows, time_s, eyes = cycle.clock_phase_eyes(corner.load(path))
    except ValueError as error:
        log.write_text(f"model choose failed: {error}\n")
        raise BuildError(f"the model's choice on {path.name} failed, see {log}") from None
    lines = [f"phase_window_code{other}_ui = {window:.4f}" for other, window in enumerate(windows)]
    lines += [f"ctle_code = {code}", f"sampling_time_ps = {1e12 * time_s:.4f}"]
    log.write_text("\n".join(lines) + "\n")
    sub_eyes = {other: stateye.sub_eyes(eye, int(np.argmin(np.abs(eye.times_s - time_s))))
                for other, eye in enumerate(eyes)}
    return code, time_s, sub_eyes


def run_one(built, test, folder, environment, out):
    case_dir = out / "cases" / folder
    began = time.monotonic()
    error = ""
    try:
        run_case(built, "test_logic", f"^test_logic\\.{re.escape(test)}$", case_dir, environment)
    except (SystemExit, Exception) as failure:
        error = f"simulation did not finish ({failure!r})"
    seconds = time.monotonic() - began
    try:
        with open(case_dir / "verdicts.json") as handle:
            record = json.load(handle)
    except (OSError, ValueError):
        record = {"verdicts": [], "figures": {}}
        error = error or f"no verdicts in {case_dir}"
    if not error and not test_passed(case_dir / "results.xml"):
        error = f"the test raised, see {case_dir / 'sim.log'}"
    return test, record, error, seconds


def test_passed(results):
    """True when cocotb's results file shows exactly one test run, without a failure or an error.

    The tests that the filter left out are listed as skipped.
    """
    try:
        cases = ElementTree.parse(results).getroot().findall(".//testcase")
    except (OSError, ElementTree.ParseError):
        return False
    ran = [case for case in cases if case.find("skipped") is None]
    return len(ran) == 1 and ran[0].find("failure") is None and ran[0].find("error") is None


def reset_test(out):
    """unknown_outputs from the reset test, or None and the reason when it could not run."""
    log = out / "reset.log"
    run = subprocess.run(["make", "-s", "-C", str(ROOT / "logic"), "reset", f"BUILD={out / 'reset'}"],
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        return None, f"the reset test exited with {run.returncode}, see {log}"
    return int(found[0]), ""


def checker_test(out):
    """Verdict of the checker test in Icarus, and the reason when it could not run."""
    log = out / "checker.log"
    run = subprocess.run(["make", "-s", "-C", str(ROOT / "logic"), "checker", f"BUILD={out / 'checker'}"],
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    found = re.findall(r"^checker_mismatches = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        reason = f"the checker test exited with {run.returncode}, see {log}"
        return (False, reason), reason
    mismatches = int(found[0])
    return (mismatches == 0, f"{mismatches} mismatches"), ""


def main():
    parser = argparse.ArgumentParser(description="logic bench on the cycle model")
    parser.add_argument("--out", type=Path, default=default_out("logic_bench"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cases", default="", help="run only the cases whose first verdict matches this regular expression")
    arguments = parser.parse_args()
    out = arguments.out.resolve()

    corners = corner_files()
    if not (CORNER_DIR / "typical.json").exists():
        print(f"run_bench: no corners in {CORNER_DIR}, training on {SYNTHETIC_CORNER} alone",
              file=sys.stderr)
    typical_name = "typical" if "typical" in corners else next(iter(corners))
    typical = corners[typical_name]
    cases = [case for case in case_table(corners, typical_name) if re.search(arguments.cases, case[1][0])]
    expected = [name for _, names, _ in cases for name in names]
    verdicts = {}
    figures = {}
    problems = []

    # BUILD, CLOCK PHASES AND CASES
    phases = {}
    try:
        built = build(out)
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            chosen = {name: pool.submit(clock_phase, path, out) for name, path in corners.items()}
            phases = {name: job.result() for name, job in chosen.items()}
        statistical = out / "statistical_sub_eyes.json"
        statistical.write_text(json.dumps({name: phase[2] for name, phase in phases.items()}))
    except BuildError as error:
        built = None
        problems.append(str(error))
    if built is not None:
        def environment_of(extra):
            path = Path(extra.get("ISLENTA_CORNER_FILE", typical))
            name = next(name for name, known in corners.items() if Path(known) == path)
            return {"ISLENTA_PARAMS": str(typical), "ISLENTA_SAMPLING_TIME_S": repr(phases[name][1]),
                    "ISLENTA_STATISTICAL_SUB_EYES": str(statistical), **extra}

        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            folders = [names[0] for _, names, _ in cases]
            jobs = [pool.submit(run_one, built, test, folder, environment_of(environment), out)
                    for (test, names, environment), folder in zip(cases, folders)]
            results = [job.result() for job in jobs]
        for (test, names, _), (_, record, error, seconds) in zip(cases, results):
            print(f"{names[0]}: {seconds:.1f} s", file=sys.stderr)
            for name, ok, detail in record["verdicts"]:
                verdicts[name] = (ok, detail)
            figures.update(record["figures"])
            missing = [name for name in names if name not in verdicts]
            if missing and not error:
                error = f"gave no verdict {', '.join(missing)}"
            if error:
                problems.append(f"{test}: {error}")
                for name in names:
                    verdicts[name] = (False, error) if name in missing else verdicts.get(name, (False, error))

    # CROSS-CASE CHECKS
    training = [key for key in figures if key.endswith("_readback_errors")]
    if training:
        readback = sum(figures[key] for key in training)
        verdicts["readback"] = (readback == 0, f"{readback} codes changed in {len(training)} runs")
    else:
        readback = None
        verdicts["readback"] = (False, "no training ran")
    expected.append("readback")
    # The refused write and its pause move the later starts, so each search code sees other
    # noise than in the plain training, and a span's end may move by one code.
    plain = f"{typical_name}_{LAUNCHES_MVPPD[0]}"
    if "relock_codes" in figures and f"{plain}_codes" in figures:
        same = figures["relock_ctle_code"] == figures[f"{plain}_ctle_code"] and all(
            abs(a - b) <= 1 for a, b in zip(figures["relock_codes"], figures[f"{plain}_codes"]))
        verdicts["relock_unaffected"] = (same, f"CTLE code {figures['relock_ctle_code']} and codes "
                                               f"{figures['relock_codes']} against {figures[f'{plain}_ctle_code']} "
                                               f"and {figures[f'{plain}_codes']} without the attempt")
    else:
        verdicts["relock_unaffected"] = (False, "the typical or the re-lock training did not run")
    expected.append("relock_unaffected")

    verdicts["checker"], checker_problem = checker_test(out)
    expected.append("checker")
    if checker_problem:
        problems.append(checker_problem)

    unknown, reset_problem = reset_test(out)
    if reset_problem:
        problems.append(reset_problem)

    # REPORT
    for name in expected + sorted(set(verdicts) - set(expected)):
        ok, detail = verdicts.get(name, (False, "did not run"))
        print(f"{'PASS' if ok else 'FAIL'} {name}" + (f" ({detail})" if detail else ""))
    for name, (code, time_s, _) in phases.items():
        print(f"{name}_model_ctle_code = {code}")
        print(f"{name}_sampling_time_ps = {1e12 * time_s:.4f}")
    for key in sorted(figures):
        if re.search(r"_(codes|ctle_code|training_us|error_pct|wait_us|bubbles|boundary_mvppd)$", key):
            value = figures[key]
            if isinstance(value, list):
                for slicer, item in enumerate(value):
                    print(f"{key[:-1]}{slicer} = {item}")
            else:
                print(f"{key} = {value}")
    failures = sum(not verdicts.get(name, (False,))[0] for name in set(expected) | set(verdicts))
    print(f"failures = {failures}")
    reported = [figures.get(f"small_swing_{name}_reported") for name in corners]
    if None in reported:
        problems.append("small_swing_reported was not measured on every corner file")
    else:
        print(f"small_swing_reported = {min(reported)}")
    if readback is not None:
        print(f"readback_errors = {readback}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    for problem in problems:
        print(f"run_bench: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
