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
#define LOCK_LOG2_SHARE      4u     /* at most 1 in 16 edge samples between equal bits may disagree */
#define LOCK_QUIET_WORDS     32u
#define MEAN_WAIT_WORDS      512u   /* MEAN is latched every 256 words, so one whole window follows lock */
#define RELOCK_WINDOWS       16u

#define SYNC_LIMIT_WORDS     256u
#define COUNT_POLL_WORDS     1024u
#define RELOCK_LIMIT_WORDS   (T_ACQ_WORDS + POLL_MARGIN_WORDS)
#define RELOCK_MAX           4u
#define LOCK_GONE            (-1)   /* internal, lock lost under the count or a rescan */
#define HANDOFF_WORDS        2048u
#define RESET_SYNC_WORDS     4u     /* the register block leaves reset two word clocks after rst_n */

/* Eye scan bursts. At 16 codes out the data samplers sit where the edge samplers found the crossing. */
#define SCAN_LIMIT           16
#define SCAN_COUNT_WORDS     128u   /* 2048 bits a point */
#define SCAN_PIPELINE_WORDS  5u     /* 3 to 4 words from the code to the checker, and one spare */
#define SCAN_SLEW_SPARE      8u
#define SCAN_MEAN_WORDS      512u   /* a whole 256-word MEAN window after the last relock */
#define SCAN_RELOCK_WORDS    64u
#define MEAN_WINDOWS         8u     /* MEAN moves by up to 9 LSB between windows as the code crosses the INL */

#define RESCAN_WORDS         16384u
#define TIER_HYSTERESIS      4      /* integrator LSB past a tier's bound before the gains change */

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
static unsigned gain_tier;

/* Outermost error-free offsets found on each side of the lock point. */
struct eye_edges {
  int lower;
  int upper;
};

static struct eye_edges edges;
static int narrowest_width;
static uint64_t next_rescan;
static unsigned scans;
static unsigned relocks;
static uint32_t losses_seen;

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

/* A loss counted since the last look means lock was lost, even when the sequencer has locked again. */
static int lock_held(uint32_t status)
{
  return locked(status) && STATUS_LOCK_LOSSES(status) == losses_seen;
}

