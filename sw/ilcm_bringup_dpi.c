/* ----------------------------------------------------------------------
 * ilcm_bringup_dpi.c  bring-up code behind the bench bus master
 * ---------------------------------------------------------------------- */

#define _XOPEN_SOURCE 700

#include <stdio.h>
#include <ucontext.h>

#include "ilcm_bringup.h"

#define ARGUMENTS  "bringup.txt"
#define STACK_SIZE (64 * 1024)

int ilcm_bringup_tick(int rdata, int *address, int *wdata, int *write, int *read);

/* ------------------------------------------------------------------------
 * Coroutine
 * ------------------------------------------------------------------------ */

/* The sequence runs on its own stack and hands control back to the
 * simulation at every reference edge, so the blocking code needs no thread. */
static ucontext_t simulation, sequence;
static char       stack[STACK_SIZE];

static struct {
    int address, wdata, write, read;
} drive;

static int      started, finished;
static int      rdata_now;
static uint32_t cycle;

static void next_edge(void)
{
    swapcontext(&sequence, &simulation);
}

static void idle(void)
{
    drive.write = 0;
    drive.read  = 0;
}

/* ------------------------------------------------------------------------
 * Bus, two edges a read or write as in the scripted host
 * ------------------------------------------------------------------------ */

static int bus_read(void *context, uint8_t address, uint8_t *data)
{
    (void)context;
    drive.address = address;
    drive.read    = 1;
    next_edge();
    idle();
    next_edge();
    *data = (uint8_t)rdata_now;
    return 0;
}

static void bus_write(void *context, uint8_t address, uint8_t data)
{
    (void)context;
    drive.address = address;
    drive.wdata   = data;
    drive.write   = 1;
    next_edge();
    idle();
    next_edge();
}

static void bus_wait(void *context, uint32_t cycles)
{
    (void)context;
    idle();
    while (cycles-- > 0)
        next_edge();
}

static uint32_t bus_cycles(void *context)
{
    (void)context;
    return cycle;
}

/* ------------------------------------------------------------------------
 * Sequence: arguments, bring-up, result on the log
 * ------------------------------------------------------------------------ */

static void run_sequence(void)
{
    const struct ilcm_bus bus = { NULL, bus_read, bus_write, bus_wait, bus_cycles };
    struct ilcm_report report;
    unsigned n, timeout;
    char extra;
    FILE *file;
    int result, fields;

    file = fopen(ARGUMENTS, "r");
    if (file == NULL) {
        printf("bringup: cannot open %s\n", ARGUMENTS);
        fflush(stdout);
        finished = 1;
        return;
    }
    fields = fscanf(file, " n = %u timeout = %u %c", &n, &timeout, &extra);
    fclose(file);
    if (fields != 2) {
        printf("bringup: %s must hold exactly \"n = N\" and \"timeout = CYCLES\"\n", ARGUMENTS);
        fflush(stdout);
        finished = 1;
        return;
    }

    printf("bringup_n = %u\n", n);
    printf("bringup_timeout = %u\n", timeout);
    fflush(stdout);

    result = ilcm_bringup(&bus, n, timeout, &report);

    printf("bringup_result = %d (%s)\n", result, ilcm_result_name(result));
    printf("bringup_status = %u\n", report.status);
    printf("bringup_band = %u\n", report.band);
    printf("bringup_start_cycle = %u\n", (unsigned)report.start_cycle);
    printf("bringup_lock_cycle = %u\n", (unsigned)report.lock_cycle);
    printf("bringup_end_cycle = %u\n", (unsigned)report.end_cycle);
    fflush(stdout);
    finished = 1;
}

/* ------------------------------------------------------------------------
 * DPI entry, once a rising reference edge
 * ------------------------------------------------------------------------ */

int ilcm_bringup_tick(int rdata, int *address, int *wdata, int *write, int *read)
{
    if (!started) {
        getcontext(&sequence);
        sequence.uc_stack.ss_sp   = stack;
        sequence.uc_stack.ss_size = sizeof stack;
        sequence.uc_link          = &simulation;
        makecontext(&sequence, run_sequence, 0);
        started = 1;
    }

    if (!finished) {
        rdata_now = rdata;
        swapcontext(&simulation, &sequence);
        cycle++;
    }
    if (finished)
        idle();

    *address = drive.address;
    *wdata   = drive.wdata;
    *write   = drive.write;
    *read    = drive.read;
    return finished;
}
