#include <stdint.h>
#include <stdlib.h>

#include "hal.h"
#include "regs.h"

/* SETTINGS */
#define WORD_NS              8u
#define POLL_WORDS           8u     /* one STATUS read every 8 words */
#define POLL_MARGIN_WORDS    512u
#define T_SETTLE_WORDS       2000u
#define T_CAL_WORDS          4000u
#define T_ACQ_WORDS          4000u

#define CAL_COUNT            32u
#define CAL_SETTLE           8u
#define CAL_COUNT_RETRY      128u   /* second attempt averages 4 times longer */
#define CAL_SETTLE_RETRY     16u

#define ACQUIRE_KP           192u   /* above the 157 that 300 ppm moves per word */
#define ACQUIRE_KI           4u

/* Lock over 128-word windows, as the register resets. At 500 uApp the offset loop is still slewing when
   lock is first seen on 64-word windows, and lock then dropped at -300 ppm. */
#define LOCK_THRESHOLD       32u
#define LOCK_LOG2_WINDOW     7u
#define MEAN_WAIT_WORDS      512u   /* MEAN is latched every 256 words, so one whole window follows lock */
#define RELOCK_WINDOWS       16u

#define SYNC_LIMIT_WORDS     256u
#define COUNT_POLL_WORDS     1024u
#define HANDOFF_WORDS        2048u

static const char *const sampler_names[4] = {"d0", "d1", "e0", "e1"};

/* Tracking gains by the integrator's mean, which is the phase that the frequency offset moves
   in one word (2^-10 code, 157 at 300 ppm). kp stays above that phase (1.2 times it at 300 ppm),
   because a smaller step lets the votes run one way for a whole lock window and lock drops. */
static const struct {
  int32_t  max_mean;
  uint32_t kp;
  uint32_t ki;
} track_gains[] = {
  {24, 64, 2},
  {64, 128, 2},
  {INT32_MAX, 192, 4},
};

static uint32_t control;  /* CTRL less its self-clearing bits */
static uint32_t last_state = 0xFFu;

/* HELPERS */
static void control_write(uint32_t value)
{
  control = value & ~(CTRL_SOFT_RESET | CTRL_LOAD_MEAN | CTRL_COUNT_CLEAR);
  reg_write(REG_CTRL, value);
}

static int32_t trim_value(uint32_t trim, int shift)
{
  int32_t field = (int32_t)TRIM_FIELD(trim, shift);

  return field >= 32 ? field - 64 : field;
}

static uint32_t poll_status(void)
{
  uint32_t status;

  wait_words(POLL_WORDS - 2u);
  status = reg_read(REG_STATUS);
  if (STATUS_STATE(status) != last_state) {
    fw_log("state %u, status 0x%04x", STATUS_STATE(status), status);
    last_state = STATUS_STATE(status);
  }
  return status;
}

static int locked(uint32_t status)
{
  return STATUS_STATE(status) == STATE_TRACK && (status & STATUS_LOCK);
}

static uint32_t lock_window(void)
{
  return 1u << LOCK_CFG_LOG2_WINDOW(reg_read(REG_LOCK_CFG));
}

/* HOOKS */
/* Placeholders for the eye scan and the drift tracking. Neither is written yet, and
   both return at once without touching the registers. */
static void eye_scan_hook(void)
{
}

static void drift_hook(uint32_t bits)
{
  (void)bits;
}

/* SEQUENCER */
static void configure(void)
{
  control_write(0);
  reg_write(REG_T_SETTLE, T_SETTLE_WORDS);
  reg_write(REG_T_CAL, T_CAL_WORDS);
  reg_write(REG_T_ACQ, T_ACQ_WORDS);
  reg_write(REG_GAINS, GAINS(ACQUIRE_KP, ACQUIRE_KI));
  reg_write(REG_CAL_CFG, CAL_CFG(CAL_COUNT, CAL_SETTLE));
  reg_write(REG_LOCK_CFG, LOCK_CFG(LOCK_THRESHOLD, LOCK_LOG2_WINDOW));
}

/* Runs from IDLE until TRACK with lock or a failure state, and returns the last STATUS. */
static uint32_t run_sequencer(int *stuck)
{
  uint32_t limit = T_SETTLE_WORDS + T_CAL_WORDS + T_ACQ_WORDS + POLL_MARGIN_WORDS;
  uint32_t elapsed;
  uint32_t status = 0;

  control_write(control | CTRL_START);
  *stuck = 1;
  for (elapsed = 0; elapsed < limit; elapsed += POLL_WORDS) {
    status = poll_status();
    if (locked(status) || STATUS_STATE(status) >= STATE_FAIL_SETTLE) {
      *stuck = 0;
      break;
    }
  }
  return status;
}

static void report_cal_failure(uint32_t status)
{
  uint32_t mask = STATUS_CAL_FAIL_MASK(status);
  int sampler;

  if (mask == 0)
    fw_log("calibration failed on its time-out, no sampler flagged");
  for (sampler = 0; sampler < 4; sampler++)
    if (mask & (1u << sampler))
      fw_log("calibration failed: sampler %s out of trim range", sampler_names[sampler]);
}

