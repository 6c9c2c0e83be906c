#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "bus.h"
#include "islenta_regs.h"

#define SLICERS 3
#define CODES 4
#define EXIT_DEVICE 4
#define DURING_PAUSE_WORDS 32

// The sweep starts at the reset code, whose eye is open on every corner file, so that the
// trim and the alignment run once on a working stream. The other codes follow upward.
static const uint32_t sweep_order[CODES] = {3, 0, 1, 2};

// A code must widen the smallest span by more than this many codes to win over a code of
// less boost. Each span's two ends are found to a code, so two spans this close are not
// told apart, and the lower boost amplifies less noise and crosstalk.
#define SPAN_RESOLUTION 2

struct setting {
    const char *option;
    uint32_t address;
    uint32_t mask;
    int given;
    uint32_t value;
};

static struct setting settings[] = {
    {"--ctle", ISLENTA_CTLE, 0x3, 0, 0},
    {"--to-trim", ISLENTA_TO_TRIM, 0xffffff, 0, 0},
    {"--to-align", ISLENTA_TO_ALIGN, 0xffffff, 0, 0},
    {"--to-wait", ISLENTA_TO_WAIT, 0xffffff, 0, 0},
    {"--to-search", ISLENTA_TO_SEARCH, 0xffffff, 0, 0},
    {"--to-check", ISLENTA_TO_CHECK, 0xffffff, 0, 0},
    {"--search-wait", ISLENTA_SEARCH_WAIT, 0xffffff, 0, 0},
    {"--dwell", ISLENTA_DWELL, 0xffffff, 0, 0},
    {"--min-span", ISLENTA_MIN_SPAN, 0xff, 0, 0},
};

#define SETTINGS (sizeof settings / sizeof settings[0])

struct named_register {
    const char *name;
    uint32_t address;
};

static const struct named_register writable[] = {
    {"ctrl", ISLENTA_CTRL},
    {"dac0", ISLENTA_DAC0},
    {"dac1", ISLENTA_DAC1},
    {"dac2", ISLENTA_DAC2},
    {"ctle", ISLENTA_CTLE},
};

#define WRITABLE (sizeof writable / sizeof writable[0])

static const uint32_t dac_registers[SLICERS] = {ISLENTA_DAC0, ISLENTA_DAC1, ISLENTA_DAC2};
static const uint32_t trim_registers[SLICERS] = {ISLENTA_TRIM0, ISLENTA_TRIM1, ISLENTA_TRIM2};
static const uint32_t span_registers[SLICERS] = {ISLENTA_SPAN0, ISLENTA_SPAN1, ISLENTA_SPAN2};
static const uint32_t error_registers[SLICERS] = {ISLENTA_ERR0, ISLENTA_ERR1, ISLENTA_ERR2};

struct plan {
    long polls;
    uint32_t poll_words;
    int during_state;         // -1: no write during the sequence
    uint32_t during_address;
    uint32_t during_value;
};

struct run {
    uint32_t status;
    long polls;
    int during_written;
    int during_refused;
    int during_flagged;       // STATUS.refused just after the write
    uint32_t locks_around[2];
};

struct trained {
    uint32_t codes[SLICERS];
    uint32_t trims[SLICERS];
    uint32_t spans[SLICERS];
    uint32_t errors[SLICERS];
};

static void usage(void)
{
    fprintf(stderr, "usage: train [--ctle N] [--to-trim N] [--to-align N] [--to-wait N]"
                    " [--to-search N] [--to-check N] [--search-wait N] [--dwell N]"
                    " [--min-span N] [--polls N] [--poll-words N]"
                    " [--during STATE,REGISTER,VALUE]\n");
    exit(EXIT_USAGE);
}

static uint32_t number(const char *text, uint32_t largest)
{
    char *end;
    unsigned long value = strtoul(text, &end, 0);

    if (*text == '\0' || *end != '\0' || text[0] == '-' || value > largest)
        fatal(EXIT_USAGE, "'%s' is not a number from 0 to %lu", text, (unsigned long)largest);
    return (uint32_t)value;
}

static void parse_during(char *text, struct plan *plan)
{
    char *state = strtok(text, ",");
    char *name = strtok(NULL, ",");
    char *value = strtok(NULL, ",");

    if (state == NULL || name == NULL || value == NULL || strtok(NULL, ",") != NULL)
        usage();
    plan->during_state = (int)number(state, 15);
    plan->during_value = number(value, 0xffffffff);
    for (size_t k = 0; k < WRITABLE; k++) {
        if (strcmp(name, writable[k].name) == 0) {
            plan->during_address = writable[k].address;
            return;
        }
    }
    fatal(EXIT_USAGE, "no writable register '%s'", name);
}

