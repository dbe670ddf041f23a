#!/usr/bin/env tclsh
# ==============================================================================
# lock.tcl                       closed-loop lock bench on transistors
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lockmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
set ref_period     10e-9
set phase_error    1e-9
set vtune_offset   0.030
set stop_time      3e-6
set steps_a_cycle  50
set lock_window    100e-12
set lock_block     16
set lock_count     4
set trim_gain      150e6
set trim_code      32
set power_window   1e-6
# Mid-sweep of the falling Hershey-Kiss half: F = F_top - 356 units * 795/256
set f_top          16352
set f_mid          [expr {$f_top - 356 * 795 / 256.0}]
set ratio_mid      [expr {29.0 + $f_mid / 16384.0}]
set f_target       [expr {$ratio_mid / $ref_period}]

proc fail {message} {
    puts stderr "lock: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc note {message} {
    puts stderr $message
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

set run_dir [require_env SIGNOFF_DIR]
set header  [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set vdd     [require_env SIGNOFF_VDD]
set corner  [require_env SIGNOFF_CORNER]
cd $run_dir

# ------------------------------------------------------------------------------
# behavioural stand-ins, bring-up only
# ------------------------------------------------------------------------------
# LILAC_BEHAVIOURAL lists blocks to replace by their behavioural models. The
# figures of such a run carry a behavioural_ prefix, so no row can take them.
set behavioural {}
if {[info exists env(LILAC_BEHAVIOURAL)]} {
    set behavioural $env(LILAC_BEHAVIOURAL)
}
set prefix [expr {[llength $behavioural] ? "behavioural_" : ""}]
set extra ""
if {[llength $behavioural]} {
    set text [read_text $netlist]
    foreach cell $behavioural {
        set pattern "(?w)^\\.subckt $cell .*?^\\.ends\[^\\n\]*\\n"
        if {![regsub -all $pattern $text "" text]} {
            fail "cell $cell is not in $netlist"
        }
    }
    set netlist [file join $run_dir cells_partly_behavioural.spice]
    set out [open $netlist w]
    puts $out $text
    close $out

    set model [file join $root benches behavioural lilac_behavioural.spice]
    set kept [file join $run_dir behavioural.spice]
    set text [read_text $model]
    foreach cell {lilac_pfd lilac_cp lilac_lf lilac_vco lilac_mmd lilac_bias lilac_outbuf} {
        if {$cell ni $behavioural} {
            regsub -all "(?w)^\\.subckt $cell .*?^\\.ends $cell\[^\\n\]*\\n" $text "" text
        }
    }
    set out [open $kept w]
    puts $out $text
    close $out
    set extra ".include \"$kept\""
    # The behavioural divider runs in Verilator, which crashes ngspice when it
    # shares the process with the Icarus logic, so it has a deck of its own.
    if {"lilac_mmd" in $behavioural} {
        fail "the behavioural divider cannot run beside the logic, see benches/behavioural"
    }
    note "behavioural blocks: $behavioural"
}

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
proc write_spiceinit {} {
    set out [open .spiceinit w]
    puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $out
}

proc fill_template {template fields} {
    set text [read_text [file join $::root benches $template]]
    set text [string map $fields $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template $template: field $field left unset"
    }
    return $text
}

proc run_ngspice {deck text log} {
    set out [open $deck w]
    puts $out $text
    close $out
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice on $deck failed, see $log: $message"
    }
    set output [read_text $log]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\b|fatal|aborted|timestep too small|singular matrix} $line]} {
            fail "ngspice on $deck reported '$line', see $log"
        }
    }
    return $output
}

write_spiceinit
set start_clock [clock milliseconds]

# ------------------------------------------------------------------------------
# oscillator search: band, lock-point vtune and local gain at this corner
# ------------------------------------------------------------------------------
proc band_bits {band} {
    return [list [expr {($band >> 3) & 1}] [expr {($band >> 2) & 1}] \
                 [expr {($band >> 1) & 1}] [expr {$band & 1}]]
}

