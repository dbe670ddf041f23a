#!/usr/bin/env tclsh
# ==============================================================================
# pump_step.tcl                  pump currents 200 ns after a code change
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set bench_name pump_step
source [file join $root benches bench_common.tcl]
source [file join $root benches pumpmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
set start_code   31
set schedule     {10e-6 32 15e-6 31 20e-6 8 25e-6 63 30e-6 8}
set judged       {10e-6 15e-6 25e-6 30e-6}
set step_stop    31e-6
set static_stop  8e-6
set static_from  7e-6
set delay        200e-9
set window       20e-9
set edge         100e-12
set unit_current 6.25e-6
# lilac_bias gives 20.9 to 29.9 uA over the corners, so the absolute check is wide
set current_range {0.7 1.4}

signoff_setup
cd $run_dir
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
# One PWL source a code bit, following the schedule of {time code} pairs.
proc code_sources {start schedule} {
    global vdd edge
    set lines {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set level [expr {(($start >> $bit) & 1) * $vdd}]
        set points [list 0 $level]
        foreach {time code} $schedule {
            set next [expr {(($code >> $bit) & 1) * $vdd}]
            lappend points $time $level [expr {$time + $edge}] $next
            set level $next
        }
        lappend lines "Vb$bit     b${bit}_src  0  pwl([join $points { }])"
    }
    return [join $lines \n]
}

proc run_deck {name start schedule stop} {
    global root header netlist
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist @TSTOP@ $stop \
        @CODE_SOURCES@ [code_sources $start $schedule]] \
        [read_text [file join $root benches pump_step.sp]]]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template field $field left unset"
    }
    file mkdir $name
    write_text [file join $name pump_step.sp] $text
    file copy -force .spiceinit [file join $name .spiceinit]

    set here [pwd]
    cd $name
    file delete -force pump_step.txt
    set failed [catch {exec ngspice -b pump_step.sp >& pump_step.log} message]
    set log [read_text pump_step.log]
    cd $here
    if {$failed} {
        fail "ngspice failed in $name, see $name/pump_step.log: $message"
    }
    set line [pumpmeas::log_error $log]
    if {$line ne ""} {
        fail "ngspice reported '$line' in $name"
    }
    if {[catch {pumpmeas::read_table [file join $name pump_step.txt] \
            {time i(vam_up) i(vam_dn) v(vctrl)}} table]} {
        fail $table
    }
    return $table
}

# ------------------------------------------------------------------------------
# static currents, one run at each code
# ------------------------------------------------------------------------------
set static {}
foreach code [lsort -integer -unique [concat $start_code [dict values $schedule]]] {
    set table [run_deck static_$code $code {} $static_stop]
    set time [dict get $table time]
    if {[catch {
        set up   [pumpmeas::average $time [dict get $table i(vam_up)] $static_from $static_stop]
        set down [pumpmeas::average $time [dict get $table i(vam_dn)] $static_from $static_stop]
    } message]} {
        fail "static run at code $code: $message"
    }
    dict set static $code [list $up $down]
    puts stderr [format "static code %d: up %.2f uA, down %.2f uA" $code [expr {$up * 1e6}] [expr {$down * 1e6}]]
}

# A pump that ignores its code, or a bit that carries twice its weight, stops
# the bench here.
if {![dict exists $static 32]} {
    fail "no static run at code 32"
}
lassign [dict get $static 32] up_32 down_32
foreach current [list $up_32 $down_32] {
    set ratio [expr {$current / (32 * $unit_current)}]
    if {$ratio < [lindex $current_range 0] || $ratio > [lindex $current_range 1]} {
        fail [format "static current at code 32 is %.2f uA" [expr {$current * 1e6}]]
    }
}
dict for {code currents} $static {
    foreach current $currents reference [list $up_32 $down_32] {
        set ratio [expr {($current / $reference) / ($code / 32.0)}]
        if {$ratio < 0.9 || $ratio > 1.1} {
            fail [format "static current at code %d is %.1f%% of code 32 scaled" $code [expr {$ratio * 100}]]
        }
    }
}

# ------------------------------------------------------------------------------
# code steps
# ------------------------------------------------------------------------------
set table [run_deck steps $start_code $schedule $step_stop]
set steps {}
foreach {time code} $schedule {
    if {$time in $judged} {
        lappend steps $time $code
    }
}
if {[catch {pumpmeas::step_errors [dict get $table time] [dict get $table i(vam_up)] \
        [dict get $table i(vam_dn)] $steps $static $delay $window} errors]} {
    fail $errors
}

set worst 0.0
foreach {time code up_error down_error} $errors {
    puts stderr [format "step to %2d at %4.1f us: up %+.3f %%, down %+.3f %%" \
        $code [expr {$time * 1e6}] $up_error $down_error]
    set worst [expr {max($worst, abs($up_error), abs($down_error))}]
}
foreach {time code up_error down_error} $errors {
    puts [format "error_up_%d_pct = %.3f" $code [expr {abs($up_error)}]]
    puts [format "error_down_%d_pct = %.3f" $code [expr {abs($down_error)}]]
}
puts [format "static_up_32_ua = %.2f" [expr {[lindex [dict get $static 32] 0] * 1e6}]]
puts [format "static_down_32_ua = %.2f" [expr {[lindex [dict get $static 32] 1] * 1e6}]]
puts [format "worst_error_pct = %.3f" $worst]
print_times
