import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "logic" / "bench"))
sys.path.insert(0, str(ROOT))

import contextlib  # noqa: E402
import io  # noqa: E402

import numpy as np  # noqa: E402

from model import __main__ as model_main, cycle, stateye  # noqa: E402
from slice_lines import code_of, decoded, swap_lines  # noqa: E402

C_FLAGS = ["-O2", "-Wall", "-Wextra", "-Werror", "-std=c11"]


COUNTS = {True: 0, False: 0}


def verdict(name, ok, detail=""):
    COUNTS[bool(ok)] += 1
    print(f"PASS {name}" if ok else f"FAIL {name} ({detail})")


class Device:
    """Register file that answers the training program as the bench does, without RTL.

    Each start (CTRL.start or CTRL.search) ends after `busy_polls` reads of STATUS in
    `final` (done or fail). Codes, spans and the cause are set by the test, or for each CTLE
    code by `by_code` (code: (final, cause, spans)) as the start finds it; `second_codes`
    replaces the DAC codes from the second read of each on, and `replies` overrides the
    answer to the n-th request.
    """

    def __init__(self, regs, codes=(64, 128, 192), spans=((40, 88), (100, 156), (170, 214)),
                 final="done", cause=0, busy_polls=3):
        self.regs = regs
        self.values = {regs.ID: regs.REGISTERS["ID"][2], regs.STATUS: 0, regs.CAUSE: cause,
                       regs.LOCKS: 0}
        for s in range(3):
            self.values[getattr(regs, f"DAC{s}")] = codes[s]
            self.values[getattr(regs, f"TRIM{s}")] = 128
            self.values[getattr(regs, f"SPAN{s}")] = spans[s][0] | spans[s][1] << 8
            self.values[getattr(regs, f"ERR{s}")] = 0
        self.final = final
        self.busy_polls = busy_polls
        self.status_reads = 0
        self.dac_reads = {}
        self.second_codes = None
        self.refuse = set()
        self.replies = {}
        self.requests = []
        self.by_code = None
        self.starts = []                          # (CTRL value, CTLE code) of each start

    def start(self, control):
        regs = self.regs
        code = self.values.get(regs.CTLE, 3)
        self.starts.append((control, code))
        self.status_reads = 0
        if self.by_code is not None:
            self.final, self.values[regs.CAUSE], spans = self.by_code[code]
            for s in range(3):
                self.values[getattr(regs, f"SPAN{s}")] = spans[s][0] | spans[s][1] << 8

    def status(self):
        regs = self.regs
        if not self.starts:
            return 0
        self.status_reads += 1
        if self.status_reads <= self.busy_polls:
            return regs.STATUS_BUSY_MASK | regs.STATE_SEARCH << regs.STATUS_STATE_SHIFT
        if self.final == "never":
            return regs.STATUS_BUSY_MASK | regs.STATE_SEARCH << regs.STATUS_STATE_SHIFT
        if self.final == "done":
            return regs.STATUS_DONE_MASK | regs.STATE_DONE << regs.STATUS_STATE_SHIFT
        return regs.STATUS_FAIL_MASK | regs.STATE_FAIL << regs.STATUS_STATE_SHIFT

    def answer(self, line):
        self.requests.append(line)
        if len(self.requests) in self.replies:
            return self.replies[len(self.requests)]
        fields = line.split()
        if fields[0] == "I":
            return "OK"
        address = int(fields[1], 16)
        if fields[0] == "W":
            if address in self.refuse:
                return "ERR"
            self.values[address] = int(fields[2], 16)
            if address == self.regs.CTRL and self.values[address] & (self.regs.CTRL_START_MASK
                                                                      | self.regs.CTRL_SEARCH_MASK):
                self.start(self.values[address])
            return "OK"
        if address == self.regs.STATUS:
            return f"{self.status():08x}"
        value = self.values.get(address, 0)
        if self.second_codes and address in (self.regs.DAC0, self.regs.DAC1, self.regs.DAC2):
            self.dac_reads[address] = self.dac_reads.get(address, 0) + 1
            if self.dac_reads[address] > 1:
                value = self.second_codes[(address - self.regs.DAC0) // 4]
        return f"{value:08x}"


def run(program, device, *arguments, close_after=None):
    """Serve the program until it exits; returns its status and its figures."""
    process = subprocess.Popen([str(program), *arguments], stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True)
    figures = {}
    served = 0
    for line in process.stdout:
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            figures[fields[0]] = int(fields[2])
            continue
        if close_after is not None and served == close_after:
            break
        process.stdin.write(device.answer(line.strip()) + "\n")
        process.stdin.flush()
        served += 1
    process.stdin.close()
    process.stdout.close()
    return process.wait(), figures


def main(work):
    subprocess.run(["tclsh", str(ROOT / "logic" / "regs.tcl"), str(work)], check=True,
                   stdout=subprocess.DEVNULL)
    program = work / "train"
    subprocess.run(["gcc", *C_FLAGS, f"-I{work}", "-o", str(program),
                    *map(str, sorted((ROOT / "logic" / "sw").glob("*.c")))], check=True)
    sys.path.insert(0, str(work))
    import islenta_regs as regs

    # KNOWN TRAINING
    device = Device(regs)
    status, figures = run(program, device, "--ctle", "2")
    single = len(device.starts) == 1 and device.starts[0][0] == regs.CTRL_START_MASK
    verdict("program_trained", status == 0 and figures.get("passed") == 1
            and [figures.get(f"code{s}") for s in range(3)] == [64, 128, 192]
            and figures.get("centre_errors") == 0 and figures.get("readback_errors") == 0
            and device.values[regs.CTLE] == 2 and single, f"status {status}, {figures}")
    verdict("program_writes_codes_back", sum(line.startswith(f"W {regs.DAC0:02x} ")
                                             for line in device.requests) == 1)

    # CTLE SWEEP
    # One whole sequence at code 3, a search alone at 0, 1 and 2, and a second search at the
    # code of least boost within two codes of the widest smallest span unless it was the
    # last one searched.
    def sweep(smallest, fail_codes=(), cause=0):
        device = Device(regs)
        device.by_code = {}
        for code, width in enumerate(smallest):
            spans = ((40, 40 + width + 10), (100, 100 + width - 1), (170, 170 + width + 5))
            final = "fail" if code in fail_codes else "done"
            device.by_code[code] = (final, cause if code in fail_codes else 0, spans)
        status, figures = run(program, device)
        return device, status, figures

    def narrow_span(slicer):
        return (regs.CAUSE_NARROW_SPAN | regs.STATE_SEARCH << regs.CAUSE_STATE_SHIFT
                | slicer << regs.CAUSE_SLICER_SHIFT)

    search_start = regs.CTRL_SEARCH_MASK
    device, status, figures = sweep([20, 30, 45, 33])
    verdict("program_sweep_last_best", status == 0 and figures.get("passed") == 1
            and device.starts == [(regs.CTRL_START_MASK, 3), (search_start, 0), (search_start, 1),
                                  (search_start, 2)]
            and figures.get("ctle_code") == 2 and figures.get("starts") == 4
            and [figures.get(f"smallest_span_code{code}") for code in range(4)] == [20, 30, 45, 33],
            f"starts {device.starts}, {figures}")
    # smallest spans, failing codes, the code that wins and the starts that it takes
    choices = [
        ("program_sweep_second_search", [20, 50, 45, 33], (), 1, 5),
        ("program_sweep_tie_lower", [20, 33, 20, 33], (), 1, 5),
        ("program_sweep_within_resolution_lower", [20, 46, 48, 38], (), 1, 5),
        ("program_sweep_within_resolution_lower_first", [20, 48, 46, 38], (), 1, 5),
        ("program_sweep_beyond_resolution_higher", [20, 45, 48, 38], (), 2, 4),
        ("program_sweep_failed_code_not_chosen", [20, 29, 31, 20], (1,), 2, 4),
        ("program_sweep_within_resolution_of_the_reset_code", [20, 30, 37, 39], (), 2, 4),
    ]
    for name, smallest, fail_codes, code, starts in choices:
        device, status, figures = sweep(smallest, fail_codes, narrow_span(1))
        verdict(name, figures.get("passed") == 1 and device.starts[-1] == (search_start, code)
                and figures.get("ctle_code") == code and figures.get("starts") == starts,
                f"starts {device.starts}, {figures}")

    narrow = narrow_span(1)
    device, status, figures = sweep([3, 5, 4, 2], fail_codes=range(4), cause=narrow)
    verdict("program_sweep_narrow", status == 0 and figures.get("passed") == 0
            and figures.get("cause") == regs.CAUSE_NARROW_SPAN and figures.get("ctle_code") == 0
            and [figures.get(f"smallest_span_code{code}") for code in range(4)] == [3, 5, 4, 2],
            f"starts {device.starts}, {figures}")
    no_clean = regs.CAUSE_NO_CLEAN | regs.STATE_SEARCH << regs.CAUSE_STATE_SHIFT
    device, status, figures = sweep([30, 30, 30, 30], fail_codes=(0, 2), cause=no_clean)
    verdict("program_sweep_failed_codes_score_zero", figures.get("passed") == 1
            and [figures.get(f"smallest_span_code{code}") for code in range(4)] == [0, 30, 0, 30]
            and figures.get("ctle_code") == 1, f"starts {device.starts}, {figures}")
    trim_rail = regs.CAUSE_TRIM_RAIL | regs.STATE_TRIM << regs.CAUSE_STATE_SHIFT
    device, status, figures = sweep([30, 30, 30, 30], fail_codes=(3,), cause=trim_rail)
    verdict("program_sweep_stops_on_trim", status == 0 and figures.get("passed") == 0
            and figures.get("starts") == 1 and figures.get("cause") == regs.CAUSE_TRIM_RAIL,
            f"starts {device.starts}")

    # CODES OFF THE SPAN CENTRE, BOTH WAYS
    device = Device(regs, codes=(40, 156, 192))
    status, figures = run(program, device)
    verdict("program_centre_errors", figures.get("centre_errors") == 2, str(figures.get("centre_errors")))

    # READ-BACK CHANGED
    device = Device(regs)
    device.second_codes = (64, 129, 192)
    status, figures = run(program, device)
    verdict("program_readback_errors", figures.get("readback_errors") == 1,
            str(figures.get("readback_errors")))

    # FAILURE AND ITS CAUSE
    cause = regs.CAUSE_TIMEOUT | regs.STATE_CHECK << regs.CAUSE_STATE_SHIFT | 2 << regs.CAUSE_SLICER_SHIFT
    device = Device(regs, final="fail", cause=cause)
    status, figures = run(program, device)
    verdict("program_cause", status == 0 and figures.get("passed") == 0 and figures.get("finished") == 1
            and (figures.get("cause"), figures.get("cause_state"), figures.get("cause_slicer"))
            == (regs.CAUSE_TIMEOUT, regs.STATE_CHECK, 2), str(figures))

    # POLL LIMIT
    device = Device(regs, final="never")
    status, figures = run(program, device, "--polls", "5")
    verdict("program_poll_limit", status == 0 and figures.get("finished") == 0
            and figures.get("polls") == 5, str(figures))

    # WRITE DURING THE SEQUENCE
    device = Device(regs)
    device.refuse.add(regs.DAC1)
    status, figures = run(program, device, "--during", f"{regs.STATE_SEARCH},dac1,0")
    verdict("program_during_refused", figures.get("during_written") == 1
            and figures.get("during_refused") == 1, str(figures))

    # GARBLED OR MISSING ANSWERS
    device = Device(regs)
    device.replies[1] = "4953 4C01"
    status, _ = run(program, device)
    verdict("program_garbled_answer", status == 3, f"status {status}")
    device = Device(regs)
    device.replies[3] = "DONE"
    status, _ = run(program, device, "--ctle", "1")
    verdict("program_garbled_write_answer", status == 3, f"status {status}")
    status, _ = run(program, Device(regs), close_after=2)
    verdict("program_no_answer", status == 3, f"status {status}")
    device = Device(regs)
    device.values[regs.ID] = 0x12345678
    status, _ = run(program, device)
    verdict("program_wrong_id", status == 4, f"status {status}")
    device = Device(regs)
    device.refuse.add(regs.CTRL)
    status, _ = run(program, device)
    verdict("program_start_refused", status == 4, f"status {status}")
    status, _ = run(program, Device(regs), "--ctle", "4")
    verdict("program_bad_option", status == 2, f"status {status}")

    # DECISION SUB-EYES
    # A flat pulse with one postcursor h, read at the middle of its main cursor: every sub-eye
    # is 2 - 6|h| level steps high. The worst samples follow an unlike symbol when h > 0,
    # which costs the whole band, and a like one when h < 0, which gains it.
    step_v, band_v, main_ui, samples = 0.8 / 6, 6e-3, 10, 64
    for postcursor, sign in ((0.1, -1), (-0.1, 1), (0.0, -1)):
        pulse = np.zeros(24 * samples)
        pulse[main_ui * samples:(main_ui + 1) * samples] = 1.0
        pulse[(main_ui + 1) * samples:(main_ui + 2) * samples] = postcursor
        line = list(np.linspace(-1, 1, 201))
        dac = {"off_v": -127.5 * 2.4e-3, "unary_v": [16 * 2.4e-3] * 15, "binary_v": [2.4e-3 * 2 ** i for i in range(4)]}
        params = {"format": "islenta-corner-1", "corner": "test", "generator": "tests/test_logic_program.py",
                  "unit_interval_s": 62.5e-12, "samples_per_ui": samples, "pulse_v_per_v": [list(pulse)] * 4, "slicer_response": [1.0],
                  "trim_residue": 0.75, "ctle_dc": {"input_v": line, "output_v": line},
                  "aperture_s": 4e-12, "aperture_width_s": 0.0, "clock_path_delay_s": 45e-12,
                  "clock_source_delay_s": 3e-12, "dac": [dac] * 3, "band_v": band_v, "input_noise_v_rms": 1e-3,
                  "slicer_offset_sigma_v": 0.0, "coupling_time_constant_s": 1e-5}
        model = cycle.CycleModel(params, sampling_time_s=(main_ui + 0.5) * 62.5e-12, seed=1)
        eyes = model.decision_sub_eyes(0)
        height_v = step_v * (2 - 6 * abs(postcursor)) + sign * band_v
        baseline_v = step_v * (3 / 127) * (1 + postcursor)
        centres_v = [step_v * (2 * s - 2) - baseline_v for s in range(3)]
        verdict(f"decision_sub_eyes_postcursor_{postcursor:+.1f}",
                all(abs(eye["height_v"] - height_v) < 1e-9 and abs(eye["centre_v"] - centre) < 1e-9
                    for eye, centre in zip(eyes, centres_v)),
                f"{eyes} against {height_v:.6f} V high, centres {centres_v}")
    # The cycle model's one interpolation must be the corner's CTLE curve, past its ends too.
    typical = cycle.CycleModel(str(ROOT / "tests" / "cases" / "corner_typical.json"), sampling_time_s=860e-12)
    inputs_v = np.linspace(-3.0, 3.0, 1201)
    difference_v = np.abs(typical.compressed(inputs_v) - typical.corner.compressed(inputs_v)).max()
    verdict("cycle_compressed_as_corner", difference_v < 1e-12, f"{difference_v:.3g} V apart")

    # The runner's choice of the phase must be the model's own, taken on one eye a code.
    params["pulse_v_per_v"], params["band_v"] = [], 0.0
    for postcursor in (0.3, 0.1, 0.2, 0.25):
        pulse = np.zeros(24 * samples)
        pulse[main_ui * samples:(main_ui + 1) * samples] = 1.0
        pulse[(main_ui + 1) * samples:(main_ui + 2) * samples] = postcursor
        params["pulse_v_per_v"].append(list(np.convolve(pulse, np.ones(8) / 8)[:pulse.size]))
    code, windows, time_s, eyes = cycle.clock_phase_eyes(params)
    own = [stateye.centred_phase_window_ui(params, other) for other in range(4)]
    own_code = stateye.widest_window_code(own)
    verdict("clock_phase_eyes_as_model", code == own_code == 1 and windows == own and len(eyes) == 4
            and time_s == stateye.best_sampling_time_s(params, own_code), f"{code}, {windows} against {own}")
    half = model.decision_sub_eyes(0, 0.4)
    verdict("decision_sub_eyes_launch", abs(half[1]["height_v"] - (0.5 * step_v * 2 - band_v)) < 1e-9, str(half))
    try:
        model.decision_sub_eyes(0, -0.1)
        verdict("decision_sub_eyes_refuse_negative", False, "no error")
    except ValueError as error:
        verdict("decision_sub_eyes_refuse_negative", "negative" in str(error), str(error))

    # SET CLOCK PHASE
    # The model's choice and its instant are stood in for, so that only the wiring is tested.
    corner_file = ROOT / "tests" / "cases" / "corner_typical.json"
    chosen_time_s = 860.5e-12
    calls = []

    def stand_in(params, *args):
        calls.append(1)
        return 1, [0.0, 0.41, 0.38, 0.2], chosen_time_s

    own_best = {code: (850 + 5 * code) * 1e-12 for code in range(4)}
    saved = cycle.clock_phase, stateye.best_sampling_time_s
    cycle.clock_phase = model_main.clock_phase = stand_in
    stateye.best_sampling_time_s = lambda params, code, *args: own_best[code]
    try:
        model = cycle.CycleModel(str(corner_file), seed=1)
        for code in (3, 0, 2, 1):
            model.cursors(code)
        verdict("cycle_set_phase", all(model.sampling_time_s[code] == chosen_time_s for code in range(4))
                and len(calls) == 1, f"{model.sampling_time_s}, {len(calls)} calls")
        given = cycle.CycleModel(str(corner_file), seed=1, sampling_time_s=855e-12)
        given.cursors(2)
        verdict("cycle_given_phase", given.sampling_time_s == {code: 855e-12 for code in range(4)}
                and len(calls) == 1, str(given.sampling_time_s))

        text = io.StringIO()
        with contextlib.redirect_stdout(text):
            status = model_main.main(["choose", str(corner_file)])
        printed = dict(line.split(" = ") for line in text.getvalue().splitlines() if " = " in line)
        verdict("choose_prints_phase", status == 0 and printed.get("ctle_code") == "1"
                and printed.get("sampling_time_ps") == "860.5000"
                and printed.get("phase_window_code2_ui") == "0.3800", str(printed))

        def closed(params, *args):
            raise ValueError("no CTLE code opens a phase window")

        cycle.clock_phase = closed
        model = cycle.CycleModel(str(corner_file), seed=1)
        model.cursors(0)
        model.cursors(3)
        verdict("cycle_closed_eyes_own_phase", model.sampling_time_s == {0: own_best[0], 3: own_best[3]},
                str(model.sampling_time_s))
    finally:
        cycle.clock_phase = model_main.clock_phase = saved[0]
        stateye.best_sampling_time_s = saved[1]

    # LINES AND WORDS
    verdict("decoded_known", decoded(0) == 0 and decoded(0x1F) == 0b1111 << 15 | 1
            and decoded(255) == 0b1111 << 15 | 0x7FFF, f"{decoded(0x1F):019b}")
    verdict("code_of_decoded", all(code_of(decoded(code)) == code for code in range(256)))
    word = sum(line << (32 * line) for line in range(12))
    swapped = swap_lines(word, [(1, 2)])
    order = [(swapped >> (32 * line)) & 0xFFFFFFFF for line in range(12)]
    verdict("swap_lines_one_pair", order == [0, 2, 1, 3, 4, 5, 6, 7, 8, 9, 10, 11]
            and swap_lines(swapped, [(2, 1)]) == word, str(order))
    swapped = swap_lines(word, [(4 * s + 1, 4 * s + 2) for s in range(3)])
    order = [(swapped >> (32 * line)) & 0xFFFFFFFF for line in range(12)]
    verdict("swap_lines_every_slicer", order == [0, 2, 1, 3, 4, 6, 5, 7, 8, 10, 9, 11], str(order))

    # TRACE PLOT
    plot = ROOT / "scripts" / "plot_training.py"
    good = "# a made-up trace\ntime_us dac0 dac1 dac2 state\n0 128 128 128 0\n1.5 64 128 192 1\n3 36 129 217 6\n"
    traces = {"good": good, "no_title": good.split("\n", 1)[1],
              "columns": good.replace("dac2 state", "state dac2"),
              "backwards": good.replace("\n3 36", "\n1 36"), "empty": good.split("0 128")[0]}
    outcomes = {}
    for name, text in traces.items():
        (work / f"{name}.txt").write_text(text)
        outcomes[name] = subprocess.run([sys.executable, str(plot), str(work / f"{name}.txt"),
                                         str(work / f"{name}.png")], capture_output=True).returncode
    verdict("plot_training_draws", outcomes["good"] == 0 and (work / "good.png").stat().st_size > 0)
    verdict("plot_training_refuses_garbled", all(outcomes[name] != 0 for name in traces if name != "good"),
            str(outcomes))


if __name__ == "__main__":
    with tempfile.TemporaryDirectory(prefix="logic_program_") as folder:
        main(Path(folder))
    print(f"{COUNTS[True]} passed, {COUNTS[False]} failed")
    sys.exit(1 if COUNTS[False] else 0)
