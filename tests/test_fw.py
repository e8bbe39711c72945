import re
import shutil
import subprocess
from pathlib import Path

import pytest

FW = Path(__file__).resolve().parents[1] / "fw"

TRAIN_ERR_CAL = 3
TRAIN_ERR_SCAN = 8
TRAIN_ERR_RELOCK = 9

# A training routine that records the word count around each call.
PROBE = r"""
#include <stdio.h>
#include "hal.h"

int train_main(const struct fw_config *config)
{
  uint64_t before, after;
  uint32_t value;
  static const uint32_t waits[] = {1, 2, 5, 37, 0, 1000};
  unsigned i;

  printf("config %d %u\n", config->mode, config->bits);
  for (i = 0; i < 3; i++) {
    before = fw_words();
    value = reg_read(0x08 + 4 * i);
    after = fw_words();
    printf("read 0x%02x 0x%08x %llu\n", 0x08 + 4 * i, value, (unsigned long long)(after - before));
  }
  before = fw_words();
  reg_write(0x10, 0x1234);
  printf("write %llu\n", (unsigned long long)(fw_words() - before));
  for (i = 0; i < sizeof waits / sizeof waits[0]; i++) {
    before = fw_words();
    wait_words(waits[i]);
    printf("wait %u %llu\n", waits[i], (unsigned long long)(fw_words() - before));
  }
  return 42;
}
"""

# Bus side of the probe. Read data is supplied only on the call after the access
# phase, with a poisoned value on every other call.
PROBE_BENCH = r"""
#include <stdio.h>
#include "hal.h"

#define POISON 0x0BADF00D

int main(void)
{
  long long tick, due = -1;
  int address, data, op, supply = POISON, value = 0;

  fw_start(FW_MODE_HANDOFF, 777);
  for (tick = 0; tick < 100000; tick++) {
    supply = tick == due ? value : POISON;
    op = fw_step(supply, &address, &data);
    if (op == FW_OP_READ) {
      value = 0x5A000000 | (int)(tick << 8) | address;
      due = tick + 2;
      printf("bus read 0x%02x supplies 0x%08x\n", address, value);
    } else if (op == FW_OP_WRITE) {
      printf("bus write 0x%02x 0x%x\n", address, data);
    } else if (op == FW_OP_DONE) {
      printf("done %d\n", data);
      return 0;
    }
  }
  printf("no end\n");
  return 1;
}
"""

