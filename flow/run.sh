#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
base=ihp-sg13g2/oravel_seq/base
flow_home=${FLOW_HOME:-/opt/orfs/flow}

fail() {
  echo "flow: $1" >&2
  exit 1
}

# FLOW
rm -rf "$work/logs/$base" "$work/objects/$base" "$work/reports/$base" "$work/results/$base"
mkdir -p "$work" || fail "cannot make $work"
WORK_HOME=$work NUM_CORES=2 make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  > "$work/flow.log" 2>&1 || fail "ORFS stopped, see $work/flow.log"

# TIMING AFTER ROUTING
# The committed SDC is read again, so its derate holds whatever the flow wrote out.
cat > "$work/slack.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $work/results/$base/6_final.odb
read_sdc $root/flow/oravel_seq.sdc
read_spef $work/results/$base/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  puts "slack \$corner [sta::worst_slack -corner \$corner -max] [sta::worst_slack -corner \$corner -min]"
}
EOF
openroad -exit -no_init "$work/slack.tcl" > "$work/slack.log" 2>&1 || fail "timing stopped, see $work/slack.log"
slacks=$(awk '$1 == "slack" { print $2, $3, $4 }' "$work/slack.log")
[ "$(echo "$slacks" | wc -l)" -eq 2 ] || fail "no slack for both corners in $work/slack.log"
setup=$(echo "$slacks" | awk 'NR == 1 || $2 < worst { worst = $2 } END { printf "%.4f", worst }')
hold=$(echo "$slacks" | awk 'NR == 1 || $3 < worst { worst = $3 } END { printf "%.4f", worst }')

# POWER AT TT
# The typical corner at 1.2 V and 25 C from the routed parasitics, after ready: the inputs are
# static and the clock runs at 32.768 kHz. Once ready is high the clock may stop, which leaves
# the leakage alone.
cat > "$work/power.tcl" <<EOF
define_corners typ
read_liberty -corner typ $flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $work/results/$base/6_final.odb
read_sdc $root/flow/oravel_seq.sdc
read_spef $work/results/$base/6_final.spef
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0
report_power -corner typ
EOF
openroad -exit -no_init "$work/power.tcl" > "$work/power.log" 2>&1 || fail "power stopped, see $work/power.log"
power=$(bash "$root/flow/power_figures.sh" "$work/power.log") || fail "no power figures in $work/power.log"

# ROUTING VIOLATIONS
violations=$(grep -o 'Number of violations = [0-9]*' "$work/logs/$base/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$')
[ -n "$violations" ] || fail "no violation count in the detailed route log"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "$power"
