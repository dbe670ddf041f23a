#!/usr/bin/env tclsh
# ==============================================================================
# plot_tuning.tcl                oscillator tuning curves to a PNG
# ==============================================================================
# Usage: tclsh benches/plot_tuning.tcl OUTPUT.png CORNER=LOG ...
# Each LOG is the output of benches/vco_tune.sp at one corner (POINT rows:
# band, vtune, frequency, ...).

if {[llength $argv] < 2} {
    puts stderr "usage: plot_tuning.tcl OUTPUT.png CORNER=LOG ..."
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
set panel 0
foreach pair [lrange $argv 1 end] {
    lassign [split $pair =] corner log
    set channel [open $log r]
    set rows [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^POINT (\d+) (\S+) (\S+)} $line -> band vtune frequency]} {
            dict lappend rows $band [list $vtune [expr {$frequency / 1e9}]]
        }
    }
    close $channel
    if {![dict size $rows]} {
        puts stderr "plot_tuning.tcl: no POINT rows in $log"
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
puts $channel "set terminal pngcairo size 1000,380 font ',9' noenhanced
set output '$output'
set multiplot layout 1,[llength $plots]
set grid
set xlabel 'vtune (V)'
set ylabel 'frequency (GHz)'
set yrange \[2.55:3.5\]"
foreach plot $plots {
    lassign $plot corner path
    puts $channel "set title 'lilac_vco, $corner, all 16 bands'
set object 1 rect from graph 0, first 2.90 to graph 1, first 3.05 fc rgb '#e0e0e0' behind
plot '$path' using 2:3:1 with linespoints pt 7 ps 0.4 lc variable notitle"
}
puts $channel "unset multiplot"
close $channel
exec gnuplot $script
file delete -force $data
