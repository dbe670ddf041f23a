#!/usr/bin/env tclsh
# ==============================================================================
# mmd_dev.tcl                    divider deck at one corner and input frequency
# ==============================================================================
# Usage from the repository root:
#   tclsh benches/mmd_dev.tcl ?corner? ?fin_hz? ?amp_v? ?ntap? ?ncyc? ?vcm_v? ?ten_s?
# The run folder is build/run_mmd_CORNER_FIN_AMP_NTAP_VCM.

source [file join [file dirname [info script]] dev_run.tcl]
source [file join [file dirname [info script]] mmd_dev_meas.tcl]
source [file join [file dirname [info script]] mmdmeas.tcl]

set names    {corner fin amp ntap ncyc vcm ten}
set defaults {tt 3.6e9 0.5 0 450 0.9 0.5e-9}
if {[llength $argv] > [llength $names]} {
    dev_run::fail "usage: mmd_dev.tcl ?corner? ?fin_hz? ?amp_v? ?ntap? ?ncyc? ?vcm_v? ?ten_s?"
}
lassign [concat $argv [lrange $defaults [llength $argv] end]] {*}$names
dev_run::check_corner $corner
foreach name [lrange $names 1 end] {
    if {![string is double -strict [set $name]]} {
        dev_run::fail "$name is not a number: \"[set $name]\""
    }
}
dev_run::prepare

# ------------------------------------------------------------------------------
# deck for this point
# ------------------------------------------------------------------------------
set tag ${corner}_${fin}_${amp}_${ntap}_$vcm
set folder [dev_run::run_folder run_mmd_$tag]
set lines {}
foreach line [split [dev_run::read_text [file join $dev_run::root benches mmd_dev.sp]] \n] {
    set line [regsub {^\.include \.\./dev/tt\.spice} $line ".include ../dev/$corner.spice"]
    foreach name {fin amp vcm ntap ncyc ten} {
        set line [regsub "^\\.param $name .*" $line [format ".param %-6s = %s" $name [set $name]]]
    }
    lappend lines $line
}
dev_run::write_text [file join $folder mmd_$tag.sp] [join $lines \n]

# ------------------------------------------------------------------------------
# run and count
# ------------------------------------------------------------------------------
lassign [dev_run::ngspice $folder mmd_$tag.sp mmd_$tag.log] ok cpu
puts [format "cpu %.1f s" $cpu]
if {!$ok} {
    dev_run::fail "ngspice failed, see [file join $folder mmd_$tag.log]"
}

set header [dev_run::read_text [file join $dev_run::root build dev $corner.spice]]
if {![regexp -line {^\.param vdd=(\S+)$} $header -> vdd]} {
    dev_run::fail "no vdd in the $corner header"
}
if {[catch {
    mmd_dev_meas::count [mmd_dev_meas::read_table [file join $folder mmd_dev.dat]] $vdd
} result]} {
    dev_run::fail $result
}

foreach cycle [dict get $result cycles] {
    lassign $cycle index start launch count ratio
    puts [format "%3d  fb %8.3f ns  P change %5s ns  count %2d  ratio %2d  %s" \
        $index [expr {$start * 1e9}] \
        [expr {$launch eq "" ? "nan" : [format %.2f [expr {$launch * 1e9}]]}] \
        $count $ratio [expr {$count == $ratio ? "ok" : "WRONG"}]]
}
puts [format "cycles %d  wrong %d  supply %.3f mA" [llength [dict get $result cycles]] \
    [dict get $result wrong] [expr {[dict get $result current] * 1e3}]]
puts [format "fb delay from input %.0f ps (in-Q1 %.0f, Q1-clk2 %.0f, clk2-mod1 %.0f, mod1-fb %.0f)" \
    {*}[lmap delay [dict get $result delays] {expr {$delay * 1e12}}]]

# start-up from the parked state
if {[catch {mmdmeas::settled_from [dict get $result cycles]} from]} {
    dev_run::fail $from
}
puts [format "counting right from %.2f ns, %.2f ns after en rises" \
    [expr {$from * 1e9}] [expr {($from - $ten) * 1e9}]]
