#ifndef KLARIT_REGS_H
#define KLARIT_REGS_H

#include <stdint.h>

/* ADDRESSES */
#define REG_ID           0x00u
#define REG_CTRL         0x04u
#define REG_STATUS       0x08u
#define REG_GAINS        0x0Cu
#define REG_OVERRIDE     0x10u
#define REG_SCAN         0x14u
#define REG_TRIM         0x18u
#define REG_T_SETTLE     0x1Cu
#define REG_T_CAL        0x20u
#define REG_T_ACQ        0x24u
#define REG_ERRORS       0x28u
#define REG_BITS         0x2Cu
#define REG_CODE         0x30u
#define REG_INTEG        0x34u
#define REG_LOCK_CFG     0x38u
#define REG_CAL_CFG      0x3Cu
#define REG_SETTLE_CFG   0x40u
#define REG_SCAN_ERRORS  0x44u
#define REG_MEAN         0x48u
#define REG_LOCK_QUAL    0x4Cu

#define ID_VALUE         0x4B4C0001u

/* CTRL */
#define CTRL_START        (1u << 0)
#define CTRL_SOFT_RESET   (1u << 1)  /* self-clearing */
#define CTRL_RETRY_EN     (1u << 2)
#define CTRL_OVERRIDE_EN  (1u << 3)
#define CTRL_FREEZE       (1u << 4)
#define CTRL_LOAD_MEAN    (1u << 5)  /* self-clearing */
#define CTRL_COUNT_CLEAR  (1u << 6)  /* self-clearing */
#define CTRL_MANUAL_TRIM  (1u << 7)

/* STATUS */
#define STATUS_STATE(v)          ((v) & 0xFu)
#define STATUS_LOCK              (1u << 4)
#define STATUS_CAL_DONE          (1u << 5)
#define STATUS_CAL_FAIL          (1u << 6)
#define STATUS_LOCK_LOST         (1u << 7)   /* TRACK left on a loss, until TRACK again */
#define STATUS_CAL_FAIL_MASK(v)  (((v) >> 8) & 0xFu)  /* {e1, e0, d1, d0} */
#define STATUS_PRBS_SYNC         (1u << 12)
#define STATUS_RETRIES(v)        (((v) >> 13) & 0x7u)
#define STATUS_LOCK_LOSSES(v)    (((v) >> 16) & 0xFFu)  /* held at 255 */

/* SEQUENCER STATES */
#define STATE_IDLE          0u
#define STATE_SETTLE        1u
#define STATE_CALIBRATE     2u
#define STATE_ACQUIRE       3u
#define STATE_TRACK         4u
#define STATE_FAIL_SETTLE   9u
#define STATE_FAIL_CAL     10u
#define STATE_FAIL_ACQUIRE 11u

/* GAINS, units of 2^-10 code */
#define GAINS(kp, ki)    (((uint32_t)(kp) & 0xFFu) | (((uint32_t)(ki) & 0xFFu) << 8))
#define GAINS_KP(v)      ((v) & 0xFFu)
#define GAINS_KI(v)      (((v) >> 8) & 0xFFu)

/* TRIM, 6-bit two's complement per sampler */
#define TRIM_D0_SHIFT    0
#define TRIM_D1_SHIFT    8
#define TRIM_E0_SHIFT    16
#define TRIM_E1_SHIFT    24
#define TRIM_FIELD(v, shift)  (((v) >> (shift)) & 0x3Fu)

/* CODE */
#define CODE_APPLIED(v)  ((v) & 0x3Fu)
#define CODE_TARGET(v)   (((v) >> 8) & 0x3Fu)

/* LOCK_CFG */
#define LOCK_CFG(threshold, log2_window) \
  (((uint32_t)(threshold) & 0xFFu) | (((uint32_t)(log2_window) & 0xFu) << 8))
#define LOCK_CFG_THRESHOLD(v)    ((v) & 0xFFu)
#define LOCK_CFG_LOG2_WINDOW(v)  (((v) >> 8) & 0xFu)

/* LOCK_QUAL, disagreeing share at most 2^-log2_share, lock lost after quiet_words without a transition */
#define LOCK_QUAL(log2_share, quiet_words) \
  (((uint32_t)(log2_share) & 0xFu) | (((uint32_t)(quiet_words) & 0xFFu) << 8))
#define LOCK_QUAL_LOG2_SHARE(v)  ((v) & 0xFu)
#define LOCK_QUAL_QUIET(v)       (((v) >> 8) & 0xFFu)

/* CAL_CFG */
#define CAL_CFG(count, settle) \
  (((uint32_t)(count) & 0xFFFu) | (((uint32_t)(settle) & 0xFFu) << 12))
#define CAL_CFG_COUNT(v)   ((v) & 0xFFFu)
#define CAL_CFG_SETTLE(v)  (((v) >> 12) & 0xFFu)

/* SETTLE_CFG */
#define SETTLE_CFG(window, distance) \
  (((uint32_t)(window) & 0xFFFu) | (((uint32_t)(distance) & 0xFFFu) << 12))
#define SETTLE_CFG_WINDOW(v)    ((v) & 0xFFFu)
#define SETTLE_CFG_DISTANCE(v)  (((v) >> 12) & 0xFFFu)

/* RESET VALUES */
#define GAINS_RESET       GAINS(128, 4)
#define T_SETTLE_RESET    2000u
#define T_CAL_RESET       4000u
#define T_ACQ_RESET       4000u
#define LOCK_CFG_RESET    LOCK_CFG(32, 7)
#define LOCK_QUAL_RESET   LOCK_QUAL(4, 32)
#define CAL_CFG_RESET     CAL_CFG(32, 8)
#define SETTLE_CFG_RESET  SETTLE_CFG(64, 48)

#endif
