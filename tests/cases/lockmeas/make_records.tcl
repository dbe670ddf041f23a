#!/usr/bin/env tclsh
# ==============================================================================
# make_records.tcl               behavioural loop records for the verdict tests
# ==============================================================================
# Writes locked.rec, open_loop.rec and dead_pump.rec beside this script. Run
# again after a change and commit the records with it.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. benches lockmeas.tcl]

# ------------------------------------------------------------------------------
# loop settings
# ------------------------------------------------------------------------------
set ref_period    10e-9
set first_ref     2.0e-9
set stop          112e-9
set step          1e-12
set f_lock        2.99306e9
set kvco          150e6
set vtune_lock    0.82
set vtune_start   0.85
set vtune_free    0.90
set clock_delay   0.10e-9
set divider_delay 0.12e-9
set reset_delay   0.20e-9
set pump          {2.0e-4 2.0e-4 -1.0e-6}
set filter        {4200.0 150e-12 10e-12 4000.0 2e-12}
set mash_input    15247
set preset_word   14
set sample_step   0.2e-9

proc frequency {vtune} {
    expr {$::f_lock + $::kvco * ($vtune - $::vtune_lock)}
}

# Second-order MASH 1-1 of a 14-bit input from cleared accumulators; the
# word is P = 13 + y.
proc mash_words {input count} {
    set first 0
    set second 0
    set carry_before 0
    set words {}
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {$first + $input}]
        set carry1 [expr {$first >> 14}]
        set first [expr {$first & 16383}]
        set second [expr {$second + $first}]
        set carry2 [expr {$second >> 14}]
        set second [expr {$second & 16383}]
        lappend words [expr {13 + $carry1 + $carry2 - $carry_before}]
        set carry_before $carry2
    }
    return $words
}

# ------------------------------------------------------------------------------
# loop in time steps
# ------------------------------------------------------------------------------
# mode is locked, open_loop (the oscillator holds its frequency at vtune_free
# whatever vtune does) or dead_pump (the pump delivers nothing).
proc run_loop {mode} {
    global ref_period first_ref stop step vtune_start vtune_free clock_delay \
        divider_delay reset_delay pump filter mash_input preset_word sample_step
    lassign $pump i_up i_dn i_off
    if {$mode eq "dead_pump"} {
        set i_up 0.0
        set i_dn 0.0
    }
    lassign $filter r1 c1 c2 r3 c3
    set words [mash_words $mash_input 40]

    # the first divider edge is placed 300 ps ahead of the first reference edge
    set phase [expr {1.0 - [frequency $vtune_start] * ($first_ref - 0.3e-9 - $divider_delay - 5 / [frequency $vtune_start])}]
    set phase [expr {$phase - floor($phase)}]
    set count [expr {30 - 5}]
    set ratio 30
    set loaded $preset_word
    set cycle 0

    set v1 $vtune_start
    set v2 $vtune_start
    set v3 $vtune_start
    set up 0
    set dn 0
    set reset_at Inf
    set next_ref $first_ref
    set pending {}
    set record [dict create vco_edges {} divider_edges {} fb_edges {} ref_edges {} words {} \
        up {} dn {} vctrl_times {} vctrl {} vtune_times {} vtune {}]
    set up_start ""
    set dn_start ""
    set next_sample 0.0

    for {set now 0.0} {$now < $stop} {set now [expr {$now + $step}]} {
        if {$now >= $next_sample} {
            dict lappend record vctrl_times $now
            dict lappend record vctrl $v2
            dict lappend record vtune_times $now
            dict lappend record vtune $v3
            set next_sample [expr {$next_sample + $sample_step}]
        }

        # oscillator and divider
        set f [expr {$mode eq "open_loop" ? [frequency $vtune_free] : [frequency $v3]}]
        set phase [expr {$phase + $f * $step}]
        if {$phase >= 1.0} {
            set phase [expr {$phase - 1.0}]
            set edge [expr {$now + $step - $phase / $f}]
            dict lappend record vco_edges $edge
            incr count
            if {$count >= $ratio} {
                set count 0
                set divider [expr {$edge + $divider_delay}]
                dict lappend record divider_edges $divider
                dict lappend record fb_edges [expr {$divider + $clock_delay}]
                lappend pending [list [expr {$divider + $clock_delay}] dn]
                # the word loaded at this edge sets the next cycle
                set ratio [expr {16 + $loaded}]
                set loaded [lindex $words $cycle]
                dict lappend record words $loaded
                incr cycle
            }
        }
        if {$now >= $next_ref} {
            dict lappend record ref_edges $next_ref
            lappend pending [list $next_ref up]
            set next_ref [expr {$next_ref + $ref_period}]
        }

        # detector
        set later {}
        foreach event $pending {
            lassign $event at which
            if {$at <= $now} {
                if {$which eq "up" && !$up} {
                    set up 1
                    set up_start $at
                } elseif {$which eq "dn" && !$dn} {
                    set dn 1
                    set dn_start $at
                }
            } else {
                lappend later $event
            }
        }
        set pending $later
        if {$up && $dn && $reset_at == Inf} {
            set reset_at [expr {$now + $reset_delay}]
        }
        if {$now >= $reset_at} {
            dict lappend record up [list $up_start $now]
            dict lappend record dn [list $dn_start $now]
            set up 0
            set dn 0
            set reset_at Inf
        }

        # pump and filter
        set current [expr {$i_up * $up - $i_dn * $dn + $i_off}]
        set i1 [expr {($v2 - $v1) / $r1}]
        set i3 [expr {($v2 - $v3) / $r3}]
        set v2 [expr {$v2 + $step * ($current - $i1 - $i3) / $c2}]
        set v1 [expr {$v1 + $step * $i1 / $c1}]
        set v3 [expr {$v3 + $step * $i3 / $c3}]
    }

    dict set record t_start       0.0
    dict set record t_end         $stop
    dict set record preset_word   $preset_word
    dict set record pump_currents $pump
    dict set record code_current  2.0e-4
    dict set record filter        $filter
    dict set record f_start       [frequency $vtune_start]
    dict set record vtune_start   $vtune_start
    dict set record kvco          $::kvco
    dict set record tolerance     100e-12
    dict set record least_cycles  9
    return $record
}

foreach mode {locked open_loop dead_pump} {
    lockmeas::write_record [file join $here $mode.rec] [run_loop $mode] \
        [list "Generated by make_records.tcl ($mode); do not edit."]
}
