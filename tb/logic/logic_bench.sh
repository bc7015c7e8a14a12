#!/bin/sh
# run from the project's root
set -u

root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir" || exit 1
sources="$root/rtl/hcg_ctrl.sv $root/rtl/hcg_seq.sv $root/rtl/hcg_fd.sv $root/rtl/hcg_sar.sv $root/rtl/hcg_pi.sv
         $root/rtl/hcg_lock.sv $root/rtl/hcg_regs.sv $root/rtl/hcg_dcc.sv $root/rtl/hcg_cosim.sv"

# build
for bench in hcg_ctrl_tb hcg_reset_tb; do
  if ! iverilog -g2012 -o "$dir/$bench.vvp" "$root/tb/logic/$bench.sv" $sources > "$dir/$bench.build.log" 2>&1; then
    cat "$dir/$bench.build.log" >&2
    echo "$bench did not build" >&2
    exit 1
  fi
done

# run, both before any verdict
start=$(date +%s)
vvp -n "$dir/hcg_ctrl_tb.vvp" > "$dir/hcg_ctrl_tb.log" 2>&1
status_logic=$?
vvp -n "$dir/hcg_reset_tb.vvp" > "$dir/hcg_reset_tb.log" 2>&1
status_reset=$?
end=$(date +%s)

grep "^FAIL\|^MISS" "$dir/hcg_ctrl_tb.log" "$dir/hcg_reset_tb.log" >&2
logic_result=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$dir/hcg_ctrl_tb.log" | tail -1)
missed=$(sed -n 's/^listed_misses = \([0-9][0-9]*\)$/\1/p' "$dir/hcg_ctrl_tb.log" | tail -1)
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$dir/hcg_reset_tb.log" | tail -1)
worst=$(sed -n 's/^worst cold start \([0-9.]*\) us$/\1/p' "$dir/hcg_ctrl_tb.log" | tail -1)

if [ $status_logic -ne 0 ] || [ -z "$logic_result" ] || [ -z "$missed" ]; then
  echo "the logic bench did not finish, see $dir/hcg_ctrl_tb.log" >&2
  exit 1
fi
if [ $status_reset -ne 0 ] || [ -z "$unknowns" ]; then
  echo "the reset test did not finish, see $dir/hcg_reset_tb.log" >&2
  exit 1
fi

# a listed miss is still a failed check here
echo "checks = $(echo "$logic_result" | awk -v m="$missed" '{print $1 + $3 + m}')"
echo "failures = $(echo "$logic_result" | awk -v m="$missed" '{print $3 + m}')"
echo "listed_misses = $missed"
echo "reset_unknowns = $unknowns"
[ -n "$worst" ] && echo "cold_start_us_max = $worst"
echo "logic bench and reset test ran in $((end - start)) s" >&2
exit 0
