#!/usr/bin/env tclsh
# ==============================================================================
# lock.tcl                       closed-loop lock bench, two runs
# ==============================================================================
# The whole loop on transistors needs hours of CPU for 3 us at 3 GHz, so the
# lock figure comes from two runs. The transistor run puts every block, the
# coil and the logic together for ten reference cycles, started in lock, and
# checks the divider's count and the sign of the correction. The settling
# run keeps detector, pump, filter and bias as transistors and replaces
# oscillator and divider by models fitted at this corner, for 3 us.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lockmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
set ref_period      10e-9
set vtune_offset    0.030
set settle_stop     3e-6
set check_cycles    10
# The transistor run counts cycles and reads power, so 25 steps an
# oscillator cycle serve; the oscillator search keeps 5 ps steps.
set steps_a_cycle   25
set lock_window     100e-12
set lock_block      16
set lock_count      4
set trim_gain       150e6
set trim_code       32
set curve_points    {0.5 0.75 1.05 1.3}
# P is read this many oscillator cycles after an fb edge, and the word
# launched at fb edge k sets the divider cycle that starts at edge k + 2
set sample_cycle    14
set divider_latency 2
# Clock-to-output and routing of the P flip-flops in the logic
set p_delay_ps      400
# Settling run: first reference edge this long after the second divider edge
set phase_error     1e-9
# Transistor run: first reference edge, a few ns after the divider starts
set transistor_tref 15e-9
# Mid-sweep of the falling Hershey-Kiss half, as the logic wrapper presets it
set f_top           16352
set f_mid           [expr {$f_top - (356 * 795 >> 8)}]
set ratio_mid       [expr {29.0 + $f_mid / 16384.0}]
set f_target        [expr {$ratio_mid / $ref_period}]

proc fail {message} {
    puts stderr "lock: $message"
    exit 1
}

proc note {message} {
    puts stderr $message
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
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
set half    [expr {$vdd / 2.0}]
cd $run_dir
set start_clock [clock milliseconds]

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
set out [open .spiceinit w]
puts $out "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $out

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
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice on $deck failed, see $log: $message"
    }
    set output [read_text $log]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\b|fatal|aborted|timestep too small|simulation interrupted} $line]} {
            fail "ngspice on $deck reported '$line', see $log"
        }
    }
    note [format "%s: %.0f s" $deck [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $output
}

proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# oscillator search on transistors: band, tuning curve, trim
# ------------------------------------------------------------------------------
proc oscillator_points {points} {
    global vdd header netlist root half
    set lines {}
    foreach point $points {
        lassign $point band vtune
        foreach source {vb3 vb2 vb1 vb0} bit [bits $band 4] {
            lappend lines "alter $source dc=[expr {$bit * $vdd}]"
        }
        lappend lines "alter vtune_src dc=$vtune" "let t_a = -1" "let t_b = -1" \
            "tran 5p 9n 0 5p" "let vd = v(outp) - v(outn)" \
            "meas tran t_a when vd=0 rise=10" "meas tran t_b when vd=0 rise=22" \
            "echo OSCPOINT $band $vtune \$&t_a \$&t_b" "destroy all"
    }
    set text [fill_template lock_osc.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @ROOT@ $root @VCM_P@ [expr {$half + 0.2}] @VCM_N@ [expr {$half - 0.2}] \
        @POINTS@ [join $lines \n]]]
    set output [run_ngspice osc_[incr ::osc_runs].sp $text osc_$::osc_runs.log]

    set result {}
    foreach line [split $output \n] {
        if {[regexp {^OSCPOINT (\d+) (\S+) (\S+) (\S+)} $line -> band vtune t_a t_b]} {
            if {![string is double -strict $t_a] || ![string is double -strict $t_b] \
                    || $t_a <= 0 || $t_b <= $t_a} {
                fail "oscillator point band $band vtune $vtune was not measured"
            }
            lappend result [list $band $vtune [expr {12.0 / ($t_b - $t_a)}]]
        }
    }
    if {[llength $result] != [llength $points]} {
        fail "oscillator run gave [llength $result] of [llength $points] points"
    }
    return $result
}
set osc_runs 0

