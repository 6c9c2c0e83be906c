import json
import os
import subprocess

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import ClockCycles, FallingEdge, Lock, ReadOnly, RisingEdge, Timer

import islenta_regs as regs
from model.cycle import CycleModel
from slice_lines import LINES, SLICERS, code_of, decoded, swap_lines

WORD_CLOCK_NS = 8
LINE_MASK = (1 << LINES) - 1

# A partner told out of band idles for 2 us after the start, which covers the trim's 170
# word clocks at the reset values, and then sends.
PARTNER_IDLE_WORDS = 250


class BenchError(Exception):
    pass


def load_params(path):
    with open(path) as handle:
        return json.load(handle)


def set_sampling_time_s():
    """The set sampling instant that the bench runner passes, or None for the model's default."""
    text = os.environ.get("ISLENTA_SAMPLING_TIME_S", "")
    return float(text) if text else None


def known(signal, what):
    # Parsing the value's text is much cheaper than the per-bit test of is_resolvable, and
    # the probe is read every word clock.
    text = str(signal.value)
    try:
        return int(text, 2)
    except ValueError:
        raise BenchError(f"{what} is {text}") from None


# APB
class ApbMaster:
    """APB requester, setup and access phases driven just after the rising edge."""

    def __init__(self, dut, clock, wait_limit=16):
        self.dut = dut
        self.clock = clock
        self.wait_limit = wait_limit
        self.lock = Lock()
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        dut.pwrite_i.value = 0
        dut.paddr_i.value = 0
        dut.pwdata_i.value = 0

    async def read(self, address):
        """Returns (data, slave_error)."""
        return await self._transfer(address, False, 0)

    async def write(self, address, data):
        """Returns True on a slave error."""
        return (await self._transfer(address, True, data))[1]

    async def _transfer(self, address, write, data):
        dut = self.dut
        async with self.lock:
            await RisingEdge(self.clock)
            dut.psel_i.value = 1
            dut.penable_i.value = 0
            dut.pwrite_i.value = int(write)
            dut.paddr_i.value = address
            dut.pwdata_i.value = data if write else 0

            await RisingEdge(self.clock)
            dut.penable_i.value = 1
            for _ in range(self.wait_limit):
                await ReadOnly()
                if known(dut.pready_o, "pready"):
                    break
                await RisingEdge(self.clock)
            else:
                raise BenchError(f"no pready within {self.wait_limit} clocks at 0x{address:02x}")
            slave_error = bool(known(dut.pslverr_o, f"pslverr at 0x{address:02x}"))
            value = 0
            if not write and not slave_error:
                value = known(dut.prdata_o, f"prdata at 0x{address:02x}")

            await RisingEdge(self.clock)
            dut.psel_i.value = 0
            dut.penable_i.value = 0
            return value, slave_error


# TRAINING PROGRAM
class Firmware:
    """Runs the C training program as a child and serves its bus requests.

    The program blocks on every answer, so a plain blocking read of its next line cannot
    deadlock the simulator.
    """

    def __init__(self, bench, program, log_path):
        self.bench = bench
        self.program = program
        self.log_path = log_path

    def answer(self, process, text):
        process.stdin.write(text + "\n")
        process.stdin.flush()

    async def run(self, arguments):
        bench = self.bench
        figures = {}
        with open(self.log_path, "a") as log:
            log.write(" ".join([self.program, *arguments]) + "\n")
            log.flush()
            process = subprocess.Popen([self.program, *arguments], stdin=subprocess.PIPE,
                                       stdout=subprocess.PIPE, stderr=log, text=True, bufsize=1)
            try:
                while True:
                    line = process.stdout.readline()
                    if not line:
                        break
                    fields = line.split()
                    if len(fields) == 2 and fields[0] == "R":
                        data, error = await bench.apb.read(int(fields[1], 16))
                        self.answer(process, "ERR" if error else f"{data:08x}")
                    elif len(fields) == 3 and fields[0] == "W":
                        address, data = int(fields[1], 16), int(fields[2], 16)
                        if address == regs.CTRL and data & (regs.CTRL_START_MASK | regs.CTRL_SEARCH_MASK):
                            bench.mark_start()
                        error = await bench.apb.write(address, data)
                        self.answer(process, "ERR" if error else "OK")
                    elif len(fields) == 2 and fields[0] == "I":
                        await bench.words(int(fields[1]))
                        self.answer(process, "OK")
                    elif len(fields) == 3 and fields[1] == "=":
                        figures[fields[0]] = int(fields[2])
                    else:
                        raise BenchError(f"training program sent '{line.rstrip()}'")
            finally:
                process.stdin.close()
                process.stdout.close()
                status = process.wait()
        if status != 0:
            raise BenchError(f"training program exited with {status}, see {self.log_path}")
        return figures