# Register block and sequencer stand-in for train.c, run like the Verilator bench.
SEQUENCER_STUB = r"""
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include "hal.h"
#include "regs.h"

static uint32_t regs[0x50 / 4];
static uint32_t state, timer, fail_mask, starts, bits, scan_errors, bursts;
static int cal_fails;
static int32_t mean = -3;
static int eye_lower = -32, eye_upper = 31;
static const char *fault = "none";
static int lock_lost;
static uint32_t losses;
static int dropped, counting;
static long long ticks, freeze_from, longest_freeze;
static int applied = 20, pipeline[3] = {20, 20, 20};

static int scan_offset(void)
{
  int offset = (int)(regs[REG_SCAN / 4] & 0x3Fu);

  return offset >= 32 ? offset - 64 : offset;
}

static void write_reg(uint32_t address, uint32_t value)
{
  if (address == REG_CTRL) {
    if ((value & CTRL_FREEZE) && !(regs[REG_CTRL / 4] & CTRL_FREEZE)) {
      bursts++;
      freeze_from = ticks;
    }
    if (!(value & CTRL_FREEZE) && (regs[REG_CTRL / 4] & CTRL_FREEZE) && ticks - freeze_from > longest_freeze)
      longest_freeze = ticks - freeze_from;
    if (!(value & CTRL_FREEZE) && (regs[REG_CTRL / 4] & CTRL_FREEZE) && strcmp(fault, "nolock") == 0)
      lock_lost = 1;
    if (value & CTRL_SOFT_RESET) {
      state = STATE_IDLE;
      fail_mask = 0;
    }
    if (value & CTRL_COUNT_CLEAR) {
      bits = 0;
      counting = 1;
    }
    value &= ~(CTRL_SOFT_RESET | CTRL_LOAD_MEAN | CTRL_COUNT_CLEAR);
  }
  if (address == REG_GAINS)
    printf("gains %u %u\n", GAINS_KP(value), GAINS_KI(value));
  regs[address / 4] = value;
}

static uint32_t read_reg(uint32_t address)
{
  switch (address) {
  case REG_ID: return ID_VALUE;
  case REG_STATUS: {
    int frozen = (regs[REG_CTRL / 4] & CTRL_FREEZE) != 0;
    uint32_t lock = state == STATE_TRACK && !lock_lost ? STATUS_LOCK : 0;
    uint32_t sync = state == STATE_TRACK && !(frozen && strcmp(fault, "nosync") == 0) ? STATUS_PRBS_SYNC : 0;
    return state | lock | sync | (fail_mask ? STATUS_CAL_FAIL : 0) | (fail_mask << 8) | (losses << 16);
  }
  case REG_SCAN_ERRORS: return scan_errors & 0xFFFFu;
  case REG_CODE: {
    uint32_t code = (uint32_t)(20 + scan_offset()) & 0x3Fu;
    if (strcmp(fault, "slew") == 0)
      return code << 8 | (uint32_t)applied;
    return strcmp(fault, "stuck") == 0 ? code << 8 | ((code + 1u) & 0x3Fu) : code << 8 | code;
  }
  case REG_BITS: return bits;
  case REG_ERRORS: return 0;
  case REG_MEAN: return (uint32_t)mean;
  case REG_INTEG: return 5;
  case REG_LOCK_CFG: return LOCK_CFG_RESET;
  default: return regs[address / 4];
  }
}

static void sequencer(void)
{
  uint32_t cal = regs[REG_CAL_CFG / 4];

  /* The applied code follows the target one step a word behind a 3-word pipeline, as in the logic. */
  ticks++;
  applied += pipeline[2] > applied ? 1 : pipeline[2] < applied ? -1 : 0;
  pipeline[2] = pipeline[1];
  pipeline[1] = pipeline[0];
  pipeline[0] = 20 + scan_offset();
  timer++;
  switch (state) {
  case STATE_IDLE:
    if (regs[REG_CTRL / 4] & CTRL_START) {
      starts++;
      printf("start %u count %u settle %u\n", starts, CAL_CFG_COUNT(cal), CAL_CFG_SETTLE(cal));
      state = STATE_SETTLE;
      timer = 0;
    }
    break;
  case STATE_SETTLE:
    if (timer > 100) { state = STATE_CALIBRATE; timer = 0; }
    break;
  case STATE_CALIBRATE:
    if (timer > 7 * (CAL_CFG_COUNT(cal) + CAL_CFG_SETTLE(cal))) {
      timer = 0;
      if (cal_fails) { state = STATE_FAIL_CAL; fail_mask = 0x1; }
      else state = STATE_ACQUIRE;
    }
    break;
  case STATE_ACQUIRE:
    if (timer > 300) state = STATE_TRACK;
    break;
  case STATE_TRACK:
    if (!(regs[REG_CTRL / 4] & CTRL_FREEZE))
      bits += 16;
    /* Lock drops once in the count, and the sequencer relocks on its own or fails. */
    if (counting && bits > 50000 && !dropped && (strcmp(fault, "droplock") == 0 || strcmp(fault, "nolight") == 0)) {
      dropped = 1;
      losses++;
      state = strcmp(fault, "nolight") == 0 ? STATE_FAIL_ACQUIRE : STATE_ACQUIRE;
      timer = 0;
    }
    break;
  }

  /* The eye moves once the count has run for a while. */
  if (bits > 200000 && strcmp(fault, "narrow") == 0) {
    eye_lower = -3;
    eye_upper = 4;
  } else if (bits > 200000 && strcmp(fault, "widen") == 0) {
    eye_lower = -9;
    eye_upper = 10;
  }
  if ((regs[REG_CTRL / 4] & CTRL_FREEZE) && (scan_offset() < eye_lower || scan_offset() > eye_upper))
    scan_errors += 3;
}

int main(int argc, char **argv)
{
  long long tick;
  int address, data, op, supply = 0, value = 0;
  long long due = -1, pending_write = -1;
  uint32_t write_address = 0, write_value = 0;

  cal_fails = argc > 1 && strcmp(argv[1], "calfail") == 0;
  if (argc > 2)
    mean = atoi(argv[2]);
  if (argc > 4) {
    eye_lower = atoi(argv[3]);
    eye_upper = atoi(argv[4]);
  }
  if (argc > 5)
    fault = argv[5];
  fw_start(FW_MODE_RUN, argc > 6 ? atoi(argv[6]) : 100000);
  for (tick = 0; tick < 2000000; tick++) {
    if (tick == pending_write)
      write_reg(write_address, write_value);
    sequencer();
    if (tick == due)
      supply = value;
    op = fw_step(supply, &address, &data);
    if (op == FW_OP_READ) {
      value = (int)read_reg((uint32_t)address);
      due = tick + 2;
    } else if (op == FW_OP_WRITE) {
      write_address = (uint32_t)address;
      write_value = (uint32_t)data;
      pending_write = tick + 2;
    } else if (op == FW_OP_DONE) {
      printf("done %d starts %u ticks %lld bursts %u longest_freeze %lld freeze %d\n", data, starts, tick, bursts,
             longest_freeze, (regs[REG_CTRL / 4] & CTRL_FREEZE) != 0);
      return 0;
    }
  }
  printf("no end\n");
  return 1;
}
"""


