/* ----------------------------------------------------------------------
 * fake_logic.h  register model of the ilcm logic for host tests
 * ---------------------------------------------------------------------- */

#ifndef FAKE_LOGIC_H
#define FAKE_LOGIC_H

#include <stdint.h>

#include "ilcm_bringup.h"

#define FAKE_OPERATIONS 1024
#define FAKE_NEVER      0u

/* One bus operation, stamped with the cycle at which it was issued */
struct fake_operation {
    uint32_t cycle;
    char     kind;      /* R read, W write, M read with no data */
    uint8_t  address;
    uint8_t  data;
};

/* Times are reference cycles after the start write, FAKE_NEVER for never */
struct fake_logic {
    uint8_t  ident;
    uint8_t  band;
    uint32_t lock_after;
    uint32_t fail_after;
    uint32_t timeout_after;
    uint32_t loss_after;
    uint32_t drop_after;
    int      refuse_n;
    uint8_t  stale_status;
    uint8_t  stale_error;
    int      missing_read;
    int      garbled_read;
    uint8_t  garble;

    uint32_t cycle;
    int      started;
    uint32_t start_cycle;
    uint8_t  control;
    uint8_t  sticky;
    uint8_t  error;
    int      reads;

    struct fake_operation operations[FAKE_OPERATIONS];
    int      count;
    int      writes;
};

void            fake_init(struct fake_logic *logic);
struct ilcm_bus fake_bus(struct fake_logic *logic);
uint8_t         fake_status(const struct fake_logic *logic);

#endif
