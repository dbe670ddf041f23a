#!/usr/bin/env tclsh
# ==============================================================================
# lfbias_dev.tcl                 bias generator and loop filter over corners
# ==============================================================================
# Usage from the repository root: tclsh benches/lfbias_dev.tcl ?corner ...?
# Corners: tt slow fast tt_m40 tt_125 slow_m40 fast_125 (all when none is
# given). Each corner runs in build/run_lfbias_CORNER.

source [file join [file dirname [info script]] dev_run.tcl]

# corner: header and temperature, empty for the header's own
set settings {
    tt       {tt   {}}
    slow     {slow {}}
    fast     {fast {}}
    tt_m40   {tt   -40}
    tt_125   {tt   125}
    slow_m40 {slow -40}
    fast_125 {fast 125}
}
set pattern {^(vref_op|v\(v_|t_start|vref|icp|ivco|immd|iob|vdiode|vlo|vmid|vhi|isupply|[a-z]+_2us|[a-z]+_ref|[a-z]+_err|isup_off|t_restart|z[0-9]|e[0-9]|pd1m|[a-z]+_pp|ron_|r[13]_value|c[123]_value)}

set corners [expr {[llength $argv] ? $argv : [dict keys $settings]}]
foreach corner $corners {
    if {![dict exists $settings $corner]} {
        dev_run::fail "unknown corner \"$corner\", expected one of [dict keys $settings]"
    }
}
dev_run::prepare
set deck [file join $dev_run::root benches lfbias_dev.sp]
set failures 0

foreach corner $corners {
    lassign [dict get $settings $corner] header temp
    set folder [dev_run::run_folder run_lfbias_$corner]
    set text ".include ../dev/$header.spice\n"
    if {$temp ne ""} {
        append text ".temp $temp\n"
    }
    dev_run::write_text [file join $folder corner.spice] $text
    lassign [dev_run::ngspice $folder $deck lfbias.log] ok cpu

    puts "== $corner"
    foreach line [dev_run::grep [dev_run::read_text [file join $folder lfbias.log]] $pattern] {
        puts [regsub -all { +} $line " "]
    }
    puts [format "cpu %.1f s" $cpu]
    if {!$ok} {
        incr failures
        puts "failed, see [file join $folder lfbias.log]"
    }
}

if {$failures > 0} {
    dev_run::fail "$failures runs failed"
}