# Two bands fix the LC law 1/f^2 = a + b*band, which picks the band; the
# pick is checked and moved by one band at most twice.
proc predict_band {f0 f15} {
    set a [expr {1.0 / ($f0 * $f0)}]
    set b [expr {(1.0 / ($f15 * $f15) - $a) / 15.0}]
    set band [expr {int(round((1.0 / ($::f_target * $::f_target) - $a) / $b))}]
    return [expr {min(15, max(0, $band))}]
}

lassign [oscillator_points {{0 0.9} {15 0.9}}] first last
set f_band0  [lindex $first 2]
set f_band15 [lindex $last 2]
set band_step [expr {abs($f_band0 - $f_band15) / 15.0}]
set band [predict_band $f_band0 $f_band15]
set direction [expr {$f_band15 > $f_band0 ? 1 : -1}]
for {set trial 0} {$trial < 3} {incr trial} {
    set f_mid_band [lindex [oscillator_points [list [list $band 0.9]]] 0 2]
    note [format "band %d at 0.90 V: %.4f GHz" $band [expr {$f_mid_band / 1e9}]]
    set miss [expr {($f_target - $f_mid_band) / $band_step}]
    if {abs($miss) <= 0.6} {
        break
    }
    set band [expr {min(15, max(0, $band + $direction * int(round($miss))))}]
}

set points {}
foreach vtune $curve_points {
    lappend points [list $band $vtune]
}
set curve [dict create]
foreach point [oscillator_points $points] {
    dict set curve [lindex $point 1] [lindex $point 2]
}
dict set curve 0.9 $f_mid_band
set curve [lsort -stride 2 -real -index 0 $curve]
note "band $band tuning curve: $curve"
set previous {}
dict for {vtune frequency} $curve {
    if {$previous ne "" && $frequency <= [lindex $previous 1]} {
        fail "tuning curve of band $band does not rise at $vtune V"
    }
    if {$previous ne "" && $f_target >= [lindex $previous 1] && $f_target < $frequency} {
        lassign $previous v_low f_low
        set kvco [expr {($frequency - $f_low) / ($vtune - $v_low)}]
        set vtune_lock [expr {$v_low + ($f_target - $f_low) / $kvco}]
    }
    set previous [list $vtune $frequency]
}
if {![info exists vtune_lock] || $vtune_lock < 0.4 || $vtune_lock > $vdd - 0.4} {
    fail [format "band %d does not hold %.4f GHz inside the tuning window" $band [expr {$f_target / 1e9}]]
}
set chord [expr {([dict get $curve 1.3] - [dict get $curve 0.5]) / 0.8}]
set icp [expr {min(63, max(8, int(round($trim_code * $trim_gain / $chord))))}]
set vtune_start [expr {$vtune_lock + $vtune_offset}]
note [format "band %d, local gain %.1f MHz/V, chord gain %.1f MHz/V, lock point %.3f V, icp code %d" \
    $band [expr {$kvco / 1e6}] [expr {$chord / 1e6}] $vtune_lock $icp]

# ------------------------------------------------------------------------------
# preset shared by both runs
# ------------------------------------------------------------------------------
exec iverilog -g2012 -o lilac_cosim.vvp [file join $root tb lilac_cosim.sv] \
    {*}[lsort [glob [file join $root rtl *.sv]]]
exec iverilog -g2012 -o lilac_cosim_divider.vvp [file join $root tb lilac_cosim_divider.sv] \
    [file join $root tb lilac_cosim.sv] {*}[lsort [glob [file join $root rtl *.sv]]]

