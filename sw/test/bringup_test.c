/* ----------------------------------------------------------------------
 * bringup_test.c  host tests of the bring-up code on the fake logic
 * ---------------------------------------------------------------------- */

#include <stdarg.h>
#include <stdio.h>
#include <string.h>

#include "fake_logic.h"
#include "ilcm_bringup.h"

#define GOOD_N       16u
#define GOOD_TIMEOUT 2000u
#define GOOD_LOCK    400u
#define GOOD_BAND    20u

/* One poll of the status register: the read and the gap after it */
#define POLL_PERIOD  (2u + ILCM_POLL_GAP)

static int checks, failures;

static void verdict(const char *name, int ok, const char *format, ...)
{
    checks++;
    if (ok) {
        printf("ok %s\n", name);
        return;
    }
    failures++;
    printf("FAIL %s: ", name);
    va_list arguments;
    va_start(arguments, format);
    vprintf(format, arguments);
    va_end(arguments);
    printf("\n");
}

/* ------------------------------------------------------------------------
 * Runs on the fake logic
 * ------------------------------------------------------------------------ */

struct run {
    struct fake_logic  logic;
    struct ilcm_report report;
    int                result;
};

/* A lockable logic that reports stale flags of an earlier run */
static void good_logic(struct fake_logic *logic)
{
    fake_init(logic);
    logic->lock_after   = GOOD_LOCK;
    logic->band         = GOOD_BAND;
    logic->stale_status = ILCM_STATUS_LOSS | ILCM_STATUS_TIMED_OUT;
    logic->stale_error  = ILCM_ERROR_NSEL | ILCM_ERROR_ADDRESS;
}

static void run(struct run *run, unsigned n, uint32_t timeout)
{
    struct ilcm_bus bus = fake_bus(&run->logic);
    run->result = ilcm_bringup(&bus, n, timeout, &run->report);
}

static int expect(const char *name, const struct run *run, int result)
{
    int ok = run->result == result;
    verdict(name, ok, "returned %d (%s), expected %d (%s)", run->result,
            ilcm_result_name(run->result), result, ilcm_result_name(result));
    return ok;
}

static uint32_t elapsed(const struct run *run)
{
    return run->report.end_cycle - run->report.start_cycle;
}

static void expect_elapsed(const char *name, const struct run *run, uint32_t from)
{
    uint32_t cycles = elapsed(run);
    verdict(name, cycles >= from && cycles < from + POLL_PERIOD,
            "returned %u cycles after start, expected %u to %u", (unsigned)cycles,
            (unsigned)from, (unsigned)(from + POLL_PERIOD - 1));
}

static int start_writes(const struct fake_logic *logic)
{
    int count = 0;
    for (int i = 0; i < logic->count; i++) {
        const struct fake_operation *operation = &logic->operations[i];
        if (operation->kind == 'W' && operation->address == ILCM_REG_CONTROL &&
            (operation->data & ILCM_CONTROL_START))
            count++;
    }
    return count;
}

static int reads_of(const struct fake_logic *logic)
{
    int count = 0;
    for (int i = 0; i < logic->count; i++)
        if (logic->operations[i].kind != 'W')
            count++;
    return count;
}

static void format_operation(char *line, size_t size, const struct fake_operation *operation)
{
    snprintf(line, size, "%u %c %02X %02X", (unsigned)operation->cycle, operation->kind,
             operation->address, operation->data);
}

/* ------------------------------------------------------------------------
 * Good bring-up
 * ------------------------------------------------------------------------ */

static void record_good(void)
{
    struct run good;
    char line[64];

    good_logic(&good.logic);
    run(&good, GOOD_N, GOOD_TIMEOUT);
    printf("# Good bring-up at N = %u on the fake register model, lock %u cycles after start\n",
           GOOD_N, GOOD_LOCK);
    printf("# Written by build/sw/bringup_test --record (sw/test/bringup_test.c)\n");
    printf("# cycle, R read or W write, address, data (hex)\n");
    for (int i = 0; i < good.logic.count; i++) {
        format_operation(line, sizeof line, &good.logic.operations[i]);
        printf("%s\n", line);
    }
}