def build(tmp_path, name, sources):
    gcc = shutil.which("gcc")
    if gcc is None:
        pytest.fail("gcc is not installed")
    files = []
    for file_name, text in sources.items():
        path = tmp_path / file_name
        path.write_text(text)
        files.append(str(path))
    image = tmp_path / name
    subprocess.run([gcc, "-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-I", str(FW),
                    "-o", str(image), str(FW / "hal.c"), *files], check=True)
    return image


def run(image, *args):
    done = subprocess.run([str(image), *args], capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def probe_output(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("probe")
    image = build(tmp_path, "probe", {"probe.c": PROBE, "probe_bench.c": PROBE_BENCH})
    return run(image)


@pytest.fixture(scope="module")
def stub_image(tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp("train")
    return build(tmp_path, "train_stub", {"train_copy.c": (FW / "train.c").read_text(),
                                          "sequencer_stub.c": SEQUENCER_STUB})


def test_read_returns_supplied_data(probe_output):
    supplied = re.findall(r"^bus read 0x(\w+) supplies (0x\w+)$", probe_output, re.M)
    returned = re.findall(r"^read 0x(\w+) (0x\w+) (\d+)$", probe_output, re.M)
    assert len(supplied) == 3 and len(returned) == 3
    for (bus_address, value), (address, data, words) in zip(supplied, returned):
        assert int(bus_address, 16) == int(address, 16)
        assert int(data, 16) == int(value, 16)
        assert int(words) == 2


def test_write_and_config_pass_through(probe_output):
    assert re.search(r"^config 1 777$", probe_output, re.M)
    assert re.search(r"^bus write 0x10 0x1234$", probe_output, re.M)
    assert re.search(r"^write 2$", probe_output, re.M)


def test_wait_costs_exactly_its_words(probe_output):
    waits = re.findall(r"^wait (\d+) (\d+)$", probe_output, re.M)
    assert len(waits) == 6
    for requested, cost in waits:
        assert int(cost) == int(requested)


def test_done_carries_return_value(probe_output):
    assert re.search(r"^done 42$", probe_output, re.M)


def test_calibration_failure_twice_gives_up(stub_image):
    output = run(stub_image, "calfail")
    starts = re.findall(r"^start (\d+) count (\d+) settle (\d+)$", output, re.M)
    assert len(starts) == 2
    assert int(starts[1][1]) > int(starts[0][1])
    assert "sampler d0 out of trim range" in output
    assert not re.search(r"sampler (d1|e0|e1)", output)
    done = re.search(r"^done (-?\d+) starts (\d+)", output, re.M)
    assert done and int(done.group(1)) == TRAIN_ERR_CAL


def test_training_counts_bits(stub_image):
    output = run(stub_image)
    done = re.search(r"^done (-?\d+) starts (\d+)", output, re.M)
    assert done and int(done.group(1)) == 0 and int(done.group(2)) == 1
    bits = re.search(r"^bits = (\d+)$", output, re.M)
    errors = re.search(r"^errors = (\d+)$", output, re.M)
    assert bits and errors
    assert int(bits.group(1)) >= 100000
    assert int(errors.group(1)) == 0


def test_lost_lock_relocks_and_restarts_the_count(stub_image):
    output = run(stub_image, "lock", "-3", "-32", "31", "droplock")
    assert re.search(r"^done 0 ", output, re.M)
    assert re.search(r"lock lost with \d+ errors in \d+ bits, the count starts again", output)
    assert re.search(r"relock 1 after \d+ words, 1 losses", output)
    figures = scan_figures(output)
    assert figures["bits"] >= 100000 and figures["errors"] == 0
    assert re.search(r"^relocks = 1$", output, re.M)


def test_lock_not_regained_ends_training(stub_image):
    output = run(stub_image, "lock", "-3", "-32", "31", "nolight")
    done = re.search(r"^done (-?\d+)", output, re.M)
    assert done and int(done.group(1)) == TRAIN_ERR_RELOCK
    assert "bits =" not in output


@pytest.mark.parametrize("mean, kp, ki", [(-3, 64, 2), (40, 128, 2), (-155, 192, 4)])
def test_tracking_gains_follow_the_mean(stub_image, mean, kp, ki):
    output = run(stub_image, "lock", str(mean))
    gains = re.findall(r"^gains (\d+) (\d+)$", output, re.M)
    assert gains[0] == ("192", "4")
    assert gains[-1] == (str(kp), str(ki))


# EYE SCAN
def scan_figures(output):
    return {name: float(value) for name, value in re.findall(r"^(scan_\w+|scans|errors|bits) = (-?[\d.]+)$", output, re.M)}


@pytest.mark.parametrize("lower, upper", [(-5, 7), (-9, 2), (-16, 15)])
def test_scan_finds_a_known_eye(stub_image, lower, upper):
    output = run(stub_image, "lock", "-150", str(lower), str(upper))
    figures = scan_figures(output)
    assert re.search(r"^done 0 ", output, re.M)
    assert figures["scan_lower_codes"] == lower and figures["scan_upper_codes"] == upper
    assert figures["scan_width_codes"] == upper - lower + 1
    assert figures["scan_centre_codes"] == pytest.approx((lower + upper) / 2)
    # one burst a code inside the eye, one past each edge that lies within the scan range
    expected = (upper - lower + 1) + (upper < 16) + (lower > -16)
    assert int(re.search(r"bursts (\d+)", output)[1]) == expected
    points = re.findall(r"scan point (-?\d+) errors (\d+)", output)
    assert all((int(errors) == 0) == (lower <= int(offset) <= upper) for offset, errors in points)


def test_scanned_bursts_stay_out_of_the_count(stub_image):
    figures = scan_figures(run(stub_image, "lock", "-150", "-5", "7"))
    assert figures["bits"] >= 100000 and figures["errors"] == 0


def test_lock_point_with_errors_gives_no_width(stub_image):
    figures = scan_figures(run(stub_image, "lock", "-150", "3", "7"))
    assert figures["scan_width_codes"] == 0


@pytest.mark.parametrize("fault", ["nosync", "nolock", "stuck"])
def test_scan_fails_without_sync_lock_or_code(stub_image, fault):
    output = run(stub_image, "lock", "-150", "-5", "7", fault)
    done = re.search(r"^done (-?\d+)", output, re.M)
    assert done and int(done.group(1)) == TRAIN_ERR_SCAN
    assert "scan_width_codes" not in output
    assert re.search(r" freeze 0$", output, re.M)


def freeze_limit_words():
    text = (FW.parent / "rtl" / "cdr.sv").read_text()
    return 2 ** int(re.search(r"localparam int FREEZE_LIMIT_LOG2 = (\d+);", text)[1])


# The logic clears lock after its freeze limit, so every burst of a scan out to 16 codes must end well inside it.
def test_longest_burst_stays_inside_the_freeze_limit(stub_image):
    output = run(stub_image, "lock", "-150", "-16", "15", "slew")
    done = re.search(r"^done (-?\d+) .* longest_freeze (\d+) freeze (\d)$", output, re.M)
    assert done and int(done[1]) == 0 and done[3] == "0"
    figures = scan_figures(output)
    assert figures["scan_lower_codes"] == -16 and figures["scan_upper_codes"] == 15
    print(f"longest freeze {done[2]} words")
    assert 128 + 2 * 16 < int(done[2]) <= freeze_limit_words() // 2


@pytest.mark.parametrize("fault, width", [("narrow", 8), ("widen", 13)])
def test_rescans_keep_the_narrowest_width(stub_image, fault, width):
    output = run(stub_image, "lock", "-150", "-5", "7", fault, "600000")
    figures = scan_figures(output)
    assert re.search(r"^done 0 ", output, re.M)
    assert figures["scans"] >= 2
    assert figures["scan_width_codes"] == width
    assert re.search(r"scan 2 edges (-?\d+) and (-?\d+)", output).groups() == (
        ("-3", "4") if fault == "narrow" else ("-9", "10"))
