#!/usr/bin/env tclsh
# ==============================================================================
# plot_tuning.tcl                oscillator tuning curves to a PNG
# ==============================================================================
# Usage: tclsh benches/plot_tuning.tcl OUTPUT.png CORNER=TABLE ...
# Each TABLE is a band table of the logic bench (band, then GHz at vtune
# 0.4, 0.9 and 1.4 V), as make logic-tables writes it.

if {[llength $argv] < 2} {
    puts stderr "usage: plot_tuning.tcl OUTPUT.png CORNER=TABLE ..."
    exit 1
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_tuning.tcl: gnuplot is not installed"
    exit 1
}
set output [lindex $argv 0]
set data [file join [file dirname [file normalize $output]] .tuning]
file mkdir $data

set plots {}
foreach pair [lrange $argv 1 end] {
    lassign [split $pair =] corner table
    set channel [open $table r]
    set rows [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*(#|vdd |$)} $line]} {
            continue
        }
        if {![regexp {^(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> band low middle high]
                || ![string is double -strict $low] || ![string is double -strict $middle]
                || ![string is double -strict $high]} {
            puts stderr "plot_tuning.tcl: unparsed line in $table: $line"
            exit 1
        }
        dict set rows $band [list [list 0.4 $low] [list 0.9 $middle] [list 1.4 $high]]
    }
    close $channel
    if {[dict size $rows] != 16} {
        puts stderr "plot_tuning.tcl: [dict size $rows] bands in $table, expected 16"
        exit 1
    }
    set path [file join $data $corner.txt]
    set channel [open $path w]
    dict for {band points} $rows {
        foreach point [lsort -real -index 0 $points] {
            puts $channel "$band [join $point " "]"
        }
        puts $channel "\n"
    }
    close $channel
    lappend plots [list $corner $path]
}

set script [file join $data tuning.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size [expr {320 * [llength $plots]}],380 font ',9' noenhanced
set output '$output'
set multiplot layout 1,[llength $plots]
set grid
set xlabel 'vtune (V)'
set ylabel 'frequency (GHz)'
set yrange \[2.55:3.5\]"
foreach plot $plots {
    lassign $plot corner path
    puts $channel "set title '$corner, 16 bands'
set object 1 rect from graph 0, first 2.90 to graph 1, first 3.05 fc rgb '#e0e0e0' behind
plot '$path' using 2:3:1 with linespoints pt 7 ps 0.4 lc variable notitle"
}
puts $channel "unset multiplot"
close $channel
exec gnuplot $script
file delete -force $data