static void test_good_sequence(const char *path)
{
    struct run good;
    char expected[128], actual[64];
    int index = 0, mismatch = -1, lines = 0;
    FILE *file;

    good_logic(&good.logic);
    run(&good, GOOD_N, GOOD_TIMEOUT);
    expect("good_result", &good, ILCM_OK);

    file = fopen(path, "r");
    if (file == NULL) {
        verdict("good_sequence", 0, "cannot open %s", path);
        return;
    }
    while (fgets(expected, sizeof expected, file) != NULL) {
        expected[strcspn(expected, "\r\n")] = '\0';
        if (expected[0] == '#' || expected[0] == '\0')
            continue;
        lines++;
        if (mismatch < 0) {
            if (index >= good.logic.count)
                mismatch = index;
            else {
                format_operation(actual, sizeof actual, &good.logic.operations[index]);
                if (strcmp(actual, expected) != 0)
                    mismatch = index;
            }
        }
        index++;
    }
    fclose(file);
    if (mismatch < 0 && index != good.logic.count)
        mismatch = index;

    if (mismatch >= 0 && mismatch < good.logic.count)
        format_operation(actual, sizeof actual, &good.logic.operations[mismatch]);
    else
        snprintf(actual, sizeof actual, "nothing");
    verdict("good_sequence", lines > 0 && mismatch < 0,
            "%d recorded operations against %d run, first difference at operation %d (run: %s)",
            lines, good.logic.count, mismatch, actual);

    verdict("good_band", good.report.band == GOOD_BAND, "band %u, expected %u",
            good.report.band, GOOD_BAND);
    verdict("good_status", good.report.status == (ILCM_STATUS_LOCK | ILCM_STATE_LOCKED),
            "last status 0x%02X, expected 0x%02X", good.report.status,
            ILCM_STATUS_LOCK | ILCM_STATE_LOCKED);

    uint32_t to_lock = good.report.lock_cycle - good.report.start_cycle;
    verdict("good_lock_seen", to_lock >= GOOD_LOCK && to_lock < GOOD_LOCK + POLL_PERIOD,
            "lock seen %u cycles after start, expected %u to %u", (unsigned)to_lock,
            GOOD_LOCK, GOOD_LOCK + POLL_PERIOD - 1);

    uint32_t hold = good.report.end_cycle - good.report.lock_cycle;
    verdict("good_hold", hold >= ILCM_HOLD_CYCLES && hold < ILCM_HOLD_CYCLES + POLL_PERIOD + 2u,
            "returned %u cycles after lock, expected %u to %u", (unsigned)hold,
            ILCM_HOLD_CYCLES, ILCM_HOLD_CYCLES + POLL_PERIOD + 1u);
}

/* Every supported N writes its own select code, with and without start */
static void test_good_n(void)
{
    static const unsigned ns[]    = { 12, 14, 16 };
    static const uint8_t  nsels[] = { 0, 1, 2 };

    for (int i = 0; i < 3; i++) {
        struct run good;
        char name[32];
        uint8_t control = (uint8_t)(ILCM_CONTROL_ENABLE | (nsels[i] << ILCM_CONTROL_NSEL_SHIFT));
        uint8_t written[2] = { 0, 0 };
        int count = 0;

        good_logic(&good.logic);
        run(&good, ns[i], GOOD_TIMEOUT);
        for (int k = 0; k < good.logic.count; k++) {
            const struct fake_operation *operation = &good.logic.operations[k];
            if (operation->kind == 'W' && operation->address == ILCM_REG_CONTROL && count < 2)
                written[count++] = operation->data;
        }
        snprintf(name, sizeof name, "good_n%u", ns[i]);
        verdict(name, good.result == ILCM_OK && count == 2 && written[0] == control &&
                      written[1] == (control | ILCM_CONTROL_START),
                "returned %s, control writes 0x%02X 0x%02X, expected 0x%02X 0x%02X",
                ilcm_result_name(good.result), written[0], written[1], control,
                control | ILCM_CONTROL_START);
    }
}

/* ------------------------------------------------------------------------
 * Error paths
 * ------------------------------------------------------------------------ */

static void test_unsupported_n(void)
{
    static const unsigned ns[] = { 0, 1, 11, 13, 15, 17, 24, 4294967295u };
    int bad = 0, operations = 0;

    for (size_t i = 0; i < sizeof ns / sizeof ns[0]; i++) {
        struct run refused;
        good_logic(&refused.logic);
        run(&refused, ns[i], GOOD_TIMEOUT);
        if (refused.result != ILCM_UNSUPPORTED_N)
            bad++;
        operations += refused.logic.count;
    }
    verdict("unsupported_n", bad == 0, "%d of 8 unsupported N not refused", bad);
    verdict("unsupported_n_no_bus", operations == 0, "%d bus operations", operations);
}