# The logic's outputs read 0 until its first event, so the buffered controls
# are held at their preset levels for the operating point.
proc preset_ic {prefix with_band} {
    global vdd band icp vtune_start half
    set ic [list "v(${prefix}vctrl)=$vtune_start" "v(${prefix}vtune)=$vtune_start" \
        "v(${prefix}en)=$vdd" "v(${prefix}det_en)=0" "v(${prefix}force1)=0" "v(${prefix}force0)=0"]
    foreach name {icp5 icp4 icp3 icp2 icp1 icp0} bit [bits $icp 6] {
        lappend ic "v(${prefix}$name)=[expr {$bit * $vdd}]"
    }
    if {$with_band} {
        foreach name {band3 band2 band1 band0} bit [bits $band 4] {
            lappend ic "v(${prefix}$name)=[expr {$bit * $vdd}]"
        }
        foreach name {p3 p2 p1 p0} bit [bits 14 4] {
            lappend ic "v(${prefix}$name)=[expr {$bit * $vdd}]"
        }
        lappend ic "v(${prefix}lp)=[expr {$half + 0.2}]" "v(${prefix}ln)=[expr {$half - 0.2}]"
    }
    return [join $ic " "]
}

proc plusargs {extra} {
    global band icp
    set args [list "+band=$band" "+icp=$icp" "+spread=1" "+profile=0" "+midsweep" \
        "+p_delay_ps=$::p_delay_ps" {*}$extra]
    return [join [lmap arg $args {format {"%s"} $arg}] " "]
}

# ------------------------------------------------------------------------------
# transistor run: ten reference cycles started in lock
# ------------------------------------------------------------------------------
set loop_save {v(ref_clk) v(xtop.fb) v(xtop.xpfd.fb_clk) v(xtop.vctrl) v(xtop.vtune) v(xtop.lp) v(xtop.ln)
    v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) i(vdda)}
set tmax [format %.3g [expr {1.0 / ($steps_a_cycle * $f_target)}]]

proc loop_deck {tref stop waves} {
    global header netlist root loop_save tmax
    return [fill_template lock_loop.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @ROOT@ $root @TREF@ $tref \
        @SIMARGS@ "\"lilac_cosim.vvp\" [plusargs {}]" @IC@ [preset_ic xtop. 1] \
        @SAVE@ [join $loop_save " "] @TSTEP@ $tmax @TSTOP@ $stop @TMAX@ $tmax \
        @WAVES@ $waves @WRITE@ [join $loop_save " "]]]
}


# The detector is enabled after the divider's first, partial cycle. The
# reference starts at a fixed time, so the first correction can have either
# sign, and the check follows the edge pair the detector saw.
set stop [expr {$transistor_tref + ($check_cycles + 1.5) * $ref_period}]
run_ngspice loop.sp [loop_deck $transistor_tref $stop loop.txt] loop.log

set names {v(ref_clk) v(xtop.fb) v(xtop.vctrl) v(xtop.lp) v(xtop.ln)
    v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) i(vdda)}
set waves [lockmeas::read_columns loop.txt $names]
set time [dict get $waves time]
set ref_edges [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $half]
set fb_edges  [lockmeas::rising_edges $time [dict get $waves v(xtop.fb)] $half]
set tank [lmap p [dict get $waves v(xtop.lp)] n [dict get $waves v(xtop.ln)] {expr {$p - $n}}]
set vco_edges [lockmeas::rising_edges $time $tank 0.0]

# Count: each divider cycle against the P word it was given
set read_offset [expr {$sample_cycle / $f_target}]
set fb_edges [lmap edge $fb_edges {expr {$edge + $read_offset < [lindex $time end] ? $edge : [continue]}}]
set words [lockmeas::sample_word $fb_edges \
    [list [dict get $waves v(xtop.p3)] [dict get $waves v(xtop.p2)] \
          [dict get $waves v(xtop.p1)] [dict get $waves v(xtop.p0)]] \
    $time $half $read_offset]
