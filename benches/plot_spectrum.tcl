#!/usr/bin/env tclsh
# ==============================================================================
# plot_spectrum.tcl              spread spectrum of one profile to a PNG
# ==============================================================================
# Usage: tclsh benches/plot_spectrum.tcl OUTPUT.png SWEEP TITLE
# SWEEP is an analyser sweep written by model/run.py --spectra: offset from
# 3.000 GHz in MHz, power average and peak hold in dB against the carrier.

if {[llength $argv] != 3} {
    puts stderr "usage: plot_spectrum.tcl OUTPUT.png SWEEP TITLE"
    exit 1
}
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_spectrum.tcl: gnuplot is not installed"
    exit 1
}
lassign $argv output sweep title

# ------------------------------------------------------------------------------
# sweep
# ------------------------------------------------------------------------------
if {[catch {open $sweep r} channel]} {
    puts stderr "plot_spectrum.tcl: cannot read $sweep"
    exit 1
}
set rows 0
set highest -1e9
while {[gets $channel line] >= 0} {
    if {[string index $line 0] eq "#" || [string trim $line] eq ""} {
        continue
    }
    if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
        puts stderr "plot_spectrum.tcl: $sweep: unparsed line '$line'"
        exit 1
    }
    set highest [expr {max($highest, [lindex $line 1])}]
    incr rows
}
close $channel
if {$rows < 100} {
    puts stderr "plot_spectrum.tcl: $sweep holds $rows points"
    exit 1
}

# ------------------------------------------------------------------------------
# plot
# ------------------------------------------------------------------------------
set data [file join [file dirname [file normalize $output]] .spectrum]
file mkdir $data
set script [file join $data spectrum.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 800,380 font ',9' noenhanced
set output '$output'
set grid
set xlabel 'offset from 3.000 GHz (MHz)'
set ylabel 'dB against the unspread carrier, 100 kHz RBW'
set xrange \[-16:2\]
set yrange \[-40:5\]
set key bottom left
set title '$title: power average [format %.1f [expr {-$highest}]] dB below the carrier at its highest'
set arrow 1 from 0, -40 to 0, 0 nohead lw 3 lc rgb '#404040'
plot NaN with lines lw 3 lc rgb '#404040' title 'unspread carrier', \\
     '$sweep' using 1:3 with lines lc rgb '#a0a0ff' title 'peak hold', \\
     '$sweep' using 1:2 with lines lw 2 lc rgb '#c00000' title 'power average'"
close $channel
exec gnuplot $script
file delete -force $data