# BENCH
class LogicBench:
    def __init__(self, dut, params, seed=1, shift=None, launch_vppd=0.8):
        self.dut = dut
        self.clock = dut.clk_i
        self.model = CycleModel(params, seed=seed, shift=shift, launch_vppd=launch_vppd,
                                sampling_time_s=set_sampling_time_s())
        self.apb = ApbMaster(dut, self.clock)
        self.case_dir = os.environ.get("ISLENTA_CASE_DIR", ".")
        self.program = os.environ["ISLENTA_PROGRAM"]

        # far end and faults
        self.data_during_trim = False             # the partner never idles
        self.idle_words = PARTNER_IDLE_WORDS
        self.after_idle = [(0, "prbs7")]          # (words after the idle spell, far end)
        self.swap = []                            # pairs of lines exchanged in every word
        self.force = None                         # (slicer, code, from state)
        self.watch_trials = False

        # records
        self.lines = [0, 0, 0]                    # as the RTL drives them
        self.ctle_code = None
        self.trim_short = None
        self.state = None
        self.trace = []
        self.start_time_s = None
        self.end_time_s = None
        self.forcing = False
        self.trials = []                          # one record for each lock trial
        self.trim_entries = 0
        self.sending_codes = set()                # CTLE codes searched while the partner sent
        self.silent_after_idle = 0                # words the partner did not send PRBS7 after its idle spell
        self._words_since_start = None
        self.running = False

    async def start(self):
        self.dut.word_i.value = 0
        self.dut.rst_ni.value = 0
        # The clock runs in the simulator, so that its edges cost no trip through Python. Its
        # driver is kept here because nothing else holds it while it waits.
        self.clock_driver = Clock(self.clock, WORD_CLOCK_NS, unit="ns", impl="gpi")
        self.clock_driver.start()
        await ClockCycles(self.clock, 4)
        self.dut.rst_ni.value = 1
        await ClockCycles(self.clock, 2)
        cocotb.start_soon(self.model_loop())
        if self.watch_trials:
            cocotb.start_soon(self.trial_loop())
        await ClockCycles(self.clock, 2)

    async def words(self, count):
        """Returns at the count-th rising edge from now, as ClockCycles does.

        A timer covers the edges between the first and the last, because a wait on each edge
        costs a trip through the scheduler and the program idles for most of a training.
        """
        if count < 1:
            return
        await RisingEdge(self.clock)
        if count > 1:
            await Timer(WORD_CLOCK_NS * (count - 1) - WORD_CLOCK_NS // 2, unit="ns")
            await RisingEdge(self.clock)

    def mark_start(self):
        """Training time runs from the program's first start to its last done or fail."""
        if self.start_time_s is None:
            self.start_time_s = self.model.time_s
            self._words_since_start = 0

    def far_end(self):
        """The partner's pattern, on a timetable from the first start, blind to the slice."""
        words = self._words_since_start
        if words is None:
            return "prbs7"
        self._words_since_start += 1
        if words < self.idle_words and not self.data_during_trim:
            return "idle"
        chosen = self.after_idle[0][1]
        for after, far_end in self.after_idle:
            if words - self.idle_words >= after:
                chosen = far_end
        return chosen

    async def model_loop(self):
        dut = self.dut
        last = None

        # One timer a word clock from a falling edge on lands on every falling edge, and it
        # costs less than a wait on the edge itself.
        word_clock = Timer(WORD_CLOCK_NS, unit="ns")
        await FallingEdge(self.clock)
        while True:
            probe = known(dut.probe_o, "probe of the slice controls")
            lines = [(probe >> (LINES * s)) & LINE_MASK for s in range(SLICERS)]
            self.ctle_code = (probe >> 57) & 3
            trim_short = (probe >> 59) & 1
            state = probe >> 60
            entered = state != self.state
            if entered and state == regs.STATE_TRIM:
                self.trim_entries += 1
            if entered and state in (regs.STATE_DONE, regs.STATE_FAIL) and self.start_time_s is not None:
                self.end_time_s = self.model.time_s
            self.trim_short = trim_short
            self.state = state
            self.lines = lines

            # faults and far end
            seen = list(lines)
            if self.force is not None:
                slicer, code, from_state = self.force
                self.forcing |= self.state == from_state
                if self.forcing:
                    seen[slicer] = decoded(code)
            far_end = self.far_end()
            if far_end != self.model.far_end:
                self.model.far_end = far_end
            if self.running and self._words_since_start is not None \
                    and self._words_since_start > self.idle_words:
                if far_end != "prbs7":
                    self.silent_after_idle += 1
                elif state == regs.STATE_SEARCH:
                    self.sending_codes.add(self.ctle_code)

            # The word is written at once, in the falling edge's own step, which spares the
            # scheduler a second trip in every word clock.
            word = self.model.step(seen, self.ctle_code, self.trim_short)
            dut.word_i.value = Immediate(swap_lines(word, self.swap) if self.swap else word)

            # trace
            entry = (*seen, self.state)
            if entry != last:
                self.trace.append((self.model.time_s, *(code_of(line) for line in seen), self.state))
                last = entry
            await word_clock

    async def trial_loop(self):
        """Records the sums and the outcome of every lock trial as the checker ends it."""
        checker = self.dut.u_logic.u_prbs7_check
        while True:
            await RisingEdge(checker.trial_done_q)
            await ReadOnly()
            self.trials.append({
                "errors": known(checker.trial_errors_q, "trial errors"),
                "ones": known(checker.trial_ones_q, "trial ones"),
                "bubbles": known(checker.trial_bubbles_q, "trial bubbles"),
                "locked": known(checker.locked_q, "checker lock"),
            })

    async def train(self, *arguments):
        log_path = os.path.join(self.case_dir, "program.log")
        self.running = True
        try:
            figures = await Firmware(self, self.program, log_path).run([str(a) for a in arguments])
        finally:
            self.running = False
        if self.start_time_s is not None and self.end_time_s is not None:
            figures["training_us"] = 1e6 * (self.end_time_s - self.start_time_s)
        return figures

    def write_trace(self, path, title):
        with open(path, "w") as handle:
            handle.write(f"# {title}\n")
            handle.write("time_us dac0 dac1 dac2 state\n")
            for time_s, c0, c1, c2, state in self.trace:
                handle.write(f"{1e6 * time_s:.4f} {c0} {c1} {c2} {state}\n")


# VERDICTS
class Report:
    """Verdicts and figures of one case, rewritten after each so that a crash keeps them."""

    def __init__(self):
        self.path = os.path.join(os.environ.get("ISLENTA_CASE_DIR", "."), "verdicts.json")
        self.verdicts = []
        self.figures = {}

    def check(self, name, ok, detail=""):
        self.verdicts.append([name, bool(ok), detail])
        cocotb.log.info("%s %s %s", "PASS" if ok else "FAIL", name, detail)
        self._write()
        return ok

    def figure(self, name, value):
        self.figures[name] = value
        self._write()

    def _write(self):
        with open(self.path, "w") as handle:
            json.dump({"verdicts": self.verdicts, "figures": self.figures}, handle, indent=1)
