import json
import math
import os

import numpy as np

import cocotb
from cocotb.triggers import ClockCycles

import islenta_regs as regs
from model import stateye
from islenta_tb import WORD_CLOCK_NS, LogicBench, Report, load_params, set_sampling_time_s
from model.cycle import CycleModel
from model.corner import UNARY_LINES
from slice_lines import SLICERS, code_of, decoded

TIMEOUT_STATES = {"trim": regs.STATE_TRIM, "align": regs.STATE_ALIGN, "wait": regs.STATE_WAIT,
                  "search": regs.STATE_SEARCH, "check": regs.STATE_CHECK}
CENTRING_LIMIT_PCT = 10.0
TINY_TIMEOUT = 2              # word clocks
SHORT_WAIT = 64               # word clocks of baseline wait where the case is about the search or a later state
POLLED_WAIT = 128             # a short wait that outlasts the program's poll of 64 words, for a write in the wait
CONSTANT_WORDS = 5000         # 40 us of a constant +3 ahead of the PRBS
BASELINE_WAIT_US = 60.0
FIXED_CTLE = 3                # the reset code, for cases about other things than the CTLE choice
CODES = 4

# SMALL SWING AND BOUNDARY
# The error-free span that MIN_SPAN asks for is 8 codes of about 2.4 mV. Over the 4096
# symbols of a search code the 1 mV rms noise takes about 2.3 sigma off each side of the
# PRBS7 sub-eye, so a decision sub-eye of 8 codes and 4.6 mV trains.
MIN_SPAN_CODES = 8
NOISE_ALLOWANCE_V = 4.6e-3
SMALL_SWING_VPPD = 0.1
ABOVE_BOUNDARY = 1.2

# Every shift gets a lock trial about every 60 words, so 10 us of alignment tries each of
# them about 20 times, and the case need not wait the full 100 us of the reset value.
SWAPPED_ALIGN_TIMEOUT = 1250


def case_params():
    return load_params(os.environ["ISLENTA_PARAMS"])


def cause_text(figures):
    return (f"cause {figures['cause']} ({regs.CAUSE_NAMES.get(figures['cause'], '?')}) "
            f"in state {figures['cause_state']}, slicer {figures['cause_slicer']}")


def readback_errors(bench, figures):
    """Codes that differ between the registers and the lines the slice holds, plus the program's own."""
    held = [code_of(line) for line in bench.lines]
    return figures["readback_errors"] + sum(held[s] != figures[f"code{s}"] for s in range(SLICERS))


def record_training(report, bench, figures, name):
    codes = [figures[f"code{s}"] for s in range(SLICERS)]
    report.figure(f"{name}_codes", codes)
    report.figure(f"{name}_readback_errors", readback_errors(bench, figures))
    if "training_us" in figures:
        report.figure(f"{name}_training_us", round(figures["training_us"], 3))


def threshold_errors_pct(bench, statistical=True):
    """Each trained threshold against its sub-eye centre, in % of the sub-eye height.

    The verdict uses the cycle model's noiseless PRBS7 sub-eyes as the flip-flops decide
    them, at its sampling instant with the couplings settled on the pattern, which is the
    signal that the search saw. The statistical eye at 1e-12, at the same instant, is
    returned beside it. A slicer's offset adds to its input, so it is taken off the DAC
    threshold.
    """
    model = bench.model
    code = bench.ctle_code
    time_s = model.sampling_time_s[code]
    thresholds_v = model.thresholds_v(bench.lines) - model.slicer_offset_v
    sets = [model.decision_sub_eyes(code)]
    if statistical:
        sets.append(statistical_sub_eyes(model, code, time_s))
    return [[100 * abs(threshold - entry["centre_v"]) / entry["height_v"] if entry["height_v"] > 0
             else math.inf for threshold, entry in zip(thresholds_v, eyes)]
            for eyes in sets]


