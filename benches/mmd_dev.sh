#!/bin/sh
# ------------------------------------------------------------------------------
# mmd_dev.sh      runs mmd_dev.sp at one corner and input frequency
# ------------------------------------------------------------------------------
# Usage (from the repository root):
#   sh benches/mmd_dev.sh corner fin_hz [amp_v] [ntap] [ncyc] [vcm_v]
set -e
corner=${1:-tt}
fin=${2:-3.6e9}
amp=${3:-0.5}
ntap=${4:-0}
ncyc=${5:-450}
vcm=${6:-0.9}
top=$(cd "$(dirname "$0")/.." && pwd)
run=$top/build/run_mmd
tag=${corner}_${fin}_${amp}_${ntap}_${vcm}

# netlist
mkdir -p "$HOME/.xschem" "$top/build/xschem" "$run"
cd "$top"
xschem --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" -n -s -q -x \
    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem xschem/lilac_mmd.sch >/dev/null 2>&1

# deck for this point
cd "$run"
cp "$top/build/dev/spiceinit" .spiceinit
sed -e "s#^\.include \.\./dev/tt\.spice#.include ../dev/$corner.spice#" \
    -e "s#^\.param fin .*#.param fin    = $fin#" \
    -e "s#^\.param amp .*#.param amp    = $amp#" \
    -e "s#^\.param vcm .*#.param vcm    = $vcm#" \
    -e "s#^\.param ntap .*#.param ntap   = $ntap#" \
    -e "s#^\.param ncyc .*#.param ncyc   = $ncyc#" \
    -e "s#mmd_dev\.dat#mmd_$tag.dat#" \
    "$top/benches/mmd_dev.sp" > "mmd_$tag.sp"
/usr/bin/time -f "cpu %U s" ngspice -b "mmd_$tag.sp" > "mmd_$tag.log" 2>&1 || true
grep -E "^cpu" "mmd_$tag.log" || true

# count input cycles between fb rising edges
vdd=$(sed -n 's/^\.param vdd=//p' "$top/build/dev/$corner.spice")
python3 - "mmd_$tag.dat" "$vdd" <<'PY'
import sys
import numpy as np

data = np.loadtxt(sys.argv[1], skiprows=1)
vdd = float(sys.argv[2])
t, vin, fb, idd = data[:, 0], data[:, 1], data[:, 2], data[:, 7]
code = (data[:, 3:7] > vdd / 2) @ np.array([8, 4, 2, 1])
q1, clk2, mod1 = data[:, 8], data[:, 9], data[:, 12]

def rising(x, level):
    i = np.where((x[:-1] < level) & (x[1:] >= level))[0]
    return t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])

def before(edges, when):
    return edges[edges < when][-1]

t_in = rising(vin, 0.0)
t_fb = rising(fb, vdd / 2)

# P captured at fb rise k sets the cycle from fb rise k+1 to k+2
wrong = 0
for k in range(2, len(t_fb) - 1):
    start, stop = t_fb[k], t_fb[k + 1]
    count = int(np.sum((t_in > start) & (t_in <= stop)))
    ratio = 16 + code[np.searchsorted(t, t_fb[k - 1]) - 1]
    i0 = np.searchsorted(t, start)
    moved = np.nonzero(code[i0:] != code[i0])[0]
    launch = t[i0 + moved[0]] - start if len(moved) else float('nan')
    flag = 'ok' if count == ratio else 'WRONG'
    wrong += count != ratio
    print('%3d  fb %8.3f ns  P change %5.2f ns  count %2d  ratio %2d  %s'
          % (k, start * 1e9, launch * 1e9, count, ratio, flag))

# fb delay from the input edge, traced back through Q1, clk2 and mod1
t_q1, t_clk2, t_mod1 = rising(q1, 0.0), rising(clk2, vdd / 2), rising(mod1, vdd / 2)
lags = []
for tf in t_fb[2:]:
    a = before(t_mod1, tf); b = before(t_clk2, a); c = before(t_q1, b); d = before(t_in, c)
    lags.append((tf - d, c - d, b - c, a - b, tf - a))
lag = np.mean(lags, axis=0) * 1e12
window = (t >= t_fb[2]) & (t <= t_fb[-1])
current = -np.trapezoid(idd[window], t[window]) / (t_fb[-1] - t_fb[2])
print('cycles %d  wrong %d  supply %.3f mA' % (len(t_fb) - 3, wrong, current * 1e3))
print('fb delay from input %.0f ps (in-Q1 %.0f, Q1-clk2 %.0f, clk2-mod1 %.0f, mod1-fb %.0f)' % tuple(lag))
PY