static void test_search_failed(void)
{
    struct run failed;
    const struct fake_operation *last;

    good_logic(&failed.logic);
    failed.logic.lock_after = FAKE_NEVER;
    failed.logic.fail_after = 900;
    failed.logic.band       = 31;
    run(&failed, GOOD_N, GOOD_TIMEOUT);

    expect("search_failed", &failed, ILCM_SEARCH_FAILED);
    expect_elapsed("search_failed_time", &failed, 900);
    last = &failed.logic.operations[failed.logic.count - 1];
    verdict("search_failed_band", failed.report.band == 31 && last->kind == 'R' &&
                                  last->address == ILCM_REG_BAND,
            "band %u, last operation %c %02X", failed.report.band, last->kind, last->address);
}

static void test_timeouts(void)
{
    static const uint32_t limits[] = { 500, 1500 };

    for (int i = 0; i < 2; i++) {
        struct run late;
        char name[32];

        good_logic(&late.logic);
        late.logic.lock_after = FAKE_NEVER;
        run(&late, GOOD_N, limits[i]);
        snprintf(name, sizeof name, "timeout_%u", (unsigned)limits[i]);
        expect(name, &late, ILCM_TIMEOUT);
        snprintf(name, sizeof name, "timeout_%u_time", (unsigned)limits[i]);
        expect_elapsed(name, &late, limits[i]);
    }

    struct run logic_late;
    good_logic(&logic_late.logic);
    logic_late.logic.lock_after    = FAKE_NEVER;
    logic_late.logic.timeout_after = 300;
    run(&logic_late, GOOD_N, GOOD_TIMEOUT);
    expect("logic_timeout", &logic_late, ILCM_LOGIC_TIMEOUT);
    expect_elapsed("logic_timeout_time", &logic_late, 300);
}

static void test_loss_of_lock(void)
{
    struct run lost;

    good_logic(&lost.logic);
    lost.logic.lock_after = FAKE_NEVER;
    lost.logic.loss_after = 250;
    run(&lost, GOOD_N, GOOD_TIMEOUT);
    expect("loss_waiting", &lost, ILCM_LOSS_OF_LOCK);
    expect_elapsed("loss_waiting_time", &lost, 250);

    good_logic(&lost.logic);
    lost.logic.loss_after = GOOD_LOCK + 30;
    run(&lost, GOOD_N, GOOD_TIMEOUT);
    expect("loss_in_hold", &lost, ILCM_LOSS_OF_LOCK);
    expect_elapsed("loss_in_hold_time", &lost, GOOD_LOCK + 30);

    good_logic(&lost.logic);
    lost.logic.drop_after = GOOD_LOCK + 30;
    run(&lost, GOOD_N, GOOD_TIMEOUT);
    expect("lock_drop_in_hold", &lost, ILCM_LOSS_OF_LOCK);

    good_logic(&lost.logic);
    lost.logic.loss_after = GOOD_LOCK + 2 * ILCM_HOLD_CYCLES;
    run(&lost, GOOD_N, GOOD_TIMEOUT);
    expect("loss_after_hold", &lost, ILCM_OK);
}

static void test_n_refused(void)
{
    struct run refused;

    good_logic(&refused.logic);
    refused.logic.refuse_n = 1;
    run(&refused, GOOD_N, GOOD_TIMEOUT);
    expect("n_refused", &refused, ILCM_N_REFUSED);
    verdict("n_refused_no_start", start_writes(&refused.logic) == 0, "%d start writes",
            start_writes(&refused.logic));
}

/* ------------------------------------------------------------------------
 * Garbled and missing reads
 * ------------------------------------------------------------------------ */

struct garble_case {
    const char *name;
    int         read;
    uint8_t     garble;
};

