#!/usr/bin/env tclsh
# ==============================================================================
# vco_start.tcl                  oscillator start-up from en over corners
# ==============================================================================
# Usage from the repository root:
#   tclsh benches/vco_start.tcl start|held|running ?corner ...? ?-netlists DIR?
# start raises en 20 ns into the run and follows the tail gate for 4 us with
# the tank oscillating, which takes well over 17 CPU minutes at tt.
# held does the same with the tank damped by 20 Ohm, so that it never
# oscillates and the run is short.
# running starts from the operating point with en high and reads the period
# 1 to 3 ns and 36 to 40 ns after the kick. DIR (default build/xschem) holds
# the block netlists. Each run goes to build/run_vco_MODE_CORNER.

source [file join [file dirname [info script]] dev_run.tcl]

# tank's natural common mode at each corner, for the running start
set common_modes {tt 1.02 slow 1.01 fast 1.03}
set kick         0.06
set en_time      20e-9
set pattern {^(t_charge_end|t_settle_end|ngate_|ibias_2us|ibias_final|error_|itail_|gm_|tail_|injection|early_|late_|period_|settling_ppm)}

set arguments $argv
set netlists [file join $dev_run::root build xschem]
if {[set index [lsearch -exact $arguments -netlists]] >= 0} {
    set netlists [file normalize [lindex $arguments [expr {$index + 1}]]]
    set arguments [lreplace $arguments $index [expr {$index + 1}]]
}
set mode [lindex $arguments 0]
if {$mode ni {start held running}} {
    dev_run::fail "expected start, held or running, got \"$mode\""
}
set corners [lrange $arguments 1 end]
if {![llength $corners]} {
    set corners $dev_run::corners
}
foreach corner $corners {
    dev_run::check_corner $corner
}
dev_run::prepare
set deck [file join $dev_run::root benches vco_start.sp]
set failures 0

foreach corner $corners {
    set folder [dev_run::run_folder run_vco_${mode}_$corner]

    # corner, stimulus and times
    set text ".include ../dev/$corner.spice\n"
    if {$mode in {start held}} {
        if {$mode eq "start"} {
            append text ".param en_time=$en_time en_low=0 kick_current=100u hold_resistance=1e12\n"
        } else {
            append text ".param en_time=$en_time en_low=0 kick_current=0 hold_resistance=20\n"
        }
        set step [expr {$mode eq "start" ? "20p" : "0.5n"}]
        append text ".csparam running=0 step=$step stop=[expr {$en_time + 4e-6}]\n"
        append text ".nodeset v(xvco.vb1)=0 v(xvco.vb2)=0 v(xvco.vb3)=0 v(xvco.vb4)=0\n"
        foreach {name delay} {t05 0.5e-6 t10 1.0e-6 t15 1.5e-6 t19 1.9e-6 t20 2.0e-6 t39 3.9e-6} {
            append text ".csparam $name=[expr {$en_time + $delay}]\n"
        }
    } else {
        set centre [dict get $common_modes $corner]
        append text ".param en_time=0.01n en_low={vdd} kick_current=0 hold_resistance=1e12\n"
        append text ".nodeset v(xvco.vb1)={0.266*vdd} v(xvco.vb2)={0.508*vdd} v(xvco.vb3)={0.749*vdd} v(xvco.vb4)={0.991*vdd}\n"
        append text ".csparam running=1 step=6.7p stop=40n\n"
        append text [format ".ic v(lp)=%.3f v(ln)=%.3f\n" [expr {$centre + $kick}] [expr {$centre - $kick}]]
    }
    dev_run::write_text [file join $folder corner.spice] $text

    set text ""
    foreach block {lilac_vco lilac_bias lilac_lf lilac_mmd lilac_outbuf} {
        append text ".include [file join $netlists $block.spice]\n"
    }
    dev_run::write_text [file join $folder netlist.spice] $text

    lassign [dev_run::ngspice $folder $deck start.log] ok cpu
    set log [dev_run::read_text [file join $folder start.log]]
    puts "== $corner $mode"
    foreach line [dev_run::grep $log $pattern] {
        puts [regsub -all { +} $line " "]
    }
    puts [format "cpu %.1f s" $cpu]
    # The varactors overflow in the first Newton steps of the operating point,
    # and gmin stepping recovers, so only a failed transient or measure counts.
    set overflows [regexp -all {out of range for cosh} $log]
    if {$overflows} {
        puts "varactor overflow messages $overflows"
    }
    if {[regexp -nocase -line {timestep too small|aborted|fatal|meas.*failed|out of interval} $log]} {
        incr failures
        puts "failed, see [file join $folder start.log]"
    }
}

if {$failures > 0} {
    dev_run::fail "$failures runs failed"
}
