#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out=${1:-build/model_sim}
top=${2:-model_tb}
mkdir -p "$out/fw"

for tool in verilator gcc make; do
  command -v "$tool" >/dev/null || { echo "model_build: $tool is not installed" >&2; exit 1; }
done

# TRAINING CODE
objects=()
if [ "$top" = model_tb ]; then
  for source in fw/*.c; do
    object="$out/fw/$(basename "${source%.c}").o"
    gcc -std=c11 -O2 -Wall -Wextra -Werror -c "$source" -o "$object"
    objects+=("$(pwd)/$object")
  done
fi

# MODEL, LOGIC AND BENCH
models=()
for source in model/*.sv; do
  case "$(basename "$source")" in
    *_tb.sv) ;;
    *) models+=("$source") ;;
  esac
done

# Verilator's make does not track the training code's objects, so the image is removed to force the link.
rm -f "$out/V$top"
verilator --binary --timing --assert -O2 -j 1 --timescale 1ps/1fs \
  --top-module "$top" -Imodel -Mdir "$out/$top" -o "../V$top" \
  -CFLAGS -O2 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" \
  rtl/*.sv "${models[@]}" "model/$top.sv" "${objects[@]}"