static void parse(int argc, char **argv, struct plan *plan)
{
    *plan = (struct plan){.polls = 2000, .poll_words = 64, .during_state = -1};

    for (int k = 1; k < argc; k += 2) {
        if (k + 1 >= argc)
            usage();
        const char *option = argv[k];
        char *value = argv[k + 1];
        int known = 0;

        for (size_t s = 0; s < SETTINGS; s++) {
            if (strcmp(option, settings[s].option) == 0) {
                settings[s].given = 1;
                settings[s].value = number(value, settings[s].mask);
                known = 1;
            }
        }
        if (known)
            continue;
        if (strcmp(option, "--polls") == 0)
            plan->polls = number(value, 100000000);
        else if (strcmp(option, "--poll-words") == 0)
            plan->poll_words = number(value, 1000000);
        else if (strcmp(option, "--during") == 0)
            parse_during(value, plan);
        else
            usage();
    }
    if (plan->polls == 0 || plan->poll_words == 0)
        fatal(EXIT_USAGE, "polls and poll words must be positive");
}

static uint32_t read_register(uint32_t address)
{
    uint32_t data;

    if (bus_read(address, &data) != BUS_OK)
        fatal(EXIT_DEVICE, "read of register 0x%02x refused", (unsigned)address);
    return data;
}

static void read_trained(struct trained *result)
{
    for (int s = 0; s < SLICERS; s++) {
        result->codes[s] = read_register(dac_registers[s]);
        result->trims[s] = read_register(trim_registers[s]);
        result->spans[s] = read_register(span_registers[s]);
        result->errors[s] = read_register(error_registers[s]);
    }
}

// Writing each trained code back while idle exercises the write path as firmware uses it
// after a warm reset, so a refused write counts as a read-back error.
static long read_back(const struct trained *first, int write_codes)
{
    struct trained second;
    long errors = 0;

    if (write_codes)
        for (int s = 0; s < SLICERS; s++)
            if (bus_write(dac_registers[s], first->codes[s]) != BUS_OK)
                errors++;

    read_trained(&second);
    for (int s = 0; s < SLICERS; s++) {
        errors += second.codes[s] != first->codes[s];
        errors += second.trims[s] != first->trims[s];
        errors += second.spans[s] != first->spans[s];
        errors += second.errors[s] != first->errors[s];
    }
    return errors;
}

static long centre_errors(const struct trained *result)
{
    long errors = 0;

    for (int s = 0; s < SLICERS; s++) {
        uint32_t low = result->spans[s] & 0xff;
        uint32_t high = (result->spans[s] >> 8) & 0xff;
        errors += result->codes[s] != (low + high) / 2;
    }
    return errors;
}

static void write_register(uint32_t address, uint32_t value, const char *name)
{
    if (bus_write(address, value) != BUS_OK)
        fatal(EXIT_DEVICE, "write of %s refused", name);
}

// One start (the whole sequence or the search alone) polled to done or fail. The write
// during the sequence is made once, in the first run that reaches its state.
static void sequence(const struct plan *plan, struct run *run, uint32_t start)
{
    if (bus_write(ISLENTA_CTRL, start) != BUS_OK)
        fatal(EXIT_DEVICE, "start refused");

    run->status = 0;
    run->polls = 0;
    while (run->polls < plan->polls &&
           !(run->status & (ISLENTA_STATUS_DONE_MASK | ISLENTA_STATUS_FAIL_MASK))) {
        bus_idle(plan->poll_words);
        run->status = read_register(ISLENTA_STATUS);
        run->polls++;

        int state = (int)((run->status & ISLENTA_STATUS_STATE_MASK) >> ISLENTA_STATUS_STATE_SHIFT);
        if (!run->during_written && state == plan->during_state) {
            run->locks_around[0] = read_register(ISLENTA_LOCKS);
            run->during_refused = bus_write(plan->during_address, plan->during_value) != BUS_OK;
            run->during_written = 1;
            run->during_flagged = (read_register(ISLENTA_STATUS) & ISLENTA_STATUS_REFUSED_MASK) != 0;

            // A lock trial takes a few words, so LOCKS is read again after a pause.
            bus_idle(DURING_PAUSE_WORDS);
            run->locks_around[1] = read_register(ISLENTA_LOCKS);
        }
    }
}

