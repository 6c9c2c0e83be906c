import argparse
import json
import sys
from pathlib import Path

# Bytecode caches would land in the source tree, which benches running side by side share.
sys.dont_write_bytecode = True

from simulation import BuildError, build, run_case


def main():
    parser = argparse.ArgumentParser(description="train the logic once on the cycle model")
    parser.add_argument("--params", type=Path, required=True, help="corner parameters (JSON)")
    parser.add_argument("--out", type=Path, required=True, help="folder for train.json, the trace and the build")
    parser.add_argument("--ctle", type=int, choices=range(4), help="a fixed CTLE code instead of the logic's choice")
    parser.add_argument("--sampling-time-ps", type=float, help="the set sampling instant of every CTLE code")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    out = arguments.out.resolve()
    params = arguments.params.resolve()
    if not params.is_file():
        print(f"train.py: no parameter file {params}", file=sys.stderr)
        return 1

    (out / "train.json").unlink(missing_ok=True)
    try:
        built = build(out / "build")
        run_case(built, "test_train", r"^test_train\.train_once$", out / "build" / "run",
                 {"ISLENTA_TRAIN_OUT": str(out), "ISLENTA_PARAMS": str(params),
                  "ISLENTA_CTLE": "" if arguments.ctle is None else str(arguments.ctle),
                  "ISLENTA_SAMPLING_TIME_S": "" if arguments.sampling_time_ps is None
                  else repr(1e-12 * arguments.sampling_time_ps),
                  "ISLENTA_SEED": str(arguments.seed)})
    except (BuildError, SystemExit) as error:
        print(f"train.py: {error}", file=sys.stderr)
        return 1
    try:
        with open(out / "train.json") as handle:
            result = json.load(handle)
    except (OSError, ValueError):
        print(f"train.py: the run wrote no train.json, see {out / 'build' / 'run' / 'sim.log'}",
              file=sys.stderr)
        return 1

    print(f"passed = {int(result['passed'])}")
    print(f"ctle_code = {result['ctle_code']}")
    for slicer, code in enumerate(result["codes"]):
        print(f"code{slicer} = {code}")
    if result["training_us"] is not None:
        print(f"training_us = {result['training_us']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
