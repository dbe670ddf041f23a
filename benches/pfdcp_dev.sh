#!/bin/sh
#------------------------------------------------------------------------------
# pfdcp_dev.sh    run the detector and pump bench at one corner
#------------------------------------------------------------------------------
# usage: benches/pfdcp_dev.sh [tt|slow|fast] [mode]
#
# Netlist both blocks first (make, or xschem as in the Makefile), then run
# from anywhere inside the repository. Results go to build/run_pfdcp/<corner>.
#
#   mode 0   up and down currents at codes 8, 32, 63, vctrl 0.4 V to vdd-0.4 V
#   mode 1   charge per cycle against phase error, overlap, reset delay,
#            ref to ref_clk delay, supply currents, en low (vctrl held)
#   mode 2   ref leading by 1 ns into the loop filter
#
# Mode 1 takes about 260 CPU seconds at tt, modes 0 and 2 about a minute.
set -e
corner=${1:-tt}
mode=${2:-1}
root=$(git rev-parse --show-toplevel)
run=$root/build/run_pfdcp/$corner
mkdir -p "$run"
cp "$root/build/dev/spiceinit" "$run/.spiceinit"

# corner header, absolute includes and the lines of this mode
sed -e "s#^\.include build/#.include $root/build/#" \
    -e "s#CORNER#$corner#" \
    -e "s#^\.param mode  = 1#.param mode  = $mode#" \
    -E -e "s#^\*\[([0-9],)*$mode(,[0-9])*\] ##" \
    "$root/benches/pfdcp_dev.sp" > "$run/pfdcp_mode$mode.sp"

cd "$run"
ngspice -b "pfdcp_mode$mode.sp" > "pfdcp_mode$mode.log" 2>&1
grep -E "^(code |CHARGE|ENOFF|[a-z_]+-[a-z_]+ =|(up|dn)_[rf] =|ipfd =|icp =|icp_idle =|dum[a-z]+ =|static|\(q6|vc6 =|[0-9]+	)" \
    "pfdcp_mode$mode.log" || true