// True when a run ended in done, or failed in the search or the final check, which leave
// the trim and the lock for the next code.
static int searched(uint32_t status)
{
    if (status & ISLENTA_STATUS_DONE_MASK)
        return 1;
    if (!(status & ISLENTA_STATUS_FAIL_MASK))
        return 0;
    uint32_t cause = read_register(ISLENTA_CAUSE);
    uint32_t state = (cause & ISLENTA_CAUSE_STATE_MASK) >> ISLENTA_CAUSE_STATE_SHIFT;
    return state == ISLENTA_STATE_SEARCH || state == ISLENTA_STATE_CHECK;
}

// The code of least boost whose score is within SPAN_RESOLUTION of the highest, among the
// codes whose search passed, or among all codes searched where none passed; -1 where none
// was searched.
static int chosen_code(const long spans[CODES], const int passed[CODES])
{
    int any_passed = 0;
    for (int code = 0; code < CODES; code++)
        any_passed |= passed[code];

    long highest = -1;
    for (int code = 0; code < CODES; code++)
        if ((passed[code] || !any_passed) && spans[code] > highest)
            highest = spans[code];
    if (highest < 0)
        return -1;
    for (int code = 0; code < CODES; code++)
        if ((passed[code] || !any_passed) && spans[code] >= 0 && spans[code] + SPAN_RESOLUTION >= highest)
            return code;
    return -1;
}

// The narrowest error-free span of a run in codes. A run that failed on a narrow span
// scores that span, which is the narrowest because the spans before it passed, and any
// other failure scores 0.
static long smallest_span(uint32_t status)
{
    long smallest = 256;

    if (!(status & ISLENTA_STATUS_DONE_MASK)) {
        uint32_t cause = read_register(ISLENTA_CAUSE);
        if ((cause & ISLENTA_CAUSE_CAUSE_MASK) >> ISLENTA_CAUSE_CAUSE_SHIFT != ISLENTA_CAUSE_NARROW_SPAN)
            return 0;
        uint32_t slicer = (cause & ISLENTA_CAUSE_SLICER_MASK) >> ISLENTA_CAUSE_SLICER_SHIFT;
        uint32_t span = read_register(span_registers[slicer]);
        return (long)((span >> 8) & 0xff) - (long)(span & 0xff) + 1;
    }
    for (int s = 0; s < SLICERS; s++) {
        uint32_t span = read_register(span_registers[s]);
        long width = (long)((span >> 8) & 0xff) - (long)(span & 0xff) + 1;
        if (width < smallest)
            smallest = width;
    }
    return smallest;
}