def statistical_sub_eyes(model, code, time_s):
    """Sub-eyes of the statistical eye at 1e-12 at the instant, from the runner's choice of the phase where it gave them."""
    path = os.environ.get("ISLENTA_STATISTICAL_SUB_EYES")
    if path and model.launch_vppd == stateye.LAUNCH_VPPD:
        with open(path) as handle:
            return json.load(handle)[model.corner.name][str(code)]
    eye = stateye.statistical_eye(model.corner, code, launch_vppd=model.launch_vppd)
    return stateye.sub_eyes(eye, int(np.argmin(np.abs(eye.times_s - time_s))))


def boundary_vppd(model):
    """Launch at which the best code's smallest decision sub-eye is MIN_SPAN codes and the noise allowance.

    The half band moves with the previous decision and does not scale with the launch, so
    the launch is found by bisection, to 0.1 mVppd.
    """
    lsb_v = float(np.mean(model.corner.dac_weight_v[1, :UNARY_LINES])) / 16
    needed_v = MIN_SPAN_CODES * lsb_v + NOISE_ALLOWANCE_V

    def smallest_v(launch_vppd):
        return max(min(entry["height_v"] for entry in model.decision_sub_eyes(code, launch_vppd))
                   for code in range(CODES))

    low, high = 0.0, 0.8
    if smallest_v(high) < needed_v:
        raise ValueError(f"{model.corner.name}: the sub-eyes at {high} Vppd are under {1e3 * needed_v:.1f} mV")
    while high - low > 1e-4:
        middle = 0.5 * (low + high)
        low, high = (low, middle) if smallest_v(middle) >= needed_v else (middle, high)
    return high


def trained_ok(figures):
    return (figures["passed"] and figures["cause"] == regs.CAUSE_NONE and figures["centre_errors"] == 0
            and all(figures[f"errors{s}"] == 0 for s in range(SLICERS)))


def corner_case():
    """Parameters, corner name and launch of a corner case."""
    params = load_params(os.environ["ISLENTA_CORNER_FILE"])
    return params, params["corner"], float(os.environ.get("ISLENTA_LAUNCH_VPPD", "0.8"))


# TRAINING
@cocotb.test()
async def train_corner(dut):
    """The logic's own choice of CTLE code and training at one launch, the partner sending after the trim."""
    params, corner, launch_vppd = corner_case()
    name = f"{corner}_{round(1e3 * launch_vppd)}"
    report = Report()
    bench = LogicBench(dut, params, launch_vppd=launch_vppd)
    await bench.start()
    figures = await bench.train()

    record_training(report, bench, figures, name)
    report.figure(f"{name}_ctle_code", figures["ctle_code"])
    report.figure(f"{name}_lock_bubbles", figures["trial_bubbles"])
    spans = [figures[f"smallest_span_code{code}"] for code in range(CODES)]
    report.check(f"train_{name}", trained_ok(figures),
                 f"CTLE code {figures['ctle_code']} of smallest spans {spans}, "
                 f"codes {[figures[f'code{s}'] for s in range(SLICERS)]}, "
                 f"spans {[(figures[f'span_low{s}'], figures[f'span_high{s}']) for s in range(SLICERS)]}, "
                 f"{figures.get('training_us', math.nan):.1f} us, {cause_text(figures)}")

    errors = threshold_errors_pct(bench, statistical=launch_vppd == 0.8)
    report.figure(f"{name}_threshold_error_pct", round(max(errors[0]), 2))
    detail = "lower, middle, upper " + ", ".join(f"{error:.1f}" for error in errors[0]) + " % of the decision sub-eyes"
    if len(errors) > 1:
        report.figure(f"{name}_statistical_threshold_error_pct", round(max(errors[1]), 2))
        detail += ", " + ", ".join(f"{error:.1f}" for error in errors[1]) + " % of the statistical ones"
    report.check(f"centring_{name}", max(errors[0]) <= CENTRING_LIMIT_PCT, detail)

    # The partner idles for the trim alone and sends through every code's search.
    if os.environ.get("ISLENTA_PARTNER_CASE"):
        report.check("partner_sending", trained_ok(figures) and bench.trim_entries == 1
                     and bench.silent_after_idle == 0 and bench.sending_codes == set(range(CODES)),
                     f"{bench.trim_entries} trims, codes searched while sending {sorted(bench.sending_codes)}, "
                     f"{bench.silent_after_idle} words without PRBS7 after the idle spell, "
                     f"{figures['starts']} starts")