static void test_garbled(void)
{
    /* Reads of the good run: 0 ident, 1 error, 2 control, 3 first status */
    static const struct garble_case cases[] = {
        { "garbled_ident",            0, 0x01 },
        { "garbled_error_reserved",   1, 0x04 },
        { "garbled_error_address",    1, 0x02 },
        { "garbled_control_reserved", 2, 0x80 },
        { "garbled_control_n",        2, 0x04 },
        { "garbled_control_enable",   2, 0x01 },
        { "garbled_status_state_9",   3, 0x08 },
        { "garbled_status_state_15",  3, 0x0E },
    };
    struct run garbled;

    for (size_t i = 0; i < sizeof cases / sizeof cases[0]; i++) {
        good_logic(&garbled.logic);
        garbled.logic.garbled_read = cases[i].read;
        garbled.logic.garble       = cases[i].garble;
        run(&garbled, GOOD_N, GOOD_TIMEOUT);
        expect(cases[i].name, &garbled, ILCM_BUS_ERROR);
    }

    good_logic(&garbled.logic);
    garbled.logic.ident = 0x1D;
    run(&garbled, GOOD_N, GOOD_TIMEOUT);
    expect("wrong_ident", &garbled, ILCM_BUS_ERROR);
    verdict("wrong_ident_no_write", garbled.logic.writes == 0, "%d writes", garbled.logic.writes);

    /* The band is the last read of a good run */
    good_logic(&garbled.logic);
    run(&garbled, GOOD_N, GOOD_TIMEOUT);
    int last = reads_of(&garbled.logic) - 1;
    good_logic(&garbled.logic);
    garbled.logic.garbled_read = last;
    garbled.logic.garble       = 0x20;
    run(&garbled, GOOD_N, GOOD_TIMEOUT);
    expect("garbled_band", &garbled, ILCM_BUS_ERROR);
}

/* Every read of a good run in turn returns no data */
static void test_missing_reads(void)
{
    struct run good, missing;
    int reads, bad = 0;

    good_logic(&good.logic);
    run(&good, GOOD_N, GOOD_TIMEOUT);
    reads = reads_of(&good.logic);

    for (int index = 0; index < reads; index++) {
        good_logic(&missing.logic);
        missing.logic.missing_read = index;
        run(&missing, GOOD_N, GOOD_TIMEOUT);
        if (missing.result != ILCM_BUS_ERROR)
            bad++;
    }
    verdict("missing_read", reads > 10 && bad == 0,
            "%d of %d missing reads not reported as bus errors", bad, reads);
}

/* ------------------------------------------------------------------------
 * Codes and names
 * ------------------------------------------------------------------------ */

static void test_codes(void)
{
    static const struct {
        int         code;
        int         number;
        const char *name;
    } table[] = {
        { ILCM_OK,            0, "ok"            },
        { ILCM_UNSUPPORTED_N, 1, "unsupported_n" },
        { ILCM_BUS_ERROR,     2, "bus_error"     },
        { ILCM_N_REFUSED,     3, "n_refused"     },
        { ILCM_SEARCH_FAILED, 4, "search_failed" },
        { ILCM_TIMEOUT,       5, "timeout"       },
        { ILCM_LOGIC_TIMEOUT, 6, "logic_timeout" },
        { ILCM_LOSS_OF_LOCK,  7, "loss_of_lock"  },
    };
    int bad = 0;

    for (int i = 0; i < ILCM_RESULT_COUNT; i++)
        if (table[i].code != table[i].number || strcmp(ilcm_result_name(table[i].code), table[i].name) != 0)
            bad++;
    verdict("result_codes", bad == 0, "%d codes differ from the documented table", bad);
    verdict("result_unknown", strcmp(ilcm_result_name(ILCM_RESULT_COUNT), "unknown") == 0 &&
                              strcmp(ilcm_result_name(-1), "unknown") == 0,
            "out-of-range codes named %s and %s", ilcm_result_name(ILCM_RESULT_COUNT),
            ilcm_result_name(-1));
}

int main(int argc, char **argv)
{
    if (argc == 2 && strcmp(argv[1], "--record") == 0) {
        record_good();
        return 0;
    }
    if (argc != 2) {
        fprintf(stderr, "usage: bringup_test RECORDED_SEQUENCE | --record\n");
        return 2;
    }

    test_good_sequence(argv[1]);
    test_good_n();
    test_unsupported_n();
    test_search_failed();
    test_timeouts();
    test_loss_of_lock();
    test_n_refused();
    test_garbled();
    test_missing_reads();
    test_codes();

    printf("checks = %d\n", checks);
    printf("failures = %d\n", failures);
    return failures > 0;
}