proc oscillator_points {points} {
    global vdd header netlist root
    set lines {}
    set index 0
    foreach point $points {
        lassign $point band vtune
        lassign [band_bits $band] b3 b2 b1 b0
        foreach {source bit} [list vb3 $b3 vb2 $b2 vb1 $b1 vb0 $b0] {
            lappend lines "alter $source dc=[expr {$bit * $vdd}]"
        }
        lappend lines "alter vtune_src dc=$vtune"
        lappend lines "let t_a = -1" "let t_b = -1"
        lappend lines "tran 5p 14n 0 5p"
        lappend lines "let vd = v(outp) - v(outn)"
        lappend lines "meas tran t_a when vd=0 rise=15"
        lappend lines "meas tran t_b when vd=0 rise=35"
        lappend lines "echo OSCPOINT $index $band $vtune \$&t_a \$&t_b"
        lappend lines "destroy all"
        incr index
    }
    set half [expr {$vdd / 2.0}]
    set text [fill_template lock_osc.sp [list @HEADER@ $header @NETLIST@ $netlist @EXTRA@ $::extra \
        @ROOT@ $root @VCM_P@ [expr {$half + 0.2}] @VCM_N@ [expr {$half - 0.2}] \
        @POINTS@ [join $lines \n]]]
    set output [run_ngspice osc_[incr ::osc_runs].sp $text osc_$::osc_runs.log]

    set result {}
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^OSCPOINT (\d+) (\d+) (\S+) (\S+) (\S+)} $line -> index band vtune t_a t_b]} {
            if {![string is double -strict $t_a] || ![string is double -strict $t_b] \
                    || $t_a <= 0 || $t_b <= $t_a} {
                fail "oscillator point band $band vtune $vtune was not measured (t_a $t_a t_b $t_b)"
            }
            lappend result [list $band $vtune [expr {20.0 / ($t_b - $t_a)}]]
            incr found
        }
    }
    if {$found != [llength $points]} {
        fail "oscillator run gave $found of [llength $points] points"
    }
    return $result
}
set osc_runs 0

set points {}
for {set band 0} {$band < 16} {incr band} {
    lappend points [list $band 0.9]
}
set best {}
foreach point [oscillator_points $points] {
    lassign $point band vtune frequency
    note [format "oscillator band %2d vtune %.3f V: %.4f GHz" $band $vtune [expr {$frequency / 1e9}]]
    set distance [expr {abs($frequency - $f_target)}]
    if {$best eq "" || $distance < [lindex $best 1]} {
        set best [list $band $distance $frequency]
    }
}
set band [lindex $best 0]

set gain_points [oscillator_points [list [list $band 0.7] [list $band 1.1]]]
set f_low  [lindex $gain_points 0 2]
set f_high [lindex $gain_points 1 2]
set kvco [expr {($f_high - $f_low) / 0.4}]
if {$kvco <= 0} {
    fail "oscillator gain in band $band is not positive ([expr {$kvco / 1e6}] MHz/V)"
}
set vtune_lock [expr {0.7 + ($f_target - $f_low) / $kvco}]
if {$vtune_lock < 0.4 || $vtune_lock > $vdd - 0.4} {
    fail [format "no band holds %.4f GHz inside the tuning window (band %d needs %.3f V)" \
        [expr {$f_target / 1e9}] $band $vtune_lock]
}
set icp [expr {int(round($trim_code * $trim_gain / $kvco))}]
set icp [expr {min(63, max(8, $icp))}]
set vtune_start [expr {$vtune_lock + $vtune_offset}]
note [format "band %d, gain %.1f MHz/V, lock point %.3f V, start %.3f V, icp code %d" \
    $band [expr {$kvco / 1e6}] $vtune_lock $vtune_start $icp]

# ------------------------------------------------------------------------------
# closed loop
# ------------------------------------------------------------------------------
exec iverilog -g2012 -o lilac_cosim.vvp [file join $root tb lilac_cosim.sv] \
    {*}[lsort [glob [file join $root rtl *.sv]]]

set save_vectors {v(ref_clk) v(xtop.fb) v(xtop.vtune) v(xtop.vctrl)
    v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) v(xtop.lp) v(xtop.ln) i(vdda)}