@cocotb.test()
async def small_swing(dut):
    """A launch well under the boundary must fail with a cause that its counts give.

    Where the sub-eyes are open by less than the noise, the search ends in a narrow span or
    in no error-free code. Where the middle slicer's sub-eye is narrower than the decision
    band (the fast corner file), its MSB stream errs and the alignment finds no lock, which
    every lock trial's MSB errors must show.
    """
    params, corner, _ = corner_case()
    report = Report()
    bench = LogicBench(dut, params, launch_vppd=SMALL_SWING_VPPD)
    bench.watch_trials = True
    boundary = boundary_vppd(bench.model)
    await bench.start()
    figures = await bench.train("--search-wait", SHORT_WAIT)

    spans = [figures[f"smallest_span_code{code}"] for code in range(CODES)]
    clean, text = trial_text(bench.trials)
    in_search = (figures["cause"] in (regs.CAUSE_NARROW_SPAN, regs.CAUSE_NO_CLEAN)
                 and figures["cause_state"] == regs.STATE_SEARCH)
    in_align = (figures["cause"] == regs.CAUSE_NO_LOCK and figures["cause_state"] == regs.STATE_ALIGN
                and bench.trials and not clean and not any(trial["locked"] for trial in bench.trials))
    report.figure(f"{corner}_boundary_mvppd", round(1e3 * boundary, 1))
    report.figure(f"small_swing_{corner}_reported", int(figures["finished"] and not figures["passed"]
                                                         and figures["cause"] != regs.CAUSE_NONE))
    report.check(f"small_swing_{corner}", (in_search or in_align) and SMALL_SWING_VPPD < 0.8 * boundary,
                 f"{1e3 * SMALL_SWING_VPPD:.0f} mVppd against a boundary of {1e3 * boundary:.0f} mVppd, "
                 f"smallest spans {spans}, {text}, {cause_text(figures)}")


@cocotb.test()
async def boundary(dut):
    """A launch just above the boundary must train."""
    params, corner, _ = corner_case()
    report = Report()
    launch_vppd = ABOVE_BOUNDARY * boundary_vppd(CycleModel(params, sampling_time_s=set_sampling_time_s()))
    bench = LogicBench(dut, params, launch_vppd=launch_vppd)
    await bench.start()
    figures = await bench.train("--search-wait", SHORT_WAIT)

    spans = [figures[f"smallest_span_code{code}"] for code in range(CODES)]
    report.check(f"boundary_{corner}", trained_ok(figures),
                 f"{1e3 * launch_vppd:.0f} mVppd, CTLE code {figures['ctle_code']} of smallest spans {spans}, "
                 f"{cause_text(figures)}")


@cocotb.test()
async def trim_data_present(dut):
    report = Report()
    bench = LogicBench(dut, case_params())
    bench.data_during_trim = True
    await bench.start()
    figures = await bench.train("--ctle", FIXED_CTLE)

    report.check("trim_data_present", figures["cause"] == regs.CAUSE_NOT_IDLE
                 and figures["cause_state"] == regs.STATE_TRIM and figures["starts"] == 1, cause_text(figures))


@cocotb.test()
@cocotb.parametrize(rail=["high", "low"])
async def trim_rail(dut, rail):
    # an offset beyond the DAC range, on the middle slicer towards the top and the upper one towards the bottom
    slicer, offset_v = (1, 0.36) if rail == "high" else (2, -0.36)
    report = Report()
    bench = LogicBench(dut, case_params())
    offsets = list(bench.model.slicer_offset_v)
    offsets[slicer] = offset_v
    bench.model.slicer_offset_v = offsets
    await bench.start()
    figures = await bench.train("--ctle", FIXED_CTLE)

    report.check(f"trim_rail_{rail}", figures["cause"] == regs.CAUSE_TRIM_RAIL
                 and figures["cause_slicer"] == slicer and figures[f"trim{slicer}"] in (0, 255),
                 f"offset {offset_v} V on slicer {slicer}, trim {figures[f'trim{slicer}']}, "
                 f"{cause_text(figures)}")


