#!/bin/sh
# Sequencer reset test in Icarus (RTL and routed netlist) and the self-checking bench around the model
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
bench=${LOGIC_BENCH:-$root/build/logic/logic_bench}
netlist=${FLOW_NETLIST:-$root/build/flow/results/sky130hd/trim_sequencer/base/6_final.v}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

# figure NAME FILE: the last "NAME = integer" line of FILE, or a failed run
figure() {
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -1)
  [ -n "$value" ] || { echo "Error: no $1 in $2" >&2; tail -5 "$2" >&2; exit 1; }
  echo "$value"
}

# reset test
# The testbench ends with $fatal when it counts a failure, so its exit status is not the test.
# Its figures are.
[ -f "$netlist" ] || { echo "Error: no routed netlist $netlist, run make flow first" >&2; exit 1; }
iverilog -g2012 -o "$out/reset_rtl.vvp" -s trim_sequencer_tb "$root/rtl/trim_sequencer.sv" \
  "$root/tb/trim_sequencer_tb.sv"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/reset_gates.vvp" -s trim_sequencer_tb \
  "$root/tb/trim_sequencer_tb.sv" "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$out/reset_rtl.vvp" > "$out/reset_rtl.log" 2>&1 || true
vvp -n "$out/reset_gates.vvp" > "$out/reset_gates.log" 2>&1 || true

# A failed figure ends the script only from an assignment, not from inside an echo.
unknowns_rtl=$(figure reset_unknowns "$out/reset_rtl.log")
unknowns_gates=$(figure reset_unknowns "$out/reset_gates.log")
failures_rtl=$(figure failures "$out/reset_rtl.log")
failures_gates=$(figure failures "$out/reset_gates.log")
echo "reset_unknowns_rtl = $unknowns_rtl"
echo "reset_unknowns_gates = $unknowns_gates"
echo "reset_unknowns = $((unknowns_rtl + unknowns_gates))"
echo "sequencer_tb_failures_rtl = $failures_rtl"
echo "sequencer_tb_failures_gates = $failures_gates"

# self-checking bench around the model
# A bitstream that ignores pol reads 1 - mu where mu is due, which shows only away from
# mu = 0.5, so the filter spacing is set to 31 um (58.8 deg and mu = 0.80 at 27 C).
[ -x "$bench" ] || { echo "Error: no model bench $bench, run make logic-bench first" >&2; exit 1; }
status=0
"$bench" +params="$root/tests/cases/logic_bench_params.txt" +spacing=31e-6 > "$out/logic_bench.log" 2>&1 \
  || status=$?
if [ "$status" -ne 0 ]; then
  tail -20 "$out/logic_bench.log"
  echo "Error: the model bench stopped with status $status" >&2
  exit 1
fi
checks=$(figure checks "$out/logic_bench.log")
failures=$(figure failures "$out/logic_bench.log")
grep "^FAIL" "$out/logic_bench.log" | head -20 || true
echo "logic_checks = $checks"
echo "failures = $failures"
