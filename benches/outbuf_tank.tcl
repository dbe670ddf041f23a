#!/usr/bin/env tclsh
# ==============================================================================
# outbuf_tank.tcl                tank terms at a development corner
# ==============================================================================
# Usage from the repository root: tclsh benches/outbuf_tank.tcl ?corner?
# ?temperature? The run folder is build/run_outbuf_tank_CORNER.

source [file join [file dirname [info script]] dev_run.tcl]
source [file join [file dirname [info script]] tank_terms.tcl]

if {[llength $argv] > 2} {
    dev_run::fail "usage: outbuf_tank.tcl ?corner? ?temperature?"
}
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
dev_run::check_corner $corner
dev_run::prepare

set header [file join $dev_run::root build dev $corner.spice]
set text [dev_run::read_text $header]
if {![regexp -line {^\.param vdd=(\S+)$} $text -> vdd] || ![regexp -line {^\.temp (\S+)$} $text -> temp]} {
    dev_run::fail "no vdd or temperature in the $corner header"
}
if {[llength $argv] == 2} {
    set temp [lindex $argv 1]
}

# The block netlists in one file, as the sign-off run gives them
set folder [dev_run::run_folder run_outbuf_tank_$corner]
set netlist [file join $folder cells.spice]
set cells {}
foreach cell {lilac_vco lilac_bias lilac_lf lilac_mmd lilac_outbuf} {
    append cells [dev_run::read_text [file join $dev_run::root build xschem $cell.spice]] \n
}
dev_run::write_text $netlist $cells

set start [clock milliseconds]
if {[catch {tank_terms::run $folder $header $netlist $vdd $temp} result]} {
    dev_run::fail $result
}
puts "probes [dict get $result probes]"
puts [format "band %d, vtune %s V, common mode %.4f V, vref %.4f V" [dict get $result band] \
    [dict get $result vtune] [dict get $result common_mode] [dict get $result vref]]
puts [format "oscillator %.4f GHz, drift %.0f ppm over the measured periods" \
    [expr {[dict get $result frequency] / 1e9}] [dict get $result drift_ppm]]
puts "tank terms $corner {[dict get $result terms]}"
puts [format "cpu_s = %.1f" [dict get $result cpu]]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $start) / 1000.0}]]