set count_errors 0
set counted 0
set transistor_ratios {}
set ratios [lockmeas::divider_ratios $vco_edges $fb_edges]
for {set cycle 0} {$cycle < [llength $ratios]} {incr cycle} {
    # The first cycle is partial, and the next one still holds a word that
    # the divider took before the logic drove P.
    if {$cycle < $divider_latency} {
        continue
    }
    set ratio [lindex $ratios $cycle]
    set expected [expr {16 + [lindex $words $cycle-$divider_latency]}]
    lappend transistor_ratios "$ratio/$expected"
    if {$ratio != $expected} {
        incr count_errors
    }
    incr counted
}
if {$counted < $check_cycles - 2} {
    fail "transistor run gave only $counted divider cycles"
}

# Correction: the detector runs from the divider's first falling edge, so a
# divider edge after the first one and ahead of the first reference edge
# sets dn and must lower vctrl; otherwise the reference sets up first and
# vctrl must rise.
set first_ref [lindex $ref_edges 0]
set fb_ahead [lmap edge [lrange $fb_edges 1 end] {expr {$edge < $first_ref ? $edge : [continue]}}]
if {[llength $fb_ahead]} {
    set fb_near [lindex $fb_ahead end]
} else {
    set fb_near [lindex [lmap edge $fb_edges {expr {$edge > $first_ref ? $edge : [continue]}}] 0]
}
set initial_transistor [expr {$fb_near - $first_ref}]
set fb_before [expr {min($fb_near, $first_ref)}]
set vctrl [dict get $waves v(xtop.vctrl)]
proc value_at {times values at} {
    set index [lsearch -sorted -real -bisect $times $at]
    return [lindex $values $index]
}
set vctrl_before [value_at $time $vctrl [expr {$fb_before - 0.2e-9}]]
set vctrl_after  [value_at $time $vctrl [expr {max($fb_near, $first_ref) + 4e-9}]]
set correction [expr {$vctrl_after - $vctrl_before}]
set correction_ok [expr {($initial_transistor < 0) == ($correction < 0) && abs($correction) > 1e-4}]

# Divider delay for the fitted model, and supply power in lock
set mmd_delay [lockmeas::divider_delay $vco_edges [lrange $fb_edges 1 end]]
set power [lockmeas::mean_power $time [dict get $waves i(vdda)] $vdd \
    [expr {$first_ref + 4 * $ref_period}] [expr {$first_ref + $check_cycles * $ref_period}]]
set transistor_values [lockmeas::distinct [lrange $words 1 end]]
note "transistor run: ratios counted/given $transistor_ratios"
note [format "transistor run: fb %+.0f ps against ref, vctrl moved %+.2f mV, divider delay %.0f ps" \
    [expr {$initial_transistor * 1e12}] [expr {$correction * 1e3}] [expr {$mmd_delay * 1e12}]]

# ------------------------------------------------------------------------------
# settling run: fitted oscillator and divider
# ------------------------------------------------------------------------------
set settle_save {v(ref_clk) v(xpfd.fb_clk) v(fb) v(vctrl) v(vtune) v(p3) v(p2) v(p1) v(p0)}

# Tuning curve as a piecewise-linear expression of v(vtune) in GHz
proc curve_expression {curve} {
    set points [lmap {vtune frequency} $curve {list $vtune [expr {$frequency / 1e9}]}]
    set segments {}
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] v0 f0
        lassign [lindex $points $index+1] v1 f1
        set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
        lappend segments [list $v1 [format "%.9g+%.9g*(v(vtune)-%g)" $f0 $slope $v0]]
    }
    set expression [lindex $segments end 1]
    foreach segment [lreverse [lrange $segments 0 end-1]] {
        lassign $segment limit piece
        set expression "v(vtune)<$limit ? $piece : $expression"
    }
    return $expression
}