# DEAD MIDDLE SLICER AND LOCK
@cocotb.test()
@cocotb.parametrize(code=[0, 255])
async def dac1_forced(dut, code):
    """Middle slicer held at a rail from the baseline wait on, with a refused write of that code.

    The model's dac1 lines stay at the forced code whatever the RTL drives, so the MSB is
    constant through the whole search. A checker that re-locked on that stream would read it
    error-free, so the sequence must end in "no error-free code" on the middle slicer.
    """
    report = Report()
    bench = LogicBench(dut, case_params())
    bench.force = (1, code, regs.STATE_WAIT)
    await bench.start()
    figures = await bench.train("--ctle", FIXED_CTLE, "--search-wait", POLLED_WAIT,
                                "--during", f"{regs.STATE_WAIT},dac1,{code}")

    report.check(f"dac1_forced_{code}", figures["during_written"] and figures["during_refused"]
                 and figures["cause"] == regs.CAUSE_NO_CLEAN and figures["cause_state"] == regs.STATE_SEARCH
                 and figures["cause_slicer"] == 1 and figures["locks_after"] - figures["locks_before"] == 1,
                 f"write refused {figures['during_refused']}, locks "
                 f"{figures['locks_before']} to {figures['locks_after']}, {cause_text(figures)}")


@cocotb.test()
async def relock_during_search(dut):
    report = Report()
    bench = LogicBench(dut, case_params())
    await bench.start()
    figures = await bench.train("--during", f"{regs.STATE_SEARCH},ctrl,{regs.CTRL_LOCK_MASK}")

    record_training(report, bench, figures, "relock")
    report.figure("relock_ctle_code", figures["ctle_code"])
    report.check("relock_during_search", figures["during_written"] and figures["during_refused"]
                 and figures["during_flagged"] and figures["during_locks_change"] == 0
                 and figures["locks_after"] - figures["locks_before"] == 1 and trained_ok(figures),
                 f"refused {figures['during_refused']}, STATUS.refused {figures['during_flagged']}, LOCKS {figures['during_locks_change']:+d} across "
                 f"the attempt and {figures['locks_before']} to {figures['locks_after']} across "
                 f"the training, codes {[figures[f'code{s}'] for s in range(SLICERS)]}")


def trial_text(trials):
    clean = [trial for trial in trials if trial["errors"] == 0 and trial["ones"] > 0]
    text = f"{len(trials)} trials, {len(clean)} with an error-free MSB stream"
    if clean:
        bubbles = [trial["bubbles"] for trial in clean]
        text += f" and {min(bubbles)} to {max(bubbles)} bubbles"
    return clean, text


@cocotb.test()
async def swapped_lines(dut):
    """out[1] and out[2] exchanged, two lines of the lower slicer.

    The middle slicer's MSB stream is intact, so the trials find no MSB error, and only the
    bubbles of the lower slicer's bits can refuse the lock.
    """
    report = Report()
    bench = LogicBench(dut, case_params())
    bench.swap = [(1, 2)]
    bench.watch_trials = True
    await bench.start()
    figures = await bench.train("--ctle", FIXED_CTLE, "--to-align", SWAPPED_ALIGN_TIMEOUT)

    clean, text = trial_text(bench.trials)
    report.figure("swapped_lines_bubbles", figures["trial_bubbles"])
    report.check("swapped_lines", figures["cause"] == regs.CAUSE_NO_LOCK
                 and figures["cause_state"] == regs.STATE_ALIGN and len(clean) > 0
                 and not any(trial["locked"] for trial in bench.trials),
                 f"{text}, {cause_text(figures)}")


