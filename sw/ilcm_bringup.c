/* ----------------------------------------------------------------------
 * ilcm_bringup.c  bring-up sequence of the ilcm logic
 * ---------------------------------------------------------------------- */

#include <string.h>

#include "ilcm_bringup.h"

static const char *const result_names[ILCM_RESULT_COUNT] = {
    [ILCM_OK]            = "ok",
    [ILCM_UNSUPPORTED_N] = "unsupported_n",
    [ILCM_BUS_ERROR]     = "bus_error",
    [ILCM_N_REFUSED]     = "n_refused",
    [ILCM_SEARCH_FAILED] = "search_failed",
    [ILCM_TIMEOUT]       = "timeout",
    [ILCM_LOGIC_TIMEOUT] = "logic_timeout",
    [ILCM_LOSS_OF_LOCK]  = "loss_of_lock",
};

const char *ilcm_result_name(int result)
{
    if (result < 0 || result >= ILCM_RESULT_COUNT)
        return "unknown";
    return result_names[result];
}

static int nsel_of(unsigned n, uint8_t *nsel)
{
    switch (n) {
    case 12: *nsel = 0; return 1;
    case 14: *nsel = 1; return 1;
    case 16: *nsel = 2; return 1;
    default: return 0;
    }
}

/* A read with no data and a value with reserved bits set are both bus errors */
static int read_register(const struct ilcm_bus *bus, uint8_t address, uint8_t reserved,
                         uint8_t *data)
{
    if (bus->read(bus->context, address, data) != 0)
        return ILCM_BUS_ERROR;
    if (*data & reserved)
        return ILCM_BUS_ERROR;
    return ILCM_OK;
}

/* Every status byte is defined except state codes above the fail state */
static int read_status(const struct ilcm_bus *bus, struct ilcm_report *report)
{
    uint8_t status;

    if (bus->read(bus->context, ILCM_REG_STATUS, &status) != 0)
        return ILCM_BUS_ERROR;
    if ((status & ILCM_STATUS_STATE) > ILCM_STATE_LAST)
        return ILCM_BUS_ERROR;
    report->status = status;
    return ILCM_OK;
}

static int finish(const struct ilcm_bus *bus, struct ilcm_report *report, int result)
{
    report->end_cycle = bus->cycles(bus->context);
    return result;
}

int ilcm_bringup(const struct ilcm_bus *bus, unsigned n, uint32_t timeout_cycles,
                 struct ilcm_report *report)
{
    uint8_t nsel, value, control;
    int result;

    memset(report, 0, sizeof *report);

    /* N first, so an unsupported N never reaches the bus */
    if (!nsel_of(n, &nsel))
        return ILCM_UNSUPPORTED_N;

    /* Identification */
    if (read_register(bus, ILCM_REG_IDENT, 0x00, &value) != ILCM_OK || value != ILCM_IDENT)
        return finish(bus, report, ILCM_BUS_ERROR);

    /* Clear sticky flags of an earlier run */
    bus->write(bus->context, ILCM_REG_STATUS, ILCM_STATUS_LOSS | ILCM_STATUS_TIMED_OUT);
    bus->write(bus->context, ILCM_REG_ERROR, ILCM_ERROR_NSEL | ILCM_ERROR_ADDRESS);

    /* Enable and N, read back */
    control = (uint8_t)(ILCM_CONTROL_ENABLE | (nsel << ILCM_CONTROL_NSEL_SHIFT));
    bus->write(bus->context, ILCM_REG_CONTROL, control);

    if (read_register(bus, ILCM_REG_ERROR, ILCM_ERROR_RESERVED | ILCM_ERROR_ADDRESS, &value) != ILCM_OK)
        return finish(bus, report, ILCM_BUS_ERROR);
    if (value & ILCM_ERROR_NSEL)
        return finish(bus, report, ILCM_N_REFUSED);

    if (read_register(bus, ILCM_REG_CONTROL, ILCM_CONTROL_RESERVED, &value) != ILCM_OK ||
        value != control)
        return finish(bus, report, ILCM_BUS_ERROR);

    /* Start: bias, preset, band search, tracking, injection, lock */
    bus->write(bus->context, ILCM_REG_CONTROL, (uint8_t)(control | ILCM_CONTROL_START));
    report->start_cycle = bus->cycles(bus->context);

    /* Wait for lock */
    for (;;) {
        if ((result = read_status(bus, report)) != ILCM_OK)
            return finish(bus, report, result);

        if (report->status & ILCM_STATUS_SEARCH_FAIL) {
            if (read_register(bus, ILCM_REG_BAND, ILCM_BAND_RESERVED, &report->band) != ILCM_OK)
                return finish(bus, report, ILCM_BUS_ERROR);
            return finish(bus, report, ILCM_SEARCH_FAILED);
        }
        if (report->status & ILCM_STATUS_LOSS)
            return finish(bus, report, ILCM_LOSS_OF_LOCK);
        if (report->status & ILCM_STATUS_TIMED_OUT)
            return finish(bus, report, ILCM_LOGIC_TIMEOUT);
        if (report->status & ILCM_STATUS_LOCK)
            break;

        if (bus->cycles(bus->context) - report->start_cycle >= timeout_cycles)
            return finish(bus, report, ILCM_TIMEOUT);
        bus->wait(bus->context, ILCM_POLL_GAP);
    }
    report->lock_cycle = bus->cycles(bus->context);

    /* Hold: lock must stay up with no loss of lock */
    while (bus->cycles(bus->context) - report->lock_cycle < ILCM_HOLD_CYCLES) {
        bus->wait(bus->context, ILCM_POLL_GAP);
        if ((result = read_status(bus, report)) != ILCM_OK)
            return finish(bus, report, result);
        if ((report->status & ILCM_STATUS_LOSS) || !(report->status & ILCM_STATUS_LOCK))
            return finish(bus, report, ILCM_LOSS_OF_LOCK);
    }

    if (read_register(bus, ILCM_REG_BAND, ILCM_BAND_RESERVED, &report->band) != ILCM_OK)
        return finish(bus, report, ILCM_BUS_ERROR);
    return finish(bus, report, ILCM_OK);
}
