#!/bin/sh
# force_dev.sh  runs force_dev.sp for every force code and detector case
# ---------------------------------------------------------------------------
# Usage (from the repository root): sh benches/force_dev.sh [corner ...]
# Corners: tt slow fast (tt when none is given). Tables land in
# build/run_force/force_<corner>.txt, logs beside them. Each run takes about
# 3 min of CPU at tt, so FORCE_CODES (default "1 2 3") can trim a corner.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/run_force"
mkdir -p "$run"

# netlists and headers
[ -d "$root/build/xschem" ] || (cd "$root" && make netlists)
[ -d "$root/build/dev" ]    || (cd "$root" && make dev)
cp "$root/build/dev/spiceinit" "$run/.spiceinit"
corners=${*:-tt}

# cases as name:enable:divider clock
cases="off:0:98e6 ref_fast:1:98e6 fb_fast:1:102e6"

value() { awk -v key="$1" '$1 == key && $2 == "=" { print $3; exit }' "$2"; }

for corner in $corners; do
    table="$run/force_$corner.txt"
    {
        echo "force_dev.sp, corner $corner, blocks from the schematic netlists in build/xschem"
        echo "Reference 100 MHz, pump code 32, force switches closed at 20 ns."
        echo
        printf '%-4s %-6s %-6s %-9s %-6s %-7s %-8s %-8s %-9s %-8s %-8s %-8s %-8s\n' \
            code target vstart case pfd_en f_fb vctrl err vctrl_avg err_avg vref_avg ripple icp_avg
    } > "$table"
    total=0

    for code in ${FORCE_CODES:-1 2 3}; do
        case $code in
            1) target=0.5; vstart=1.3; ref=v_lo_avg  ;;
            2) target=0.9; vstart=0.5; ref=v_mid_avg ;;
            3) target=1.3; vstart=0.5; ref=v_hi_avg  ;;
        esac

        for entry in $cases; do
            name=${entry%%:*}
            rest=${entry#*:}
            enable=${rest%%:*}
            f_fb=${rest#*:}
            log="$run/force_${corner}_${code}_${name}.log"
            {
                printf '.include ../dev/%s.spice\n' "$corner"
                printf '.param code=%s vstart=%s pfd_en=%s f_fb=%s\n' "$code" "$vstart" "$enable" "$f_fb"
            } > "$run/case.spice"
            (cd "$run" && /usr/bin/time -f "cpu %U" ngspice -b "$root/benches/force_dev.sp" > "$log" 2>&1) || true
            [ -f "$run/force_tran.txt" ] && mv "$run/force_tran.txt" "$run/force_tran_${corner}_${code}_${name}.txt"

            vctrl=$(value vctrl_2us "$log")
            average=$(value vctrl_avg "$log")
            ripple=$(value vctrl_pp "$log")
            vref=$(value "$ref" "$log")
            icp=$(value icp_avg "$log")
            cpu=$(awk '$1 == "cpu" { print $2 }' "$log")
            total=$(awk -v a="$total" -v b="${cpu:-0}" 'BEGIN { print a + b }')
            if [ -z "$vctrl" ]; then
                printf '%-4s %-6s %-6s %-9s %-6s %-7s failed, see %s\n' \
                    "$code" "$target" "$vstart" "$name" "$enable" "$f_fb" "$(basename "$log")" >> "$table"
                continue
            fi
            awk -v c="$code" -v t="$target" -v s="$vstart" -v n="$name" -v e="$enable" -v f="$f_fb" \
                -v v="$vctrl" -v a="$average" -v r="$vref" -v p="$ripple" -v i="$icp" 'BEGIN {
                label = (c == 1) ? "01" : ((c == 2) ? "10" : "11")
                printf "%-4s %-6s %-6s %-9s %-6s %-7g %-8.4f %-+8.1f %-9.4f %-+8.1f %-8.4f %-8.1f %-+8.1f\n",
                    label, t, s, n, e, f / 1e6, v, (v - t) * 1000, a, (a - t) * 1000, r, p * 1000, i * 1e6 }' >> "$table"
        done
    done

    {
        echo
        echo "vctrl is sampled 2 us after the switch closes, the averages and the ripple"
        echo "cover the 100 ns before that. err and err_avg are in mV from the target,"
        echo "vref_avg is the bias output in V, ripple is peak to peak in mV, icp_avg is"
        echo "the pump current into vctrl in uA and f_fb is in MHz."
        echo "cpu $total s"
    } >> "$table"
    cat "$table"
done
