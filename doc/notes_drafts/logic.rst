Quiet limit and freeze in the lock detector
-------------------------------------------

The lock detector has two exits from lock besides a bad window. The no-signal check clears lock after
LOCK_QUAL's count of words without a transition, and it now runs during freeze as well. A freeze is held for
at most 512 words. After that lock is cleared, and it stays clear until freeze is released, so the sequencer
leaves TRACK for ACQUIRE and a freeze that is never released ends in FAIL_ACQUIRE. A write of 0 to LOCK_QUAL's
quiet count is taken as 32 and reads back as 32.

A scan burst 16 codes out holds freeze for 190 words in the training code's unit test, with a code that slews
one step a word behind a 3-word pipeline. Its waits and polls allow at most 230 words when both slews use all
of their polls, so the limit leaves more than twice the longest burst. A burst whose code does not reach its
target now sends the code back to the lock point and releases freeze before training returns its error.

- **A quiet count of 0 left TRACK without an exit.** With noise off, a dark input gives data without
  transitions, on which the votes are silent and the eye check passes, so only the no-signal check can clear
  lock. With the previous cdr.sv and regs.sv, quiet_zero (20 uApp, light off at 12 us, noise and jitter off)
  still held lock in TRACK 1500 words after the light went, and LOCK_QUAL read back 0 (logic bench in Icarus
  with the model, scratch run with the previous RTL). The write now sets 32. In the same case lock fell 35
  words after the light went and TRACK was left one word later, with the last transition one word after the
  light went (logic bench, ``build/wt_logic_bench/full``).
- **Lock was held for as long as freeze stayed set.** The freeze branch of the lock register came ahead of
  the no-signal check. With the previous RTL, freeze_dark (freeze set 100 words before the light goes) held
  lock in TRACK 1500 words after the light went, and freeze_limit (light on) held lock 2230 words into the
  freeze (scratch run with the previous RTL). Now freeze_dark drops lock 35 words after the light goes, lock
  stays low in ACQUIRE for the rest of a 2000-word freeze, and the slice is back in TRACK with lock 261 words
  after freeze is released. freeze_limit holds lock through the longest burst, drops it 513 words into the
  freeze and leaves TRACK one word later, and locks again 261 words after the release (logic bench,
  ``build/wt_logic_bench/full``).
- **vote_delay holds freeze past the limit.** The case holds the code under override and freeze for about
  660 words to time the votes, so lock now drops in it and the case runs with the model's lock assertion
  allowing a drop.
- **Normal scans keep lock.** The two eye-scan cases now also fail on any relock after the scan, and both
  passed with no relock and scanned widths of 28 and 26 codes (logic bench, ``build/wt_logic_bench/full``,
  241 checks, 0 failures, 5.5 CPU-minutes in 3.6 minutes with two jobs). The model bench at tt compared
  1,000,224 bits with 0 errors in each of its two runs, locked in 6.638 us, scanned 24 codes and masked no
  lock drop (model, schematic parameters, ``build/wt_logic_model``).
