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

for tool in iverilog vvp openroad awk cmp; do
  command -v $tool > /dev/null || fail "$tool is not on the PATH"
done
for file in 6_final.v 6_final.odb 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || fail "missing $results/$file"
done
for group in AO INVBUF OA SEQ SIMPLE; do
  ls "$models"/asap7sc7p5t_${group}_RVT_TT_*.v > /dev/null 2>&1 || fail "no $group cell models in $models"
done

mkdir -p "$run/flow" "$run/cells" "$run/sta" || exit 1
rm -f "$run"/*.vcd "$run"/*.trace "$run"/*.vvp "$run"/*.sdf "$run"/*.log "$run"/sta/*.rpt

step_start=$(date +%s)
step_done() {
  now=$(date +%s)
  echo "$1 took $((now - step_start)) s" >&2
  step_start=$now
}

# flow results, copied so that the flow's own folder is only read
cp "$results"/6_final.v "$results"/6_final.odb "$results"/6_final.sdc "$results"/6_final.spef "$run/flow/" || exit 1

# The kit ships Verilog models of the RVT cells only. The SLVT cells have the same
# functions, so the models are copied with the cell suffix _R renamed to _SL. Their
# precision goes from 10 ps to 1 ps so that the timed run keeps its delays.
for model in "$models"/asap7sc7p5t_*_RVT_TT_*.v; do
  sed -e 's/_ASAP7_75t_R\b/_ASAP7_75t_SL/g' -e 's#^`timescale 1ns/10ps#`timescale 1ns/1ps#' "$model" \
    > "$run/cells/$(basename "$model")" || exit 1
done
step_done "copies"

# build
# The testbench goes first: the netlist has no timescale of its own and takes the
# testbench's, which the wire delays would be read in.
sources=$(ls "$root"/rtl/*.sv | grep -v '/hcg_cosim\.sv$')
iverilog -g2012 -o "$run/rtl.vvp" "$root/tb/flow/power_tb.sv" $sources > "$run/rtl.build.log" 2>&1 ||
  { cat "$run/rtl.build.log" >&2; fail "the RTL testbench did not build"; }
iverilog -g2012 -o "$run/gate.vvp" "$root/tb/flow/power_tb.sv" "$run/flow/6_final.v" "$run"/cells/*.v \
  > "$run/gate.build.log" 2>&1 ||
  { cat "$run/gate.build.log" >&2; fail "the netlist testbench did not build"; }
iverilog -g2012 -gspecify -o "$run/timed.vvp" "$root/tb/flow/power_tb.sv" "$run/flow/6_final.v" "$run"/cells/*.v \
  > "$run/timed.build.log" 2>&1 ||
  { cat "$run/timed.build.log" >&2; fail "the timed netlist testbench did not build"; }
step_done "build"

# one simulation: name, then plusargs
simulate() {
  name=$1
  shift
  (cd "$run" && vvp -n $name.vvp +trace=$name.trace +vcd=$name.vcd +cycles=$cycles "$@" > $name.log 2>&1) ||
    { tail "$run/$name.log" >&2; fail "the $name simulation failed"; }
  grep -q "^power_tb done$" "$run/$name.log" || fail "the $name simulation did not finish, see $run/$name.log"
  if [ "$name" != rtl ]; then
    # A netlist can race in its clock tree or miss a path, so its ports must follow
    # the RTL cycle for cycle before its activity is used.
    cmp -s "$run/rtl.trace" "$run/$name.trace" ||
      fail "the $name netlist's ports differ from the RTL's, compare $run/rtl.trace and $run/$name.trace"
  fi
}

# openroad with power.tcl: log name, then settings
power() {
  log=$1
  shift
  env FLOW_RESULTS="$run/flow" POWER_DIR="$run/sta" "$@" \
    openroad -no_init -no_splash -exit "$root/tb/flow/power.tcl" > "$run/$log.log" 2>&1 ||
    { grep -v "STA-1212" "$run/$log.log" | tail >&2; fail "openroad failed, see $run/$log.log"; }
}

# zero-delay run, read at every corner
simulate rtl
step_done "RTL simulation"
simulate gate
step_done "zero-delay netlist simulation"
power sta_gate POWER_VCD="$run/gate.vcd"
step_done "power from the zero-delay run"

# timed run at the typical corner, for the glitches that a zero-delay run cannot show
power sta_sdf POWER_SDF="$run/typical_sta.sdf"
awk -f "$root/tb/flow/sdf_icarus.awk" "$run/typical_sta.sdf" > "$run/typical.sdf" || exit 1
step_done "delays"
simulate timed +sdf=typical.sdf
# Icarus reports each flop whose name holds an escaped dot as not found at the dot,
# then finds it under its whole name. Any other SDF message stops the run.
if grep -a "SDF" "$run/timed.log" | grep -a -v -q "^SDF ERROR: typical.sdf:[0-9]*: Cannot find [^ ]* in scope power_tb.dut.$"; then
  fail "the delays were not all read, see $run/timed.log"
fi
step_done "timed netlist simulation"
power sta_timed POWER_VCD="$run/timed.vcd" POWER_CORNERS=typical POWER_LABEL=timed
step_done "power from the timed run"

# figures
figures=""
for entry in gate:slow gate:typical gate:fast timed:typical_timed; do
  log=sta_${entry%%:*}
  corner=${entry#*:}
  for kind in power dynamic leakage; do
    line=$(grep -E "^logic_${kind}_${corner}_mw = [0-9.eE+-]+$" "$run/$log.log" | tail -1)
    [ -n "$line" ] || fail "no logic_${kind}_${corner}_mw in $run/$log.log"
    figures="$figures$line
"
  done
done
for report in annotation annotation_timed; do
  grep -q "^unannotated *0$" "$run/sta/$report.rpt" ||
    fail "pins without activity from the VCD, see $run/sta/$report.rpt"
done

for name in lock_cycles window_cycles window_locked_cycles; do
  grep "^$name = " "$run/gate.log" || fail "no $name in $run/gate.log"
done
for log in sta_gate sta_timed; do
  grep -E "^(corner|slow|typical|fast) " "$run/$log.log" >&2
done
printf "%s" "$figures"
exit 0