static int bring_up(void)
{
  int attempt;
  int stuck;
  uint32_t status;

  for (attempt = 0; attempt < 2; attempt++) {
    status = run_sequencer(&stuck);
    if (stuck) {
      fw_log("sequencer stuck in state %u", STATUS_STATE(status));
      return TRAIN_ERR_STUCK;
    }
    if (locked(status))
      return TRAIN_OK;

    switch (STATUS_STATE(status)) {
    case STATE_FAIL_SETTLE:
      fw_log("offset loop did not settle");
      return TRAIN_ERR_SETTLE;
    case STATE_FAIL_ACQUIRE:
      fw_log("no lock within %u words", T_ACQ_WORDS);
      return TRAIN_ERR_ACQUIRE;
    case STATE_FAIL_CAL:
      report_cal_failure(status);
      break;
    default:
      return TRAIN_ERR_STUCK;
    }

    if (attempt == 0) {
      fw_log("calibration retry with %u words per trial", CAL_COUNT_RETRY);
      control_write(CTRL_SOFT_RESET);
      reg_write(REG_CAL_CFG, CAL_CFG(CAL_COUNT_RETRY, CAL_SETTLE_RETRY));
    }
  }
  fw_log("calibration failed twice, giving up");
  return TRAIN_ERR_CAL;
}

/* LOOP GAINS */
static int wait_relock(void)
{
  uint32_t window = lock_window();
  uint32_t elapsed;

  wait_words(2u * window);
  for (elapsed = 0; elapsed < RELOCK_WINDOWS * window; elapsed += POLL_WORDS)
    if (locked(poll_status()))
      return 1;
  return 0;
}

static int pick_gains(void)
{
  int32_t integrator;
  int32_t mean;
  uint32_t kp;
  uint32_t ki;
  unsigned tier = 0;

  wait_words(MEAN_WAIT_WORDS);
  integrator = (int32_t)reg_read(REG_INTEG);
  mean = (int32_t)reg_read(REG_MEAN);
  while (abs(mean) > track_gains[tier].max_mean)
    tier++;
  kp = track_gains[tier].kp;
  ki = track_gains[tier].ki;
  fw_log("integrator %d, mean %d", (int)integrator, (int)mean);

  reg_write(REG_GAINS, GAINS(kp, ki));
  if (wait_relock()) {
    fw_log("tracking with kp %u ki %u", kp, ki);
    return TRAIN_OK;
  }

  fw_log("no lock with kp %u ki %u, back to kp %u ki %u", kp, ki, ACQUIRE_KP, ACQUIRE_KI);
  reg_write(REG_GAINS, GAINS(ACQUIRE_KP, ACQUIRE_KI));
  if (wait_relock())
    return TRAIN_OK;
  return TRAIN_ERR_TRACK;
}

/* PRBS COUNTERS */
static int clear_counters(void)
{
  uint32_t elapsed;

  control_write(control | CTRL_COUNT_CLEAR);
  for (elapsed = 0; elapsed < SYNC_LIMIT_WORDS; elapsed += POLL_WORDS)
    if (poll_status() & STATUS_PRBS_SYNC)
      return TRAIN_OK;
  fw_log("PRBS checker not in sync");
  return TRAIN_ERR_COUNT;
}

static int count_bits(uint32_t target)
{
  uint32_t limit = 2u * (target / 16u) + 4u * COUNT_POLL_WORDS;
  uint32_t elapsed = 0;
  uint32_t bits = 0;
  uint32_t errors;
  uint32_t step;

  while (bits < target) {
    if (elapsed > limit) {
      fw_log("only %u bits compared after %u words", bits, elapsed);
      return TRAIN_ERR_COUNT;
    }
    step = (target - bits + 15u) / 16u + 2u;
    if (step > COUNT_POLL_WORDS)
      step = COUNT_POLL_WORDS;
    wait_words(step - 2u);
    bits = reg_read(REG_BITS);
    elapsed += step;
    drift_hook(bits);
  }

  errors = reg_read(REG_ERRORS);
  bits = reg_read(REG_BITS);
  fw_figure("errors", errors);
  fw_figure("bits", bits);
  return TRAIN_OK;
}

static int handoff(void)
{
  uint32_t trim;
  uint32_t errors;
  uint32_t bits;

  wait_words(HANDOFF_WORDS);
  trim = reg_read(REG_TRIM);
  errors = reg_read(REG_ERRORS);
  bits = reg_read(REG_BITS);
  fw_figure("trim_d0", trim_value(trim, TRIM_D0_SHIFT));
  fw_figure("trim_d1", trim_value(trim, TRIM_D1_SHIFT));
  fw_figure("trim_e0", trim_value(trim, TRIM_E0_SHIFT));
  fw_figure("trim_e1", trim_value(trim, TRIM_E1_SHIFT));
  fw_figure("errors", errors);
  fw_figure("bits", bits);
  return TRAIN_OK;
}

/* TRAINING */
int train_main(const struct fw_config *config)
{
  uint32_t id;
  uint64_t lock_words;
  int error;

  control = 0;
  last_state = 0xFFu;

  id = reg_read(REG_ID);
  if (id != ID_VALUE) {
    fw_log("ID reads 0x%08x", id);
    return TRAIN_ERR_ID;
  }

  configure();
  error = bring_up();
  if (error != TRAIN_OK)
    return error;
  lock_words = fw_words();
  fw_log("locked after %llu words (%.2f us)", (unsigned long long)lock_words,
         lock_words * WORD_NS * 1e-3);

  error = pick_gains();
  if (error != TRAIN_OK)
    return error;

  eye_scan_hook();

  error = clear_counters();
  if (error != TRAIN_OK)
    return error;

  if (config->mode == FW_MODE_HANDOFF)
    return handoff();
  return count_bits(config->bits);
}
