#ifndef KLARIT_HAL_H
#define KLARIT_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* BUS REQUESTS */
enum fw_op {
  FW_OP_NONE  = 0,
  FW_OP_READ  = 1,
  FW_OP_WRITE = 2,
  FW_OP_DONE  = 3
};

/* SCENARIOS */
enum fw_mode {
  FW_MODE_RUN     = 0,
  FW_MODE_HANDOFF = 1
};

/* TRAINING RESULTS */
enum train_error {
  TRAIN_OK          = 0,
  TRAIN_ERR_ID      = 1,  /* ID register does not read back */
  TRAIN_ERR_SETTLE  = 2,
  TRAIN_ERR_CAL     = 3,  /* calibration failed twice */
  TRAIN_ERR_ACQUIRE = 4,
  TRAIN_ERR_TRACK   = 5,  /* no lock after the gain change */
  TRAIN_ERR_STUCK   = 6,  /* sequencer reached no end state in time */
  TRAIN_ERR_COUNT   = 7,  /* PRBS counters do not advance */
  TRAIN_ERR_SCAN    = 8,  /* eye scan lost lock, sync or its code */
  TRAIN_ERR_RELOCK  = 9   /* lock lost during the count and not regained */
};

struct fw_config {
  int mode;
  uint32_t bits;  /* bits to compare in FW_MODE_RUN */
};

/* BENCH SIDE (DPI imports) */
void fw_start(int mode, int bits);
int fw_step(int read_data, int *address, int *write_data);

/* TRAINING SIDE */
uint32_t reg_read(uint32_t address);
void reg_write(uint32_t address, uint32_t value);
void wait_words(uint32_t words);
uint64_t fw_words(void);
void fw_log(const char *format, ...) __attribute__((format(printf, 1, 2)));
void fw_figure(const char *name, long long value);
void fw_figure_real(const char *name, double value);

/* Defined by the training code, run on its own stack by fw_step. */
int train_main(const struct fw_config *config);

#ifdef __cplusplus
}
#endif

#endif
