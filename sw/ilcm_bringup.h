/* ----------------------------------------------------------------------
 * ilcm_bringup.h  bring-up sequence of the ilcm logic
 * ---------------------------------------------------------------------- */

#ifndef ILCM_BRINGUP_H
#define ILCM_BRINGUP_H

#include <stdint.h>

/* Registers */
#define ILCM_REG_IDENT    0x00u
#define ILCM_REG_CONTROL  0x01u
#define ILCM_REG_STATUS   0x02u
#define ILCM_REG_BAND     0x03u
#define ILCM_REG_ERROR    0x0Au

#define ILCM_IDENT        0x1Cu

/* Control fields */
#define ILCM_CONTROL_ENABLE      0x01u
#define ILCM_CONTROL_START       0x02u
#define ILCM_CONTROL_NSEL_SHIFT  2
#define ILCM_CONTROL_RESERVED    0x82u

/* Status fields */
#define ILCM_STATUS_STATE        0x0Fu
#define ILCM_STATUS_LOCK         0x10u
#define ILCM_STATUS_LOSS         0x20u
#define ILCM_STATUS_SEARCH_FAIL  0x40u
#define ILCM_STATUS_TIMED_OUT    0x80u

/* Error fields */
#define ILCM_ERROR_NSEL          0x01u
#define ILCM_ERROR_ADDRESS       0x02u
#define ILCM_ERROR_RESERVED      0xFCu

#define ILCM_BAND_RESERVED       0xE0u

/* States of the status register */
#define ILCM_STATE_LOCKED        6u
#define ILCM_STATE_FAIL          8u
#define ILCM_STATE_LAST          8u

/* Timing, reference cycles */
#define ILCM_POLL_GAP            8u
#define ILCM_HOLD_CYCLES         64u

/* ------------------------------------------------------------------------
 * Result codes
 * ------------------------------------------------------------------------ */

enum ilcm_result {
    ILCM_OK             = 0,
    ILCM_UNSUPPORTED_N  = 1,
    ILCM_BUS_ERROR      = 2,
    ILCM_N_REFUSED      = 3,
    ILCM_SEARCH_FAILED  = 4,
    ILCM_TIMEOUT        = 5,
    ILCM_LOGIC_TIMEOUT  = 6,
    ILCM_LOSS_OF_LOCK   = 7
};

#define ILCM_RESULT_COUNT 8

/* ------------------------------------------------------------------------
 * Bus
 * ------------------------------------------------------------------------ */

/* read returns 0 with the data, or nonzero when the bus gave no data */
struct ilcm_bus {
    void     *context;
    int      (*read)(void *context, uint8_t address, uint8_t *data);
    void     (*write)(void *context, uint8_t address, uint8_t data);
    void     (*wait)(void *context, uint32_t cycles);
    uint32_t (*cycles)(void *context);
};

struct ilcm_report {
    uint8_t  status;
    uint8_t  band;
    uint32_t start_cycle;
    uint32_t lock_cycle;
    uint32_t end_cycle;
};

int         ilcm_bringup(const struct ilcm_bus *bus, unsigned n, uint32_t timeout_cycles,
                         struct ilcm_report *report);
const char *ilcm_result_name(int result);

#endif
