#!/usr/bin/env tclsh
# ==============================================================================
# pfdcp_dev.tcl                  detector and pump bench at one corner
# ==============================================================================
# Usage from the repository root: tclsh benches/pfdcp_dev.tcl ?corner? ?mode?
#   mode 0   up and down currents at codes 8, 32, 63, vctrl 0.4 V to vdd - 0.4 V
#   mode 1   charge a cycle against phase error, overlap, reset delay, ref to
#            ref_clk delay, supply currents, en low with vctrl held
#   mode 2   ref leading by 1 ns into the loop filter
# Mode 1 takes about 260 CPU seconds at tt, modes 0 and 2 about a minute.
# The run folder is build/run_pfdcp_CORNER_modeMODE.

source [file join [file dirname [info script]] dev_run.tcl]

set pattern {^(code |CHARGE|ENOFF|[a-z_]+-[a-z_]+ =|(up|dn)_[rf] =|ipfd =|icp =|icp_idle =|dum[a-z]+ =|static|\(q6|vc6 =|[0-9]+\t)}

if {[llength $argv] > 2} {
    dev_run::fail "usage: pfdcp_dev.tcl ?corner? ?mode?"
}
lassign [concat $argv [lrange {tt 1} [llength $argv] end]] corner mode
dev_run::check_corner $corner
if {$mode ni {0 1 2}} {
    dev_run::fail "unknown mode \"$mode\", expected 0, 1 or 2"
}
dev_run::prepare

# ------------------------------------------------------------------------------
# deck of this corner and mode
# ------------------------------------------------------------------------------
# Lines tagged *[n,...] belong to the listed modes and are uncommented here,
# because a netlist .if breaks the kit's parameter set in this ngspice.
set lines {}
foreach line [split [dev_run::read_text [file join $dev_run::root benches pfdcp_dev.sp]] \n] {
    set line [regsub {^\.include build/} $line ".include $dev_run::root/build/"]
    set line [string map [list CORNER $corner] $line]
    set line [regsub {^\.param mode  = 1} $line ".param mode  = $mode"]
    if {[regexp {^\*\[([0-9,]+)\] (.*)$} $line -> tags rest] && $mode in [split $tags ,]} {
        set line $rest
    }
    lappend lines $line
}
set folder [dev_run::run_folder run_pfdcp_${corner}_mode$mode]
dev_run::write_text [file join $folder pfdcp_mode$mode.sp] [join $lines \n]

# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
lassign [dev_run::ngspice $folder pfdcp_mode$mode.sp pfdcp_mode$mode.log] ok cpu
foreach line [dev_run::grep [dev_run::read_text [file join $folder pfdcp_mode$mode.log]] $pattern] {
    puts $line
}
puts [format "cpu %.1f s" $cpu]
if {!$ok} {
    dev_run::fail "ngspice failed, see [file join $folder pfdcp_mode$mode.log]"
}
