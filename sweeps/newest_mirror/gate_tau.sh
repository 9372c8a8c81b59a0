#!/bin/sh
# usage: sh sweeps/newest_mirror/gate_tau.sh [newest_mirror|newest_mirror_wide], from the project's root
set -e
cell=${1:-newest_mirror}
units=8
[ "$cell" = newest_mirror_wide ] && units=16
work=$(mktemp -d)
for corner in "tt tt 27 1.8" "ss_cold ss -40 1.62" "ff_hot ff 85 1.98"; do
    set -- $corner
    for current in 5u 25u 55u; do
        sed -e "s/@PROCESS@/$2/" -e "s/@TEMP@/$3/" -e "s/@VDD@/$4/" -e "s/@CURRENT@/$current/" \
            -e "s/@UNITS@/$units/" -e "s#@CELL@#$PWD/sweeps/newest_mirror/$cell.spice#" \
            sweeps/newest_mirror/gate_tau.sp > "$work/gate.sp"
        echo "$cell $1 $current"

        # Run inside the scratch folder, where the model checker writes bsim4v5.out.
        (cd "$work" && ngspice -b gate.sp 2>&1) | grep -E '^(gate_pf|mirror_ms|follower_ms|tau_diode_ns|tau_driven_ns|cascode_margin_v|mirror_margin_v|cascode_margin_950mv_v) '
    done
done
rm -r "$work"