int main(int argc, char **argv)
{
    struct plan plan;
    struct trained result;
    char name[32];

    parse(argc, argv, &plan);
    const struct setting *ctle_setting = &settings[0];

    // DEVICE AND SETTINGS
    uint32_t id = read_register(ISLENTA_ID);
    if (id != ISLENTA_ID_RESET)
        fatal(EXIT_DEVICE, "ID reads 0x%08x, not 0x%08x", (unsigned)id, (unsigned)ISLENTA_ID_RESET);
    if (read_register(ISLENTA_STATUS) & ISLENTA_STATUS_BUSY_MASK)
        fatal(EXIT_DEVICE, "the sequence is already running");

    for (size_t s = 0; s < SETTINGS; s++) {
        if (!settings[s].given)
            continue;
        if (bus_write(settings[s].address, settings[s].value) != BUS_OK)
            fatal(EXIT_DEVICE, "write of %s refused", settings[s].option + 2);
        uint32_t back = read_register(settings[s].address) & settings[s].mask;
        if (back != settings[s].value)
            fatal(EXIT_DEVICE, "%s reads back 0x%x, not 0x%x", settings[s].option + 2,
                  (unsigned)back, (unsigned)settings[s].value);
    }
    uint32_t locks_before = read_register(ISLENTA_LOCKS);

    // SEQUENCE
    struct run run = {0};
    long spans[CODES] = {-1, -1, -1, -1};
    int passed_codes[CODES] = {0, 0, 0, 0};
    int starts = 0;

    if (ctle_setting->given) {
        sequence(&plan, &run, ISLENTA_CTRL_START_MASK);
        starts = 1;
    } else {
        // one trim, alignment and wait, then a search alone at every other code
        for (int k = 0; k < CODES; k++) {
            write_register(ISLENTA_CTLE, sweep_order[k], "ctle");
            sequence(&plan, &run, k == 0 ? ISLENTA_CTRL_START_MASK : ISLENTA_CTRL_SEARCH_MASK);
            starts++;
            if (!searched(run.status))
                break;
            spans[sweep_order[k]] = smallest_span(run.status);
            passed_codes[sweep_order[k]] = (run.status & ISLENTA_STATUS_DONE_MASK) != 0;
        }
        int best = chosen_code(spans, passed_codes);

        // the last code searched needs no second search
        if (searched(run.status) && (uint32_t)best != sweep_order[starts - 1]) {
            write_register(ISLENTA_CTLE, (uint32_t)best, "ctle");
            sequence(&plan, &run, ISLENTA_CTRL_SEARCH_MASK);
            starts++;
        }
    }
    uint32_t status = run.status;
    int passed = (status & ISLENTA_STATUS_DONE_MASK) != 0;
    int finished = (status & (ISLENTA_STATUS_DONE_MASK | ISLENTA_STATUS_FAIL_MASK)) != 0;
    uint32_t cause = read_register(ISLENTA_CAUSE);
    uint32_t trial = read_register(ISLENTA_TRIAL);

    // RESULTS
    read_trained(&result);
    uint32_t locks_after = read_register(ISLENTA_LOCKS);
    status = read_register(ISLENTA_STATUS);
    long readback_errors = read_back(&result, passed);

    report("passed", passed);
    report("finished", finished);
    report("polls", run.polls);
    report("starts", starts);
    report("ctle_code", (long)(read_register(ISLENTA_CTLE) & ISLENTA_CTLE_CODE_MASK));
    for (int code = 0; code < CODES; code++) {
        snprintf(name, sizeof name, "smallest_span_code%d", code);
        report(name, spans[code]);
    }
    report("state", (long)((status & ISLENTA_STATUS_STATE_MASK) >> ISLENTA_STATUS_STATE_SHIFT));
    report("shift", (long)((status & ISLENTA_STATUS_SHIFT_MASK) >> ISLENTA_STATUS_SHIFT_SHIFT));
    report("locked", (status & ISLENTA_STATUS_LOCKED_MASK) != 0);
    report("refused", (status & ISLENTA_STATUS_REFUSED_MASK) != 0);
    report("cause", (long)((cause & ISLENTA_CAUSE_CAUSE_MASK) >> ISLENTA_CAUSE_CAUSE_SHIFT));
    report("cause_state", (long)((cause & ISLENTA_CAUSE_STATE_MASK) >> ISLENTA_CAUSE_STATE_SHIFT));
    report("cause_slicer", (long)((cause & ISLENTA_CAUSE_SLICER_MASK) >> ISLENTA_CAUSE_SLICER_SHIFT));
    report("trial_errors", (long)((trial & ISLENTA_TRIAL_ERRORS_MASK) >> ISLENTA_TRIAL_ERRORS_SHIFT));
    report("trial_ones", (long)((trial & ISLENTA_TRIAL_ONES_MASK) >> ISLENTA_TRIAL_ONES_SHIFT));
    report("trial_bubbles", (long)((trial & ISLENTA_TRIAL_BUBBLES_MASK) >> ISLENTA_TRIAL_BUBBLES_SHIFT));
    for (int s = 0; s < SLICERS; s++) {
        snprintf(name, sizeof name, "code%d", s);
        report(name, result.codes[s] & 0xff);
        snprintf(name, sizeof name, "trim%d", s);
        report(name, result.trims[s] & 0xff);
        snprintf(name, sizeof name, "span_low%d", s);
        report(name, result.spans[s] & 0xff);
        snprintf(name, sizeof name, "span_high%d", s);
        report(name, (result.spans[s] >> 8) & 0xff);
        snprintf(name, sizeof name, "errors%d", s);
        report(name, result.errors[s]);
    }
    report("locks_before", locks_before);
    report("locks_after", locks_after);
    report("during_written", run.during_written);
    report("during_refused", run.during_refused);
    report("during_flagged", run.during_flagged);
    report("during_locks_change", (long)run.locks_around[1] - (long)run.locks_around[0]);
    report("readback_errors", readback_errors);
    report("centre_errors", passed ? centre_errors(&result) : 0);
    return 0;
}