@cocotb.test()
async def swapped_lines_every_slicer(dut):
    report = Report()
    bench = LogicBench(dut, case_params())
    bench.swap = [(4 * s + 1, 4 * s + 2) for s in range(SLICERS)]
    bench.watch_trials = True
    await bench.start()
    figures = await bench.train("--ctle", FIXED_CTLE, "--to-align", SWAPPED_ALIGN_TIMEOUT)

    _, text = trial_text(bench.trials)
    report.check("swapped_lines_every_slicer", figures["cause"] == regs.CAUSE_NO_LOCK
                 and figures["cause_state"] == regs.STATE_ALIGN
                 and not any(trial["locked"] for trial in bench.trials),
                 f"{text}, {cause_text(figures)}")


@cocotb.test()
async def constant_then_prbs(dut):
    report = Report()
    bench = LogicBench(dut, case_params())
    bench.after_idle = [(0, ("constant", 3)), (CONSTANT_WORDS, "prbs7")]
    await bench.start()
    figures = await bench.train("--ctle", FIXED_CTLE)

    # lock (entry to the wait) to the first search word
    entered = {}
    for time_s, *_, state in bench.trace:
        entered.setdefault(state, time_s)
    wait_words = round((entered.get(regs.STATE_SEARCH, 0) - entered.get(regs.STATE_WAIT, 0))
                       / bench.model.word_time_s)
    wait_us = wait_words * WORD_CLOCK_NS / 1000
    align_us = 1e6 * (entered.get(regs.STATE_WAIT, 0) - entered.get(regs.STATE_ALIGN, 0))
    report.figure("baseline_wait_us", wait_us)
    report.check("constant_then_prbs", trained_ok(figures) and wait_us >= BASELINE_WAIT_US,
                 f"alignment {align_us:.1f} us, wait {wait_us:.3f} us, {cause_text(figures)}")


@cocotb.test()
@cocotb.parametrize(state=list(TIMEOUT_STATES))
async def timeout(dut, state):
    report = Report()
    bench = LogicBench(dut, case_params())
    await bench.start()
    arguments = ["--ctle", FIXED_CTLE, f"--to-{state}", TINY_TIMEOUT]
    if TIMEOUT_STATES[state] > regs.STATE_WAIT:
        arguments += ["--search-wait", SHORT_WAIT]
    figures = await bench.train(*arguments)

    report.check(f"timeout_{state}", figures["cause"] == regs.CAUSE_TIMEOUT
                 and figures["cause_state"] == TIMEOUT_STATES[state], cause_text(figures))


# DECODER
@cocotb.test()
async def decoder(dut):
    report = Report()
    bench = LogicBench(dut, case_params())
    await bench.start()
    addresses = (regs.DAC0, regs.DAC1, regs.DAC2)

    mismatches = []
    for slicer, address in enumerate(addresses):
        for code in range(256):
            refused = await bench.apb.write(address, code)
            await ClockCycles(bench.clock, 3)
            read, _ = await bench.apb.read(address)
            held = bench.lines[slicer]
            if refused or read != code or held != decoded(code):
                mismatches.append(f"dac{slicer} code {code}: lines {held:019b}, read {read}")
    report.figure("decoder_mismatches", len(mismatches))
    report.check("decoder", not mismatches, "; ".join(mismatches[:4]))

    # A search alone needs the checker's lock, which reset clears.
    refused = await bench.apb.write(regs.CTRL, regs.CTRL_SEARCH_MASK)
    await ClockCycles(bench.clock, 3)
    status, _ = await bench.apb.read(regs.STATUS)
    cause, _ = await bench.apb.read(regs.CAUSE)
    state = (status & regs.STATUS_STATE_MASK) >> regs.STATUS_STATE_SHIFT
    fields = {"cause": (cause & regs.CAUSE_CAUSE_MASK) >> regs.CAUSE_CAUSE_SHIFT,
              "cause_state": (cause & regs.CAUSE_STATE_MASK) >> regs.CAUSE_STATE_SHIFT,
              "cause_slicer": (cause & regs.CAUSE_SLICER_MASK) >> regs.CAUSE_SLICER_SHIFT}
    report.check("search_needs_lock", not refused and state == regs.STATE_FAIL
                 and fields["cause"] == regs.CAUSE_NO_LOCK and fields["cause_state"] == regs.STATE_SEARCH,
                 f"state {state}, {cause_text(fields)}")
