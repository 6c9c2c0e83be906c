import math
import os

import cocotb
from cocotb.triggers import ClockCycles

import islenta_regs as regs
from model import stateye
from islenta_tb import WORD_CLOCK_NS, LogicBench, Report, load_params
from slice_lines import SLICERS, code_of, decoded

TIMEOUT_STATES = {"trim": regs.STATE_TRIM, "align": regs.STATE_ALIGN, "wait": regs.STATE_WAIT,
                  "search": regs.STATE_SEARCH, "check": regs.STATE_CHECK}
CENTRING_LIMIT_PCT = 10.0
TINY_TIMEOUT = 2              # word clocks
SHORT_WAIT = 64               # word clocks of baseline wait where the case is about a later state
CONSTANT_WORDS = 5000         # 40 us of a constant +3 ahead of the PRBS
BASELINE_WAIT_US = 60.0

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


def threshold_errors_pct(bench):
    """Each trained threshold against its sub-eye centre, in % of the sub-eye height.

    The verdict uses the model's noiseless PRBS7 sub-eyes at the cycle model's own sampling
    instant, with the couplings settled on the pattern, which is the signal that the search
    saw. The statistical eye at 1e-12 is returned beside it. A slicer's offset adds to its
    input, so it is taken off the DAC threshold.
    """
    model = bench.model
    code = bench.ctle_code
    thresholds_v = model.thresholds_v(bench.lines) - model.slicer_offset_v
    prbs_eyes = stateye.prbs7_sub_eyes(model.corner, code, model.sampling_time_s[code],
                                       model.launch_vppd)
    eye = stateye.statistical_eye(model.corner, code, launch_vppd=model.launch_vppd)
    statistical_eyes = stateye.sub_eyes(eye, stateye.best_time_index(eye))
    return [[100 * abs(threshold - entry["centre_v"]) / entry["height_v"] if entry["height_v"] > 0
             else math.inf for threshold, entry in zip(thresholds_v, eyes)]
            for eyes in (prbs_eyes, statistical_eyes)]


def trained_ok(figures):
    return (figures["passed"] and figures["cause"] == regs.CAUSE_NONE and figures["centre_errors"] == 0
            and all(figures[f"errors{s}"] == 0 for s in range(SLICERS)))


# TRAINING
@cocotb.test()
async def train_corner(dut):
    params = load_params(os.environ["ISLENTA_CORNER_FILE"])
    corner = params["corner"]
    report = Report()
    bench = LogicBench(dut, params)
    await bench.start()
    figures = await bench.train()

    record_training(report, bench, figures, corner)
    report.figure(f"{corner}_lock_bubbles", figures["trial_bubbles"])
    report.check(f"train_{corner}", trained_ok(figures),
                 f"codes {[figures[f'code{s}'] for s in range(SLICERS)]}, "
                 f"spans {[(figures[f'span_low{s}'], figures[f'span_high{s}']) for s in range(SLICERS)]}, "
                 f"{cause_text(figures)}")

    errors, statistical = threshold_errors_pct(bench)
    report.figure(f"{corner}_threshold_error_pct", round(max(errors), 2))
    report.figure(f"{corner}_statistical_threshold_error_pct", round(max(statistical), 2))
    report.check(f"centring_{corner}", max(errors) <= CENTRING_LIMIT_PCT,
                 "lower, middle, upper " + ", ".join(f"{error:.1f}" for error in errors)
                 + " % of the PRBS7 sub-eyes, "
                 + ", ".join(f"{error:.1f}" for error in statistical) + " % of the statistical ones")


@cocotb.test()
async def small_swing(dut):
    report = Report()
    bench = LogicBench(dut, case_params(), launch_vppd=0.2)
    await bench.start()
    figures = await bench.train()

    reported = figures["finished"] and not figures["passed"] and figures["cause"] != regs.CAUSE_NONE
    report.figure("small_swing_reported", int(reported))
    report.check("small_swing", reported, cause_text(figures))


@cocotb.test()
async def trim_data_present(dut):
    report = Report()
    bench = LogicBench(dut, case_params())
    bench.data_during_trim = True
    await bench.start()
    figures = await bench.train()

    report.check("trim_data_present", figures["cause"] == regs.CAUSE_NOT_IDLE
                 and figures["cause_state"] == regs.STATE_TRIM, cause_text(figures))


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
    figures = await bench.train()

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
    error-free, so the sequence must end in failure here.
    """
    report = Report()
    bench = LogicBench(dut, case_params())
    bench.force = (1, code, regs.STATE_WAIT)
    await bench.start()
    figures = await bench.train("--during", f"{regs.STATE_WAIT},dac1,{code}")

    report.check(f"dac1_forced_{code}", figures["during_written"] and figures["during_refused"]
                 and figures["finished"] and not figures["passed"]
                 and figures["locks_after"] - figures["locks_before"] == 1,
                 f"write refused {figures['during_refused']}, locks "
                 f"{figures['locks_before']} to {figures['locks_after']}, {cause_text(figures)}")


@cocotb.test()
async def relock_during_search(dut):
    report = Report()
    bench = LogicBench(dut, case_params())
    await bench.start()
    figures = await bench.train("--during", f"{regs.STATE_SEARCH},ctrl,{regs.CTRL_LOCK_MASK}")

    record_training(report, bench, figures, "relock")
    report.check("relock_during_search", figures["during_written"] and figures["refused"]
                 and figures["during_locks_change"] == 0
                 and figures["locks_after"] - figures["locks_before"] == 1 and trained_ok(figures),
                 f"refused {figures['refused']}, LOCKS {figures['during_locks_change']:+d} across "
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
    figures = await bench.train("--to-align", SWAPPED_ALIGN_TIMEOUT)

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
    figures = await bench.train("--to-align", SWAPPED_ALIGN_TIMEOUT)

    _, text = trial_text(bench.trials)
    report.check("swapped_lines_every_slicer", figures["cause"] == regs.CAUSE_NO_LOCK
                 and figures["cause_state"] == regs.STATE_ALIGN
                 and not any(trial["locked"] for trial in bench.trials),
                 f"{text}, {cause_text(figures)}")


@cocotb.test()
async def constant_then_prbs(dut):
    report = Report()
    bench = LogicBench(dut, case_params())
    bench.after_trim = [(0, ("constant", 3)), (CONSTANT_WORDS, "prbs7")]
    await bench.start()
    figures = await bench.train()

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
    arguments = [f"--to-{state}", TINY_TIMEOUT]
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
