#!/usr/bin/env tclsh
# ==============================================================================
# force_dev.tcl                  forced vctrl for every code and detector case
# ==============================================================================
# Usage from the repository root: tclsh benches/force_dev.tcl ?corner ...?
# A run takes about 3 CPU minutes at tt, so FORCE_CODES (default "1 2 3") can
# trim a corner. Each run has its own folder build/run_force_CORNER_CODE_CASE,
# and the table of a corner goes to build/force_CORNER.txt.

source [file join [file dirname [info script]] dev_run.tcl]

# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------
# code: label, target, start voltage and the bias output it is forced to
set codes {
    1 {01 0.5 1.3 v_lo_avg}
    2 {10 0.9 0.5 v_mid_avg}
    3 {11 1.3 0.5 v_hi_avg}
}
# detector case: enable and divider clock
set detector_cases {
    off      {0 98e6}
    ref_fast {1 98e6}
    fb_fast  {1 102e6}
}

set corners [expr {[llength $argv] ? $argv : {tt}}]
set selected [expr {[info exists env(FORCE_CODES)] ? $env(FORCE_CODES) : {1 2 3}}]
foreach corner $corners {
    dev_run::check_corner $corner
}
foreach code $selected {
    if {![dict exists $codes $code]} {
        dev_run::fail "unknown force code \"$code\", expected 1, 2 or 3"
    }
}
dev_run::prepare
set deck [file join $dev_run::root benches force_dev.sp]
set failures 0

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
foreach corner $corners {
    set rows [list \
        "force_dev.sp, corner $corner, blocks from the schematic netlists in build/xschem" \
        "Reference 100 MHz, pump code 32, force switches closed at 20 ns." "" \
        [format "%-4s %-6s %-6s %-9s %-6s %-7s %-8s %-8s %-9s %-8s %-8s %-8s %-8s %-6s" \
            code target vstart case pfd_en f_fb vctrl err vctrl_avg err_avg vref_avg \
            ripple icp_avg cpu]]
    set total 0.0

    foreach code $selected {
        lassign [dict get $codes $code] label target vstart reference
        dict for {name setting} $detector_cases {
            lassign $setting enable f_fb
            set folder [dev_run::run_folder run_force_${corner}_${code}_$name]
            dev_run::write_text [file join $folder case.spice] \
                ".include ../dev/$corner.spice\n.param code=$code vstart=$vstart pfd_en=$enable f_fb=$f_fb\n"
            lassign [dev_run::ngspice $folder $deck force.log] ok cpu
            set total [expr {$total + $cpu}]
            set log [dev_run::read_text [file join $folder force.log]]

            set figures {}
            foreach key [list vctrl_2us vctrl_avg $reference vctrl_pp icp_avg] {
                lappend figures [dev_run::value $log $key]
            }
            lassign $figures vctrl average vref ripple icp
            if {!$ok || "" in $figures} {
                incr failures
                lappend rows [format "%-4s %-6s %-6s %-9s %-6s %-7g failed, see %s" \
                    $label $target $vstart $name $enable [expr {$f_fb / 1e6}] \
                    [file join $folder force.log]]
                continue
            }
            lappend rows [format "%-4s %-6s %-6s %-9s %-6s %-7g %-8.4f %-+8.1f %-9.4f %-+8.1f %-8.4f %-8.1f %-+8.1f %-6.1f" \
                $label $target $vstart $name $enable [expr {$f_fb / 1e6}] \
                $vctrl [expr {($vctrl - $target) * 1e3}] \
                $average [expr {($average - $target) * 1e3}] \
                $vref [expr {$ripple * 1e3}] [expr {$icp * 1e6}] $cpu]
        }
    }

    lappend rows "" \
        "vctrl is sampled 2 us after the switch closes, the averages and the ripple" \
        "cover the 100 ns before that. err and err_avg are in mV from the target," \
        "vref_avg is the bias output in V, ripple is peak to peak in mV, icp_avg is" \
        "the pump current into vctrl in uA, f_fb is in MHz and cpu in seconds." \
        [format "cpu %.1f s" $total]
    set table [join $rows \n]
    dev_run::write_text [file join $dev_run::root build force_$corner.txt] "$table\n"
    puts $table
}

if {$failures > 0} {
    dev_run::fail "$failures runs failed"
}
