#!/usr/bin/env bash
# Prints the sequencer's power figures from an OpenSTA power report (report_power).
set -u
log=${1:-}
[ -r "$log" ] || { echo "power: cannot read '$log'" >&2; exit 1; }
totals=$(awk '$1 == "Total" && NF >= 5 { print $4, $5 }' "$log")
number='[0-9.]+([eE][-+]?[0-9]+)?'
[[ $totals =~ ^$number\ $number$ ]] || { echo "power: no single total in $log" >&2; exit 1; }
echo "$totals" | awk '{ printf "logic_power_nw = %.3f\nlogic_leakage_nw = %.3f\n", $2 * 1e9, $1 * 1e9 }'
