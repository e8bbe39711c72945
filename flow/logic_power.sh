#!/usr/bin/env bash
set -euo pipefail

# flow/logic_power.sh ROUTED_RUN [RUN_FOLDER], where ROUTED_RUN holds one orfs/results/sky130hd/klarit/base.
root=$(cd "$(dirname "$0")/.." && pwd)
routed_run=${1:?give the flow run folder that holds the routed result}
run=$(mkdir -p "${2:-$root/build/logic_power}" && cd "${2:-$root/build/logic_power}" && pwd)
window_words=${POWER_WINDOW_WORDS:-4000}
ppm=${POWER_PPM:-300}

# The logic bench's bring-up at 20 uApp and +300 ppm, with drawn offsets.
scenario=(+params="$root/tests/cases/model_tt.params" +ipp=20e-6 +ppm="$ppm" +settled=0 +offsets=drawn +seed=11)

export KLARIT_ROOT=$root
export OMP_NUM_THREADS=1

fail() {
  echo "logic_power: $*" >&2
  exit 1
}

# ROUTED RESULT
found=$(find "$routed_run" -path '*/orfs/results/sky130hd/klarit/base/6_final.odb' 2>/dev/null || true)
[[ -n $found && $(wc -l <<< "$found") -eq 1 ]] || fail "no single routed result under $routed_run"
results=$(dirname "$found")
for name in 6_final.v 6_final.odb 6_final.spef; do
  [[ -s $results/$name ]] || fail "$results/$name is missing"
done
rm -rf "$run/routed" "$run"/window.vcd* "$run"/power_*.rpt "$run"/*.log
mkdir -p "$run/routed"
cp "$results/6_final.odb" "$results/6_final.spef" "$run/routed/"
# The RTL reference is also named rx_logic, so the netlist's module is renamed.
sed 's/^module rx_logic (/module rx_logic_routed (/' "$results/6_final.v" > "$run/routed/rx_logic_routed.v"
grep -q '^module rx_logic_routed (' "$run/routed/rx_logic_routed.v" || fail "the netlist has no module rx_logic"

# GATE-LEVEL SIMULATION
# The kit's functional models give each flop 0.1 ns from clock to output and every gate none, so the clock
# tree's depth can never race a flop's data.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
model=$(ls "$root"/model/*.sv | grep -v '_tb\.sv$')
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s logic_power_tb -I "$root/model" -I "$root/tests/logic" -o "$run/logic_power_tb.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$run/routed/rx_logic_routed.v" $model "$root"/rtl/*.sv \
  "$root/flow/logic_power_tb.sv" > "$run/build.log" 2>&1 || { tail -n 20 "$run/build.log" >&2; fail "build failed"; }
vvp -n "$run/logic_power_tb.vvp" "${scenario[@]}" +window_words="$window_words" +vcd="$run/window.vcd" \
  > "$run/bench.log" 2>&1 || { tail -n 20 "$run/bench.log" >&2; fail "the simulation failed"; }
gzip -f "$run/window.vcd"

# POWER AT THE TYPICAL CORNER
FLOW_LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
FLOW_RESULTS=$run/routed \
POWER_VECTORLESS_REPORT=$run/power_vectorless.rpt POWER_REPORT=$run/power_vcd.rpt \
POWER_PROPAGATED_REPORT=$run/power_propagated.rpt \
POWER_VCD=$run/window.vcd.gz POWER_SCOPE=logic_power_tb/dut \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/logic_power.tcl" > "$run/sta.log" 2>&1 \
  || { tail -n 20 "$run/sta.log" >&2; fail "the power analysis failed"; }

# FIGURES
python3 "$root/tools/logic_power.py" --bench "$run/bench.log" --log "$run/sta.log" \
  --vectorless "$run/power_vectorless.rpt" --vcd "$run/power_vcd.rpt" --propagated "$run/power_propagated.rpt"