proc loop_deck {tref stop waves} {
    global header netlist root extra vdd band icp vtune_start save_vectors steps_a_cycle f_target
    set half [expr {$vdd / 2.0}]
    set ic [list "v(xtop.vctrl)=$vtune_start" "v(xtop.vtune)=$vtune_start" \
        "v(xtop.lp)=[expr {$half + 0.2}]" "v(xtop.ln)=[expr {$half - 0.2}]" \
        "v(xtop.en)=$vdd" "v(xtop.det_en)=0" "v(xtop.force1)=0" "v(xtop.force0)=0"]
    foreach {name bit} [list band3 [expr {($band >> 3) & 1}] band2 [expr {($band >> 2) & 1}] \
            band1 [expr {($band >> 1) & 1}] band0 [expr {$band & 1}]] {
        lappend ic "v(xtop.$name)=[expr {$bit * $vdd}]"
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend ic "v(xtop.icp$bit)=[expr {(($icp >> $bit) & 1) * $vdd}]"
    }
    foreach {name level} [list p3 $vdd p2 $vdd p1 $vdd p0 0] {
        lappend ic "v(xtop.$name)=$level"
    }
    set args [list "\"lilac_cosim.vvp\"" "\"+band=$band\"" "\"+icp=$icp\"" \
        "\"+spread=1\"" "\"+profile=0\"" "\"+midsweep\""]
    set tmax [expr {1.0 / ($steps_a_cycle * $f_target)}]
    return [fill_template lock_loop.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @ROOT@ $root @EXTRA@ $extra @TREF@ $tref @SIMARGS@ [join $args " "] \
        @IC@ [join $ic " "] @SAVE@ [join $save_vectors " "] \
        @TSTEP@ [format %.3g $tmax] @TSTOP@ $stop @TMAX@ [format %.3g $tmax] \
        @WAVES@ $waves @WRITE@ [join $save_vectors " "]]]
}

# First divider edge with the reference held off; nothing before it depends
# on the reference, so the main run puts its first reference edge 1 ns later.
set text [loop_deck 1 40n first_edge.txt]
run_ngspice first_edge.sp $text first_edge.log
set waves [lockmeas::read_columns first_edge.txt {v(xtop.fb)}]
set fb_edges [lockmeas::rising_edges [dict get $waves time] [dict get $waves v(xtop.fb)] [expr {$vdd / 2}]]
set fb_edges [lmap edge $fb_edges {expr {$edge > 3e-9 ? $edge : [continue]}}]
if {![llength $fb_edges]} {
    fail "the divider gave no output edge in the first 40 ns"
}
set first_fb [lindex $fb_edges 0]
# Source edge midpoint and clock buffer, about 0.3 ns to ref_clk
set tref [expr {$first_fb + $phase_error - 0.3e-9}]
note [format "first divider edge %.3f ns, reference starts at %.3f ns" \
    [expr {$first_fb * 1e9}] [expr {$tref * 1e9}]]

set text [loop_deck [format %.6g $tref] $stop_time loop.txt]
run_ngspice loop.sp $text loop.log

# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
set names {v(ref_clk) v(xtop.fb) v(xtop.vtune) v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) i(vdda)}
set waves [lockmeas::read_columns loop.txt $names]
set time [dict get $waves time]
set half [expr {$vdd / 2.0}]
set ref_edges [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $half]
set fb_edges  [lockmeas::rising_edges $time [dict get $waves v(xtop.fb)] $half]
set errors [lockmeas::phase_errors $ref_edges $fb_edges]
set result [lockmeas::settle $errors $lock_window $lock_block $lock_count]

set words [lockmeas::sample_word $fb_edges \
    [list [dict get $waves v(xtop.p3)] [dict get $waves v(xtop.p2)] \
          [dict get $waves v(xtop.p1)] [dict get $waves v(xtop.p0)]] \
    $time $half [expr {$ref_period / 2}]]
set values [lockmeas::distinct $words]

set t_end [lindex $time end]
set power [lockmeas::mean_power $time [dict get $waves i(vdda)] $vdd \
    [expr {$t_end - $power_window}] $t_end]

set settle_time [dict get $result settle_time]
set initial_error [lindex $errors 0 1]
set wall_seconds [expr {([clock milliseconds] - $start_clock) / 1000.0}]

note [format "initial phase error %.0f ps, P took %s, wall %.0f s" \
    [expr {$initial_error * 1e12}] $values $wall_seconds]
note "run folder $run_dir"

puts "${prefix}locked = [dict get $result locked]"
puts [format "${prefix}settle_us = %.4f" [expr {$settle_time < 0 ? -1 : $settle_time * 1e6}]]
puts [format "${prefix}residual_ps = %.2f" [expr {[dict get $result residual] * 1e12}]]
puts [format "${prefix}worst_block_ps = %.2f" [expr {[dict get $result worst_block] * 1e12}]]
puts "${prefix}p_values = [llength $values]"
puts [format "${prefix}power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "${prefix}initial_error_ps = %.1f" [expr {$initial_error * 1e12}]]
puts "${prefix}band = $band"
puts "${prefix}icp_code = $icp"
puts [format "${prefix}kvco_mhz_v = %.1f" [expr {$kvco / 1e6}]]