static uint32_t lock_window(void)
{
  return 1u << LOCK_CFG_LOG2_WINDOW(reg_read(REG_LOCK_CFG));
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
  reg_write(REG_LOCK_QUAL, LOCK_QUAL(LOCK_LOG2_SHARE, LOCK_QUIET_WORDS));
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
    if (locked(status)) {
      losses_seen = STATUS_LOCK_LOSSES(status);
      return TRAIN_OK;
    }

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

static unsigned tier_of(int32_t mean)
{
  unsigned tier = 0;

  while (abs(mean) > track_gains[tier].max_mean)
    tier++;
  return tier;
}

static int set_tier(unsigned tier)
{
  uint32_t kp = track_gains[tier].kp;
  uint32_t ki = track_gains[tier].ki;

  gain_tier = tier;
  reg_write(REG_GAINS, GAINS(kp, ki));
  if (wait_relock()) {
    fw_log("tracking with kp %u ki %u", kp, ki);
    return TRAIN_OK;
  }

  fw_log("no lock with kp %u ki %u, back to kp %u ki %u", kp, ki, ACQUIRE_KP, ACQUIRE_KI);
  gain_tier = sizeof track_gains / sizeof track_gains[0] - 1u;
  reg_write(REG_GAINS, GAINS(ACQUIRE_KP, ACQUIRE_KI));
  if (wait_relock())
    return TRAIN_OK;
  return TRAIN_ERR_TRACK;
}

static int pick_gains(void)
{
  int32_t integrator;
  int32_t mean;

  wait_words(MEAN_WAIT_WORDS);
  integrator = (int32_t)reg_read(REG_INTEG);
  mean = (int32_t)reg_read(REG_MEAN);
  fw_log("integrator %d, mean %d", (int)integrator, (int)mean);
  return set_tier(tier_of(mean));
}

/* EYE SCAN */
static int wait_sync(void)
{
  uint32_t elapsed;

  for (elapsed = 0; elapsed < SYNC_LIMIT_WORDS; elapsed += POLL_WORDS)
    if (poll_status() & STATUS_PRBS_SYNC)
      return TRAIN_OK;
  fw_log("PRBS checker not in sync");
  return TRAIN_ERR_COUNT;
}

static int wait_code(uint32_t travel)
{
  uint32_t code;
  uint32_t elapsed;

  wait_words(travel + 1u);
  for (elapsed = 0; elapsed < travel + SCAN_SLEW_SPARE; elapsed += 2u) {
    code = reg_read(REG_CODE);
    if (CODE_APPLIED(code) == CODE_TARGET(code))
      return TRAIN_OK;
  }
  fw_log("code %u does not reach its target %u", CODE_APPLIED(code), CODE_TARGET(code));
  return TRAIN_ERR_SCAN;
}

/* A burst that fails sends the code back to the lock point and releases the loop, so that no freeze
   outlasts the training code. */
static int abandon_burst(int error)
{
  reg_write(REG_SCAN, 0);
  control_write(control & ~CTRL_FREEZE);
  return error;
}

/* One burst at an offset from the lock point. The integrator is loaded with its mean over a whole
   window that starts after the last burst, and both vote inputs are frozen while the integrator's
   value keeps moving the code, so the point keeps its place against the data. */
static int burst(int offset, uint32_t *errors)
{
  uint32_t travel = (uint32_t)abs(offset);
  uint32_t status;
  uint32_t before;
  uint32_t after;
  uint32_t code;
  int32_t mean;
  int error;

  wait_words(SCAN_MEAN_WORDS);
  status = reg_read(REG_STATUS);
  if (!lock_held(status)) {
    fw_log("lock lost before scan point %d, status 0x%05x", offset, status);
    return LOCK_GONE;
  }
  if (!(status & STATUS_PRBS_SYNC)) {
    fw_log("scan needs PRBS sync, status 0x%04x", status);
    return TRAIN_ERR_SCAN;
  }
  code = CODE_APPLIED(reg_read(REG_CODE));
  mean = (int32_t)reg_read(REG_MEAN);
  control_write(control | CTRL_FREEZE | CTRL_LOAD_MEAN);
  reg_write(REG_SCAN, (uint32_t)offset & 0x3Fu);
  error = wait_code(travel);
  if (error != TRAIN_OK)
    return abandon_burst(error);
  wait_words(SCAN_PIPELINE_WORDS);

  /* The two reads sample SCAN_ERRORS exactly SCAN_COUNT_WORDS words apart. */
  before = reg_read(REG_SCAN_ERRORS);
  wait_words(SCAN_COUNT_WORDS - 2u);
  after = reg_read(REG_SCAN_ERRORS);
  status = reg_read(REG_STATUS);

  reg_write(REG_SCAN, 0);
  error = wait_code(travel);
  if (error != TRAIN_OK)
    return abandon_burst(error);
  wait_words(SCAN_PIPELINE_WORDS);
  control_write(control & ~CTRL_FREEZE);
  wait_words(SCAN_RELOCK_WORDS);

  if (!(status & STATUS_PRBS_SYNC)) {
    fw_log("PRBS checker lost sync at scan offset %d", offset);
    return TRAIN_ERR_SCAN;
  }
  *errors = (after - before) & 0xFFFFu;
  fw_log("scan point %d errors %u bits %u code %u mean %d", offset, *errors, 16u * SCAN_COUNT_WORDS, code,
         (int)mean);
  return TRAIN_OK;
}

/* Moves one edge from where it was last found: inward while the edge point has errors, then outward
   while the next point is clean. The edge point is taken as clean without a burst when it was just
   measured. */
static int track_edge(int direction, int *edge, int measured)
{
  uint32_t errors = 0;
  int offset = *edge;
  int error;

  if (!measured) {
    error = burst(offset, &errors);
    if (error != TRAIN_OK)
      return error;
  }
  while (errors != 0) {
    if (offset == 0) {
      fw_log("scan finds errors at the lock point");
      *edge = -direction;
      return TRAIN_OK;
    }
    offset -= direction;
    error = burst(offset, &errors);
    if (error != TRAIN_OK)
      return error;
  }
  for (;;) {
    if (abs(offset) == SCAN_LIMIT) {
      fw_log("no errors out to the scan limit of %d codes", SCAN_LIMIT);
      break;
    }
    error = burst(offset + direction, &errors);
    if (error != TRAIN_OK)
      return error;
    if (errors != 0)
      break;
    offset += direction;
  }
  *edge = offset;
  return TRAIN_OK;
}

/* A first scan measures the lock point once, on its way up. */
static int scan_eye(int first)
{
  int width;
  int error;

  error = track_edge(+1, &edges.upper, 0);
  if (error != TRAIN_OK)
    return error;
  if (edges.upper < 0)
    edges.lower = 1;
  else
    error = track_edge(-1, &edges.lower, first);
  if (error != TRAIN_OK)
    return error;

  width = edges.upper >= edges.lower ? edges.upper - edges.lower + 1 : 0;
  if (scans == 0 || width < narrowest_width)
    narrowest_width = width;
  scans++;
  fw_log("scan %u edges %d and %d, width %d codes, centre %.1f codes from the lock point", scans, edges.lower,
         edges.upper, width, 0.5 * (edges.lower + edges.upper));
  return TRAIN_OK;
}

/* The integrator's mean over MEAN_WINDOWS whole windows, one MEAN read in each. */
static double long_mean(void)
{
  int32_t sum = 0;
  unsigned window;

  wait_words(SCAN_MEAN_WORDS);
  for (window = 0; window < MEAN_WINDOWS; window++) {
    if (window > 0)
      wait_words(256u - 2u);
    sum += (int32_t)reg_read(REG_MEAN);
  }
  return (double)sum / MEAN_WINDOWS;
}

static int eye_scan(void)
{
  double before;
  double after;
  int error;

  error = wait_sync();
  if (error != TRAIN_OK)
    return error;
  edges.lower = 0;
  edges.upper = 0;
  scans = 0;
  before = long_mean();
  error = scan_eye(1);
  if (error == LOCK_GONE)
    return TRAIN_ERR_SCAN;
  if (error != TRAIN_OK)
    return error;
  after = long_mean();

  fw_figure("scan_lower_codes", edges.lower);
  fw_figure("scan_upper_codes", edges.upper);
  fw_figure_real("scan_centre_codes", 0.5 * (edges.lower + edges.upper));
  fw_figure_real("scan_mean_before", before);
  fw_figure_real("scan_mean_after", after);
  next_rescan = fw_words() + RESCAN_WORDS;
  return TRAIN_OK;
}

/* DRIFT TRACKING */
static int drift_hook(void)
{
  int32_t mean;
  unsigned tier;
  int32_t bound;
  int error;

  /* New gains only once the mean is TIER_HYSTERESIS past the bound, so that a mean sitting on
     a bound does not toggle them. */
  mean = (int32_t)reg_read(REG_MEAN);
  tier = tier_of(mean);
  if (tier != gain_tier) {
    bound = tier > gain_tier ? track_gains[gain_tier].max_mean : track_gains[tier].max_mean;
    if (abs(abs(mean) - bound) > TIER_HYSTERESIS) {
      fw_log("mean %d moves the gains from tier %u to %u", (int)mean, gain_tier, tier);
      error = set_tier(tier);
      if (error != TRAIN_OK)
        return error;
    }
  }

  if (fw_words() >= next_rescan) {
    error = scan_eye(0);
    if (error != TRAIN_OK)
      return error;
    next_rescan = fw_words() + RESCAN_WORDS;
  }
  return TRAIN_OK;
}

/* PRBS COUNTERS */
static int clear_counters(void)
{
  control_write(control | CTRL_COUNT_CLEAR);
  return wait_sync();
}

/* Waits for the sequencer to reach TRACK with lock again on its own, within its acquisition time-out. */
static int relock(void)
{
  uint32_t elapsed;
  uint32_t status = 0;

  relocks++;
  if (relocks > RELOCK_MAX) {
    fw_log("lock lost %u times, giving up", relocks);
    return TRAIN_ERR_RELOCK;
  }
  if (control & CTRL_FREEZE) {
    reg_write(REG_SCAN, 0);
    control_write(control & ~CTRL_FREEZE);
  }
  for (elapsed = 0; elapsed < RELOCK_LIMIT_WORDS; elapsed += POLL_WORDS) {
    status = poll_status();
    if (locked(status)) {
      losses_seen = STATUS_LOCK_LOSSES(status);
      fw_log("relock %u after %u words, %u losses", relocks, elapsed, losses_seen);
      return TRAIN_OK;
    }
    if (STATUS_STATE(status) >= STATE_FAIL_SETTLE)
      break;
  }
  fw_log("no relock within %u words, status 0x%05x", elapsed, status);
  return TRAIN_ERR_RELOCK;
}

/* A loss of lock spoils the count, so after the relock the counters are cleared and the count starts
   again for the whole target. ERRORS and BITS then cover the words from the last relock on. */
static int count_bits(uint32_t target)
{
  uint32_t limit = 2u * (target / 16u) + 4u * COUNT_POLL_WORDS;
  uint32_t elapsed = 0;
  uint32_t bits = 0;
  uint32_t errors;
  uint32_t step;
  int error;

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
    elapsed += step + 2u;
    error = lock_held(reg_read(REG_STATUS)) ? drift_hook() : LOCK_GONE;
    if (error == LOCK_GONE) {
      fw_log("lock lost with %u errors in %u bits, the count starts again", reg_read(REG_ERRORS), bits);
      error = relock();
      if (error == TRAIN_OK)
        error = clear_counters();
      bits = 0;
      elapsed = 0;
    }
    if (error != TRAIN_OK)
      return error;
  }

  errors = reg_read(REG_ERRORS);
  bits = reg_read(REG_BITS);
  fw_figure("errors", errors);
  fw_figure("bits", bits);
  fw_figure("scans", scans);
  fw_figure("scan_width_codes", narrowest_width);
  fw_figure("relocks", relocks);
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
  fw_figure("scan_width_codes", narrowest_width);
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
  gain_tier = 0;
  scans = 0;
  narrowest_width = 0;
  relocks = 0;
  losses_seen = 0;

  /* Read data is registered, so an access before the block's reset synchroniser lets go reads zero. */
  wait_words(RESET_SYNC_WORDS);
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

  error = eye_scan();
  if (error != TRAIN_OK)
    return error;

  error = clear_counters();
  if (error != TRAIN_OK)
    return error;

  if (config->mode == FW_MODE_HANDOFF)
    return handoff();
  return count_bits(config->bits);
}
