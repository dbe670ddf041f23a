#!/bin/sh
# lfbias_dev.sh  runs lfbias_dev.sp over the corners
# ---------------------------------------------------------------------------
# Usage (from the repository root): sh benches/lfbias_dev.sh [corner ...]
# Corners: tt slow fast tt_m40 tt_125. Logs land in build/run_lfbias.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/run_lfbias"
mkdir -p "$run"
cp "$root/build/dev/spiceinit" "$run/.spiceinit"
corners=${*:-"tt slow fast tt_m40 tt_125"}

# netlist both blocks
mkdir -p "$HOME/.xschem" "$root/build/xschem"
for cell in lilac_bias lilac_lf; do
    (cd "$root" && xschem --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" -n -s -q -x \
        --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem "xschem/$cell.sch" >/dev/null)
done

for corner in $corners; do
    case $corner in
        tt_m40) header=tt;  temp=-40 ;;
        tt_125) header=tt;  temp=125 ;;
        *)      header=$corner; temp= ;;
    esac
    printf '.include ../dev/%s.spice\n' "$header" > "$run/corner.spice"
    [ -n "$temp" ] && printf '.temp %s\n' "$temp" >> "$run/corner.spice"
    (cd "$run" && /usr/bin/time -f "cpu %U s" ngspice -b "$root/benches/lfbias_dev.sp" \
        > "lfbias_$corner.log" 2>&1)
    cp "$run/lfbias_tran.txt" "$run/lfbias_tran_$corner.txt"
    echo "== $corner"
    grep -E '^(vref_op|v\(v_|t_start|vref|icp|ivco|immd|iob|vdiode|vlo|vmid|vhi|isupply|[a-z]+_2us|[a-z]+_ref|[a-z]+_err|isup_off|t_restart|z[0-9]|e[0-9]|pd1m|[a-z]+_pp|ron_|r[13]_value|c[123]_value|cpu)' \
        "$run/lfbias_$corner.log" | sed 's/  */ /g'
done
