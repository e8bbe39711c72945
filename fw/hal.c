#define _XOPEN_SOURCE 700

#include <stdarg.h>
#include <stdio.h>
#include <ucontext.h>

#include "hal.h"

#define STACK_BYTES (256 * 1024)

/* COROUTINE */
static ucontext_t bench_context;
static ucontext_t train_context;
static unsigned char train_stack[STACK_BYTES] __attribute__((aligned(16)));

static struct fw_config config;
static int started;
static int finished;
static int result;

/* BUS AND WAIT STATE */
static int request_op;
static uint32_t request_address;
static uint32_t request_data;
static uint32_t read_data;
static uint32_t wait_left;
static int access_pending;
static uint64_t words;

static void train_entry(void)
{
  result = train_main(&config);
  finished = 1;
}

static void yield_to_bench(int op, uint32_t address, uint32_t data)
{
  request_op = op;
  request_address = address;
  request_data = data;
  swapcontext(&train_context, &bench_context);
}

void fw_start(int mode, int bits)
{
  config.mode = mode;
  config.bits = bits > 0 ? (uint32_t)bits : 0u;
  started = 0;
  finished = 0;
  result = 0;
  read_data = 0;
  wait_left = 0;
  access_pending = 0;
  words = 0;
}

/* A transfer occupies the setup word and the access word, so the training code
   resumes on the call after the access phase, with the data read in it. */
int fw_step(int data_in, int *address, int *write_data)
{
  *address = 0;
  *write_data = 0;
  words++;

  if (finished) {
    *write_data = result;
    return FW_OP_DONE;
  }
  if (wait_left > 0) {
    wait_left--;
    return FW_OP_NONE;
  }
  if (access_pending) {
    access_pending = 0;
    return FW_OP_NONE;
  }

  read_data = (uint32_t)data_in;
  if (!started) {
    getcontext(&train_context);
    train_context.uc_stack.ss_sp = train_stack;
    train_context.uc_stack.ss_size = sizeof train_stack;
    train_context.uc_link = &bench_context;
    makecontext(&train_context, train_entry, 0);
    started = 1;
  }
  request_op = FW_OP_NONE;
  swapcontext(&bench_context, &train_context);

  if (finished) {
    *write_data = result;
    return FW_OP_DONE;
  }
  if (request_op == FW_OP_READ || request_op == FW_OP_WRITE) {
    *address = (int)request_address;
    *write_data = (int)request_data;
    access_pending = 1;
    return request_op;
  }
  return FW_OP_NONE;
}

/* TRAINING SIDE */
uint32_t reg_read(uint32_t address)
{
  yield_to_bench(FW_OP_READ, address, 0);
  return read_data;
}

void reg_write(uint32_t address, uint32_t value)
{
  yield_to_bench(FW_OP_WRITE, address, value);
}

void wait_words(uint32_t count)
{
  if (count == 0)
    return;
  wait_left = count - 1;
  yield_to_bench(FW_OP_NONE, 0, 0);
}

uint64_t fw_words(void)
{
  return words;
}

void fw_log(const char *format, ...)
{
  va_list args;

  printf("fw word %llu: ", (unsigned long long)words);
  va_start(args, format);
  vprintf(format, args);
  va_end(args);
  putchar('\n');
  fflush(stdout);
}

void fw_figure(const char *name, long long value)
{
  printf("%s = %lld\n", name, value);
  fflush(stdout);
}

void fw_figure_real(const char *name, double value)
{
  printf("%s = %.2f\n", name, value);
  fflush(stdout);
}
