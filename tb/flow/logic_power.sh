#!/bin/sh
# run from the project's root: FLOW_RUN=<flow-run folder> POWER_RUN=<work folder> tb/flow/logic_power.sh
set -u

root=$(pwd)
fail() {
  echo "error: $*" >&2
  exit 1
}

[ -n "${FLOW_RUN:-}" ] || fail "FLOW_RUN is not set (a folder written by make flow-run)"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
run=${POWER_RUN:-$root/build/logic-power}
cycles=${POWER_CYCLES:-2000}
results=$FLOW_RUN/orfs/results/asap7/hcg_ctrl/base
models=$FLOW_HOME/platforms/asap7/verilog/stdcell

for tool in iverilog vvp openroad; do
  command -v $tool > /dev/null || fail "$tool is not on the PATH"
done
for file in 6_final.v 6_final.odb 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || fail "missing $results/$file"
done
for group in AO INVBUF OA SEQ SIMPLE; do
  ls "$models"/asap7sc7p5t_${group}_RVT_TT_*.v > /dev/null 2>&1 || fail "no $group cell models in $models"
done

mkdir -p "$run/flow" "$run/cells" "$run/sta" || exit 1
rm -f "$run"/*.vcd "$run"/*.trace "$run"/*.vvp "$run"/sta/*.rpt

step_start=$(date +%s)
step_done() {
  now=$(date +%s)
  echo "$1 took $((now - step_start)) s" >&2
  step_start=$now
}

# flow results, copied so that the flow's own folder is only read
cp "$results"/6_final.v "$results"/6_final.odb "$results"/6_final.sdc "$results"/6_final.spef "$run/flow/" || exit 1

# The kit ships Verilog models of the RVT cells only. The SLVT cells have the same
# functions, so the models are copied with the cell suffix _R renamed to _SL.
for model in "$models"/asap7sc7p5t_*_RVT_TT_*.v; do
  sed 's/_ASAP7_75t_R\b/_ASAP7_75t_SL/g' "$model" > "$run/cells/$(basename "$model")" || exit 1
done
step_done "copies"

# build
sources=$(ls "$root"/rtl/*.sv | grep -v '/hcg_cosim\.sv$')
iverilog -g2012 -o "$run/rtl.vvp" "$root/tb/flow/power_tb.sv" $sources > "$run/rtl.build.log" 2>&1 ||
  { cat "$run/rtl.build.log" >&2; fail "the RTL testbench did not build"; }
iverilog -g2012 -o "$run/gate.vvp" "$root/tb/flow/power_tb.sv" "$run/flow/6_final.v" "$run"/cells/*.v \
  > "$run/gate.build.log" 2>&1 ||
  { cat "$run/gate.build.log" >&2; fail "the netlist testbench did not build"; }
step_done "build"

# the RTL first, as the reference trace of the ports
(cd "$run" && vvp -n rtl.vvp +trace=rtl.trace +vcd=rtl.vcd +cycles=$cycles > rtl.log 2>&1) ||
  { tail "$run/rtl.log" >&2; fail "the RTL simulation failed"; }
grep -q "^power_tb done$" "$run/rtl.log" || fail "the RTL simulation did not finish, see $run/rtl.log"
step_done "RTL simulation"

(cd "$run" && vvp -n gate.vvp +trace=gate.trace +vcd=gate.vcd +cycles=$cycles > gate.log 2>&1) ||
  { tail "$run/gate.log" >&2; fail "the netlist simulation failed"; }
grep -q "^power_tb done$" "$run/gate.log" || fail "the netlist simulation did not finish, see $run/gate.log"
step_done "netlist simulation"

# A zero-delay netlist can race in its clock tree, so its ports must follow the RTL
# cycle for cycle before its activity is used.
cmp -s "$run/rtl.trace" "$run/gate.trace" ||
  fail "the netlist's ports differ from the RTL's, compare $run/rtl.trace and $run/gate.trace"

# power at the slow, typical and fast corners
FLOW_RESULTS=$run/flow POWER_VCD=$run/gate.vcd POWER_DIR=$run/sta \
  openroad -no_init -no_splash -exit "$root/tb/flow/power.tcl" > "$run/sta.log" 2>&1 ||
  { grep -v "STA-1212" "$run/sta.log" | tail >&2; fail "openroad failed, see $run/sta.log"; }
step_done "power report"

figures=""
for corner in slow typical fast; do
  for kind in power dynamic leakage; do
    line=$(grep -E "^logic_${kind}_${corner}_mw = [0-9.eE+-]+$" "$run/sta.log" | tail -1)
    [ -n "$line" ] || fail "no logic_${kind}_${corner}_mw in $run/sta.log"
    figures="$figures$line
"
  done
done
grep -q "^unannotated *0$" "$run/sta/annotation.rpt" ||
  fail "pins without activity from the VCD, see $run/sta/annotation.rpt"

for name in lock_cycles window_cycles window_locked_cycles; do
  grep "^$name = " "$run/gate.log" || fail "no $name in $run/gate.log"
done
sed -n '/^corner  *group/,/^fast  *Total/p' "$run/sta.log" >&2
printf "%s" "$figures"
exit 0
