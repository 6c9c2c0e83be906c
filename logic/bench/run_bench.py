import argparse
import json
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Bytecode caches would land in the source tree, which benches running side by side share.
sys.dont_write_bytecode = True

from simulation import ROOT, BuildError, build, default_out, run_case

CORNER_DIR = ROOT / "model" / "corners"
SYNTHETIC_CORNER = ROOT / "tests" / "cases" / "corner_typical.json"
TIMEOUT_STATES = ["trim", "align", "wait", "search", "check"]


def case_table(corners):
    """cocotb test, the verdicts it must give and its own environment."""
    cases = [("decoder", ["decoder"], {})]
    for name, path in corners.items():
        cases.append(("train_corner", [f"train_{name}", f"centring_{name}"],
                      {"ISLENTA_CORNER_FILE": str(path)}))
    cases += [(test, [name], {}) for test, name in (
        ("small_swing", "small_swing"),
        ("trim_data_present", "trim_data_present"),
        ("trim_rail/rail=high", "trim_rail_high"),
        ("trim_rail/rail=low", "trim_rail_low"),
        ("dac1_forced/code=0", "dac1_forced_0"),
        ("dac1_forced/code=255", "dac1_forced_255"),
        ("relock_during_search", "relock_during_search"),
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
    arguments = parser.parse_args()
    out = arguments.out.resolve()

    corners = corner_files()
    if not (CORNER_DIR / "typical.json").exists():
        print(f"run_bench: no corners in {CORNER_DIR}, training on {SYNTHETIC_CORNER} alone",
              file=sys.stderr)
    typical_name = "typical" if "typical" in corners else next(iter(corners))
    typical = corners[typical_name]
    cases = case_table(corners)
    expected = [name for _, names, _ in cases for name in names]
    verdicts = {}
    figures = {}
    problems = []

    # BUILD AND CASES
    try:
        built = build(out)
    except BuildError as error:
        built = None
        problems.append(str(error))
    if built is not None:
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            jobs = [pool.submit(run_one, built, test, names[0],
                                {"ISLENTA_PARAMS": str(typical), **environment}, out)
                    for test, names, environment in cases]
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
    plain = f"{typical_name}_codes"
    if "relock_codes" in figures and plain in figures:
        same = figures["relock_codes"] == figures[plain]
        verdicts["relock_unaffected"] = (same, f"codes {figures['relock_codes']} against "
                                               f"{figures[plain]} without the attempt")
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
    for key in sorted(figures):
        if re.search(r"_(codes|training_us|error_pct|wait_us|bubbles)$", key):
            value = figures[key]
            if isinstance(value, list):
                for slicer, item in enumerate(value):
                    print(f"{key[:-1]}{slicer} = {item}")
            else:
                print(f"{key} = {value}")
    failures = sum(not verdicts.get(name, (False,))[0] for name in set(expected) | set(verdicts))
    print(f"failures = {failures}")
    if "small_swing_reported" in figures:
        print(f"small_swing_reported = {figures['small_swing_reported']}")
    else:
        problems.append("small_swing_reported was not measured")
    if readback is not None:
        print(f"readback_errors = {readback}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    for problem in problems:
        print(f"run_bench: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
