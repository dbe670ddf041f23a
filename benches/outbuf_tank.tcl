#!/usr/bin/env tclsh
# ==============================================================================
# outbuf_tank.tcl                output buffer on the running oscillator
# ==============================================================================
# Usage from the repository root: tclsh benches/outbuf_tank.tcl ?corner?
# ?band vtune? The default band and vtune are the lock points that the lock
# bench found near 2.99 GHz. The run folder is build/run_outbuf_tank_CORNER.

source [file join [file dirname [info script]] dev_run.tcl]
source [file join [file dirname [info script]] outbuf_meas.tcl]

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------
set lock_points {
    tt   {5 0.819}
    slow {4 1.017}
    fast {7 0.846}
}
set measure_start 8e-9
set periods       10
set settle_from   0.40
set settle_to     0.55
# The kick across the tank is held through the operating point, so the input
# coupling capacitors charge to it and release it as an input offset that
# decays over about 7 ns. A 0.4 V kick left 55 % duty at 8 ns (slow corner),
# so the kick is kept small.
set kick          0.02
set stop          12e-9

if {[llength $argv] ni {0 1 3}} {
    dev_run::fail "usage: outbuf_tank.tcl ?corner? ?band vtune?"
}
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
dev_run::check_corner $corner
lassign [dict get $lock_points $corner] band vtune
if {[llength $argv] == 3} {
    lassign [lrange $argv 1 2] band vtune
}
if {![string is integer -strict $band] || $band < 0 || $band > 15 || ![string is double -strict $vtune]} {
    dev_run::fail "band must be 0 to 15 and vtune a voltage"
}
dev_run::prepare

set header [dev_run::read_text [file join $dev_run::root build dev $corner.spice]]
if {![regexp -line {^\.param vdd=(\S+)$} $header -> vdd]} {
    dev_run::fail "no vdd in the $corner header"
}
set half [expr {$vdd / 2.0}]

# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
set fields [list @CORNER@ $corner @VTUNE@ $vtune @STOP@ $stop \
    @VCM_P@ [expr {$half + $kick}] @VCM_N@ [expr {$half - $kick}]]
foreach bit {3 2 1 0} {
    lappend fields @BAND$bit@ [expr {(($band >> $bit) & 1) * $vdd}]
}
set text [string map $fields [dev_run::read_text [file join $dev_run::root benches outbuf_tank.sp]]]
if {[regexp {@[A-Z_0-9]+@} $text field]} {
    dev_run::fail "template field $field left unset"
}
set folder [dev_run::run_folder run_outbuf_tank_$corner]
dev_run::write_text [file join $folder outbuf_tank.sp] $text
lassign [dev_run::ngspice $folder outbuf_tank.sp outbuf_tank.log] ok cpu
if {!$ok} {
    dev_run::fail "ngspice failed, see [file join $folder outbuf_tank.log]"
}

# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
if {[catch {
    set waves [outbuf_meas::read_columns [file join $folder outbuf_wave.txt] \
        {time v(clk_p) v(clk_n) v(outp) v(outn) i(vdd_ob) i(vmob)}]
    set time [dict get $waves time]
    set difference [lmap a [dict get $waves v(outp)] b [dict get $waves v(outn)] {expr {$a - $b}}]
    set tank_edges [lindex [outbuf_meas::crossings $time $difference 0.0] 0]
    set first [outbuf_meas::first_after $tank_edges $measure_start]
    set index [lsearch -exact $tank_edges $first]
    set last [lindex $tank_edges [expr {$index + $periods}]]
    if {$last eq ""} {
        error "fewer than $periods tank periods after $measure_start"
    }
    set frequency [expr {$periods / ($last - $first)}]
    foreach side {p n} {
        set values [dict get $waves v(clk_$side)]
        lassign [outbuf_meas::crossings $time $values $half] rising falling
        set duty($side) [outbuf_meas::duty $rising $falling $measure_start $periods]
        lassign [outbuf_meas::settled_levels $time $values $rising $falling \
            $measure_start $periods $settle_from $settle_to] high low
        set swing($side) [expr {100.0 * ($high - $low) / $vdd}]
        set window [lmap t $time v [dict get $waves v(out$side)] \
            {expr {$t >= $first && $t <= $last ? $v : [continue]}}]
        set tank($side) [list [tcl::mathfunc::min {*}$window] [tcl::mathfunc::max {*}$window]]
    }
    # harmonics of each side with time counted from the rising zero crossing
    # of outp's fundamental
    foreach side {p n} {
        set terms($side) [outbuf_meas::harmonics $time [dict get $waves v(out$side)] \
            $frequency $first $periods 4]
    }
    set reference [lindex $terms(p) 1 1]
    foreach side {p n} {
        set shifted [list [format %.4f [lindex $terms($side) 0]]]
        set h 0
        foreach term [lrange $terms($side) 1 end] {
            incr h
            set phase [expr {[lindex $term 1] - $h * $reference}]
            set phase [expr {$phase - 360.0 * round($phase / 360.0)}]
            lappend shifted [format "%.4f %.1f" [lindex $term 0] $phase]
        }
        set tank_terms($side) $shifted
    }
    set current [expr {-[outbuf_meas::mean $time [dict get $waves i(vdd_ob)] $first $last]}]
    set bias [outbuf_meas::mean $time [dict get $waves i(vmob)] $first $last]
} message]} {
    dev_run::fail $message
}

puts [format "band %d, vtune %.3f V, oscillator %.4f GHz" $band $vtune [expr {$frequency / 1e9}]]
foreach side {p n} {
    puts [format "out%s %.3f to %.3f V, clk_%s duty %.3f %%, swing %.3f %%" \
        $side {*}$tank($side) $side $duty($side) $swing($side)]
}
puts "tank terms $corner {p {$tank_terms(p)} n {$tank_terms(n)}}"
puts [format "duty_pct = %.3f" [outbuf_meas::worst_duty [list $duty(p) $duty(n)]]]
puts [format "swing_pct = %.3f" [outbuf_meas::worst_swing [list $swing(p) $swing(n)]]]
puts [format "idd_ma = %.4f" [expr {$current * 1e3}]]
puts [format "ibias_ua = %.3f" [expr {$bias * 1e6}]]
puts [format "cpu_s = %.1f" $cpu]
