#!/usr/bin/env tclsh
# ==============================================================================
# plot_lock.tcl                  lock-bench waveforms to a PNG
# ==============================================================================
# Usage: tclsh benches/plot_lock.tcl RUN_FOLDER OUTPUT.png
# RUN_FOLDER is the lock bench's folder of one corner (settle.txt, loop.txt).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lockmeas.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: plot_lock.tcl RUN_FOLDER OUTPUT.png"
    exit 1
}
lassign $argv run_dir output
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_lock.tcl: gnuplot is not installed"
    exit 1
}
set vdd 1.8
set half [expr {$vdd / 2}]
set data [file join $run_dir plot]
file mkdir $data

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# ------------------------------------------------------------------------------
# settling run
# ------------------------------------------------------------------------------
set waves [lockmeas::read_columns [file join $run_dir settle.txt] \
    {v(ref_clk) v(xtop.xpfd.fb_clk) v(xtop.fb) v(xtop.vtune) v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0)}]
set time [dict get $waves time]
set ref_edges [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $half]
set clock_edges [lockmeas::rising_edges $time [dict get $waves v(xtop.xpfd.fb_clk)] $half]
set rows {}
foreach pair [dict get [lockmeas::phase_errors $ref_edges $clock_edges [lindex $time 0] [lindex $time end]] pairs] {
    lassign $pair at error
    lappend rows [list [expr {$at * 1e6}] [expr {$error * 1e12}]]
}
write_rows [file join $data phase.txt] $rows

set rows {}
set step [expr {max(1, [llength $time] / 4000)}]
for {set index 0} {$index < [llength $time]} {incr index $step} {
    lappend rows [list [expr {[lindex $time $index] * 1e6}] [lindex [dict get $waves v(xtop.vtune)] $index]]
}
write_rows [file join $data vtune.txt] $rows

# P read 0.3 ns ahead of each divider edge, the word loaded at that edge
set fb_edges [lrange [lockmeas::rising_edges $time [dict get $waves v(xtop.fb)] $half] 1 end]
set words [lockmeas::sample_word $fb_edges [list [dict get $waves v(xtop.p3)] [dict get $waves v(xtop.p2)] \
    [dict get $waves v(xtop.p1)] [dict get $waves v(xtop.p0)]] $time $half -0.3e-9]
write_rows [file join $data p.txt] [lmap at $fb_edges word $words {list [expr {$at * 1e6}] $word}]

# ------------------------------------------------------------------------------
# transistor run
# ------------------------------------------------------------------------------
set waves [lockmeas::read_columns [file join $run_dir loop.txt] {v(xtop.lp) v(xtop.ln) v(xtop.vctrl) v(xtop.vtune)}]
set time [dict get $waves time]
set rows {}
foreach at $time p [dict get $waves v(xtop.lp)] n [dict get $waves v(xtop.ln)] {
    lappend rows [list [expr {$at * 1e9}] $p $n]
}
write_rows [file join $data tank.txt] $rows
set rows {}
foreach at $time vctrl [dict get $waves v(xtop.vctrl)] vtune [dict get $waves v(xtop.vtune)] {
    lappend rows [list [expr {$at * 1e9}] [expr {$vctrl * 1e3}] [expr {$vtune * 1e3}]]
}
write_rows [file join $data control.txt] $rows

# ------------------------------------------------------------------------------
# plot
# ------------------------------------------------------------------------------
set script [file join $data lock.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 900,1200 font ',9' noenhanced
set output '$output'
set multiplot layout 5,1
set grid
set xlabel 'time (us)'
set ylabel 'phase error (ps)'
set yrange \[-1100:300\]
set title 'Settling run: phase error at the detector flip-flops, fb minus ref'
plot '[file join $data phase.txt]' using 1:2 with linespoints pt 7 ps 0.3 notitle, 100 lt 0 notitle, -100 lt 0 notitle
set autoscale y
set ylabel 'vtune (V)'
set title 'Settling run: tuning voltage'
plot '[file join $data vtune.txt]' using 1:2 with lines notitle
set ylabel 'P'
set yrange \[11.5:15.5\]
set title 'Settling run: divider word P at each fb edge (N = 16 + P)'
plot '[file join $data p.txt]' using 1:2 with points pt 7 ps 0.4 notitle
set autoscale y
set xlabel 'time (ns)'
set ylabel 'V'
set title 'Transistor run: tank nodes lp and ln'
plot '[file join $data tank.txt]' using 1:2 with lines title 'lp', '' using 1:3 with lines title 'ln'
set ylabel 'mV'
set title 'Transistor run: vctrl and vtune'
plot '[file join $data control.txt]' using 1:2 with lines title 'vctrl', '' using 1:3 with lines title 'vtune'
unset multiplot"
close $channel
exec gnuplot $script