proc settle_deck {tref stop waves} {
    global header netlist settle_save curve mmd_delay
    set tmax [format %.3g [expr {$::ref_period / 50}]]
    return [fill_template lock_settle.sp [list @HEADER@ $header @NETLIST@ $netlist @TREF@ $tref \
        @FVCO@ [curve_expression $curve] @FBDELAY@ [format %.4g $mmd_delay] \
        @SIMARGS@ "\"lilac_cosim_divider.vvp\" [plusargs {}]" @IC@ [preset_ic "" 0] \
        @SAVE@ [join $settle_save " "] @TSTEP@ $tmax @TSTOP@ $stop @TMAX@ $tmax \
        @WAVES@ $waves @WRITE@ [join $settle_save " "]]]
}

# Nothing before the first reference edge depends on the reference, so a
# short run with it held off gives the second divider edge, and the main run
# puts its first reference edge 1 ns after it (0.1 ns to the source's 50 %).
run_ngspice align_settle.sp [settle_deck 1 30n align_settle.txt] align_settle.log
set waves [lockmeas::read_columns align_settle.txt {v(fb)}]
set edges [lockmeas::rising_edges [dict get $waves time] [dict get $waves v(fb)] $half]
if {[llength $edges] < 2} {
    fail "the settling run's divider gave fewer than two edges in 30 ns"
}
set tref [format %.6g [expr {[lindex $edges 1] + $phase_error - 0.1e-9}]]
run_ngspice settle.sp [settle_deck $tref $settle_stop settle.txt] settle.log

set waves [lockmeas::read_columns settle.txt $settle_save]
set time [dict get $waves time]
set ref_edges [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $half]
set fb_edges  [lockmeas::rising_edges $time [dict get $waves v(fb)] $half]
# Phase error at the detector's flip-flop clocks, both behind a clkbuf_4
set clock_edges [lockmeas::rising_edges $time [dict get $waves v(xpfd.fb_clk)] $half]
set errors [lockmeas::phase_errors $ref_edges $clock_edges]
set result [lockmeas::settle $errors $lock_window $lock_block $lock_count]
set read_edges [lmap edge $fb_edges {expr {$edge + $read_offset < [lindex $time end] ? $edge : [continue]}}]
set words [lockmeas::sample_word $read_edges \
    [list [dict get $waves v(p3)] [dict get $waves v(p2)] [dict get $waves v(p1)] [dict get $waves v(p0)]] \
    $time $half $read_offset]
set values [lockmeas::distinct $words]

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
set settled [dict get $result locked]
set locked [expr {$settled && $count_errors == 0 && $correction_ok}]
set settle_time [dict get $result settle_time]
note [format "settling run: initial error %+.0f ps, P took %s" \
    [expr {[lindex $errors 0 1] * 1e12}] $values]
note [format "wall time %.0f s, run folder %s" \
    [expr {([clock milliseconds] - $start_clock) / 1000.0}] $run_dir]

puts "locked = $locked"
puts "settled = $settled"
puts [format "settle_us = %.4f" [expr {$settle_time < 0 ? -1 : $settle_time * 1e6}]]
puts [format "residual_ps = %.2f" [expr {[dict get $result residual] * 1e12}]]
puts [format "worst_block_ps = %.2f" [expr {[dict get $result worst_block] * 1e12}]]
puts [format "initial_error_ps = %.1f" [expr {[lindex $errors 0 1] * 1e12}]]
puts "p_values = [llength $values]"
puts "count_errors = $count_errors"
puts "counted_cycles = $counted"
puts "correction_ok = $correction_ok"
puts [format "correction_mv = %.3f" [expr {$correction * 1e3}]]
puts "p_values_transistor = [llength $transistor_values]"
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "divider_delay_ps = %.1f" [expr {$mmd_delay * 1e12}]]
puts "band = $band"
puts "icp_code = $icp"
puts [format "kvco_mhz_v = %.1f" [expr {$kvco / 1e6}]]
puts [format "vtune_lock_v = %.4f" $vtune_lock]
