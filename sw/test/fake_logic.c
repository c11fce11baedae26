/* ----------------------------------------------------------------------
 * fake_logic.c  register model of the ilcm logic for host tests
 * ---------------------------------------------------------------------- */

#include <string.h>

#include "fake_logic.h"

#define BIAS_CYCLES   100u
#define PRESET_CYCLES 5u

#define STATE_IDLE    0u
#define STATE_BIAS    1u
#define STATE_PRESET  2u
#define STATE_TRIAL   3u
#define STATE_TRACK   4u

/* Reads and writes take two cycles each, as on the bench bus master */
#define ACCESS_CYCLES 2u

void fake_init(struct fake_logic *logic)
{
    memset(logic, 0, sizeof *logic);
    logic->ident        = ILCM_IDENT;
    logic->band         = 16;
    logic->control      = 0x08;
    logic->missing_read = -1;
    logic->garbled_read = -1;
}

static int passed(const struct fake_logic *logic, uint32_t after)
{
    return logic->started && after != FAKE_NEVER && logic->cycle - logic->start_cycle >= after;
}

/* Status from the time line of events since the start write */
uint8_t fake_status(const struct fake_logic *logic)
{
    uint32_t elapsed = logic->cycle - logic->start_cycle;
    uint8_t status = logic->sticky;
    uint8_t state;

    if (!logic->started)
        state = STATE_IDLE;
    else if (passed(logic, logic->fail_after)) {
        state = ILCM_STATE_FAIL;
        status |= ILCM_STATUS_SEARCH_FAIL;
    } else if (passed(logic, logic->loss_after)) {
        state = STATE_TRACK;
        status |= ILCM_STATUS_LOSS;
    } else if (passed(logic, logic->drop_after))
        state = STATE_TRACK;
    else if (passed(logic, logic->lock_after)) {
        state = ILCM_STATE_LOCKED;
        status |= ILCM_STATUS_LOCK;
    } else if (elapsed < BIAS_CYCLES)
        state = STATE_BIAS;
    else if (elapsed < BIAS_CYCLES + PRESET_CYCLES)
        state = STATE_PRESET;
    else
        state = STATE_TRIAL;

    if (passed(logic, logic->timeout_after))
        status |= ILCM_STATUS_TIMED_OUT;
    return (uint8_t)(status | state);
}

static void record(struct fake_logic *logic, char kind, uint8_t address, uint8_t data)
{
    if (logic->count < FAKE_OPERATIONS) {
        struct fake_operation *operation = &logic->operations[logic->count];
        operation->cycle   = logic->cycle;
        operation->kind    = kind;
        operation->address = address;
        operation->data    = data;
    }
    logic->count++;
}

/* ------------------------------------------------------------------------
 * Bus
 * ------------------------------------------------------------------------ */

static int fake_read(void *context, uint8_t address, uint8_t *data)
{
    struct fake_logic *logic = context;
    int index = logic->reads++;
    uint8_t value;

    if (index == logic->missing_read) {
        record(logic, 'M', address, 0);
        logic->cycle += ACCESS_CYCLES;
        return 1;
    }

    switch (address) {
    case ILCM_REG_IDENT:   value = logic->ident; break;
    case ILCM_REG_CONTROL: value = logic->control & 0x7Du; break;
    case ILCM_REG_STATUS:  value = fake_status(logic); break;
    case ILCM_REG_BAND:    value = logic->band & 0x1Fu; break;
    case ILCM_REG_ERROR:   value = logic->error; break;
    default:
        value = 0;
        if (address > ILCM_REG_ERROR)
            logic->error |= ILCM_ERROR_ADDRESS;
        break;
    }
    if (index == logic->garbled_read)
        value ^= logic->garble;

    record(logic, 'R', address, value);
    logic->cycle += ACCESS_CYCLES;
    *data = value;
    return 0;
}

static void fake_write(void *context, uint8_t address, uint8_t data)
{
    struct fake_logic *logic = context;

    record(logic, 'W', address, data);
    logic->writes++;

    switch (address) {
    case ILCM_REG_CONTROL:
        if (((data >> ILCM_CONTROL_NSEL_SHIFT) & 3u) == 3u || logic->refuse_n) {
            logic->error |= ILCM_ERROR_NSEL;
            data = (uint8_t)((data & ~0x0Cu) | (logic->control & 0x0Cu));
        }
        logic->control = data;
        if ((data & ILCM_CONTROL_ENABLE) && (data & ILCM_CONTROL_START)) {
            logic->started     = 1;
            logic->start_cycle = logic->cycle + 1;
        }
        break;
    case ILCM_REG_STATUS:
        logic->sticky &= (uint8_t)~(data & (ILCM_STATUS_LOSS | ILCM_STATUS_TIMED_OUT));
        break;
    case ILCM_REG_ERROR:
        logic->error &= (uint8_t)~(data & (ILCM_ERROR_NSEL | ILCM_ERROR_ADDRESS));
        break;
    default:
        if (address > ILCM_REG_ERROR)
            logic->error |= ILCM_ERROR_ADDRESS;
        break;
    }
    logic->cycle += ACCESS_CYCLES;
}

static void fake_wait(void *context, uint32_t cycles)
{
    struct fake_logic *logic = context;
    logic->cycle += cycles;
}

static uint32_t fake_cycles(void *context)
{
    const struct fake_logic *logic = context;
    return logic->cycle;
}

struct ilcm_bus fake_bus(struct fake_logic *logic)
{
    struct ilcm_bus bus = { logic, fake_read, fake_write, fake_wait, fake_cycles };

    logic->sticky = logic->stale_status & (ILCM_STATUS_LOSS | ILCM_STATUS_TIMED_OUT);
    logic->error  = logic->stale_error;
    return bus;
}
