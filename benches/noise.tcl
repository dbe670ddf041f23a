#!/usr/bin/env tclsh
# ==============================================================================
# noise.tcl                      phase noise and jitter estimate, one corner
# ==============================================================================

package require Tcl 8.6
if {[info commands lockmeas::log_error] eq ""} {
    source [file join [file dirname [file normalize [info script]]] lockmeas.tcl]
}

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # loop at lock
    variable reference_hz   100e6
    variable ratio          30
    variable filter         {4200.0 150e-12 10e-12 4000.0 0.8e-12}
    variable trim_gain      150e6
    variable trim_code      32
    variable search_vtune   0.9
    variable gain_points    {0.5 1.3}

    # tank kicks: 1.5 cycles apart plus half a cycle times a van der Corput
    # sequence, so that their phases fill the cycle evenly even when the
    # loaded tank runs a few percent off the search's frequency. A 10 mA kick
    # of 10 ps is 100 fC, about 5 % of the tank's charge swing, so the phase
    # response stays linear.
    variable kick_count     20
    variable kick_current   10e-3
    variable kick_edge      2e-12
    variable kick_flat      8e-12
    variable kick_start     2.5e-9
    variable kick_tail      0.5e-9
    variable steps_a_cycle  100
    variable bias_points    8

    # tail gain: two runs with the tail mirror's input current moved by
    # -step and +step, each read over rising crossings first to middle and
    # middle to last. The varactor gates settle from the start over about
    # 30 ns, which raises the gain by a third, so the readings begin after
    # 40 ns. The tank starts at its natural common mode, first guessed as a
    # fraction of vdd and then taken from the band search.
    variable tail_gate      xvco.ngate
    variable tail_devices   {xbias xvco.xmb1 xvco.xrf1 xvco.xmcf* xvco.xmen1}
    variable tail_step      1e-6
    variable gain_crossings {120 180 240}
    variable gain_steps     50
    variable drift_limit    0.1
    variable common_guess   0.57
    variable common         ""

    # nodes that the tank deck holds or senses, or seeds by its own .nodeset,
    # and so takes no seed from its mean operating point
    variable held_nodes     {lp ln hp hn outp outn out_p out_n out_s sum_a
                             xvco.vb? xvco.gp? xvco.gn?}

    # band, frequency at the search voltage, chord, lock point and common
    # mode from the model bench, or empty for the own search
    variable given          {}

    variable cpu 0.0
    variable search_cpu 0.0
    variable vdd 1.8
    variable runs 0
    variable search_runs 0
}

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
proc noise::fail {message} {
    puts stderr "noise: $message"
    exit 1
}

proc noise::note {message} {
    puts stderr $message
}

proc noise::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc noise::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc noise::fill_template {template fields} {
    variable root
    set text [string map $fields [read_text [file join $root benches $template]]]
    if {[regexp {@[A-Z_]+@} $text field]} {
        error "template $template: field $field left unset"
    }
    return $text
}

proc noise::bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Band word through the top level's kit buffers
proc noise::band_lines {band vdd} {
    set lines {}
    foreach index {3 2 1 0} bit [bits $band 4] {
        lappend lines "vb$index db$index 0 [expr {$bit * $vdd}]" \
            "xbb$index db$index 0 0 vddd vddd band$index sky130_fd_sc_hd__buf_2"
    }
    return [join $lines \n]
}

proc noise::code_lines {code vdd} {
    set lines {}
    foreach index {5 4 3 2 1 0} bit [bits $code 6] {
        lappend lines "vbi$index dicp$index 0 [expr {$bit * $vdd}]" \
            "xbi$index dicp$index 0 0 vddd vddd icp$index sky130_fd_sc_hd__buf_2"
    }
    return [join $lines \n]
}

# The top level's estimated wire loads on the given nets, to ground
proc noise::top_wires {nodes} {
    variable root
    set lines {}
    foreach line [split [read_text [file join $root spice lilac_top.spice]] \n] {
        if {[regexp -nocase {^(cw\S*)\s+(\S+)\s+vss\s+(\S+)} $line -> name node value]
                && [string tolower $node] in $nodes} {
            lappend lines "$name $node 0 $value"
        }
    }
    if {[llength $lines] != [llength $nodes]} {
        error "lilac_top.spice holds wire loads for [llength $lines] of [llength $nodes] nets"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# body noise of the xhigh_po resistors
# ------------------------------------------------------------------------------
# The kit models the body of res_xhigh_po as a resistor whose value is an
# expression of its own voltage, and ngspice gives such a resistor no noise.
# For the .noise decks each instance gets a companion: the thermal current of
# a resistor of the body's value, shorted by a 0 V source and mirrored across
# the instance's terminals. It carries no DC or signal current.
proc noise::noisy_netlist {text} {
    set statements {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $statements]} {
            lset statements end "[lindex $statements end]\n$line"
        } else {
            lappend statements $line
        }
    }
    set result {}
    foreach statement $statements {
        lappend result $statement
        set flat [string map {"\n+" " "} $statement]
        if {![regexp -nocase {^x\S*\s.*sky130_fd_pr__res_xhigh_po} $flat]} {
            continue
        }
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)\s} $flat -> name first second whole fraction]} {
            error "unparsed res_xhigh_po instance: $flat"
        }
        if {![regexp -nocase {\sl=([0-9.eE+-]+)} $flat -> length]} {
            error "resistor $name has no length"
        }
        set width $whole.$fraction
        set body "sw_sky130_fd_pr__res_xhigh_po_rs*($length-0.0592)/($width-0.056+2*sw_polycd-0.0672*max(0.69-$width,0))"
        set tag [string tolower $name]
        lappend result "rnz_$tag 0 nz_$tag {$body} tc1=-1.47e-3 tc2=2.7e-6" \
            "vnz_$tag nz_$tag 0 0" "fnz_$tag $first $second vnz_$tag 1"
    }
    return [join $result \n]
}

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
# bash's times gives the CPU of each run, since ngspice prints none of its own.
proc noise::run {deck text} {
    variable cpu
    variable runs
    write_text $deck $text
    set log [file rootname $deck].log
    set script "ngspice -b $deck > $log 2>&1; echo \$? > $deck.status; times > $deck.times"
    exec bash -c $script
    incr runs
    set child [lindex [split [string trim [read_text $deck.times]] \n] end]
    set seconds [cpu_seconds $child]
    set cpu [expr {$cpu + $seconds}]
    set output [read_text $log]
    if {[string trim [read_text $deck.status]] ne "0"} {
        error "ngspice on $deck failed, see $log"
    }
    set line [log_error $output]
    if {$line ne ""} {
        error "ngspice on $deck reported '$line', see $log"
    }
    note [format "%s: %.1f s CPU" $deck $seconds]
    return $output
}

# The trap step can collapse at a transient's very last point, where the
# varactor model overflows although every earlier point converged. Such a
# run is repeated once with every stop a third of a period later. build is
# a command that takes that delay and returns the deck's text.
proc noise::run_shifted {deck build stop period} {
    set delay 0.0
    for {set attempt 0} {1} {incr attempt} {
        if {![catch {run $deck [{*}$build $delay]} output]} {
            return $output
        }
        set log [read_text [file rootname $deck].log]
        if {$attempt > 0 || ![collapsed_at_stop $log [expr {$stop + $delay}] [expr {$period / 10}]]} {
            error $output
        }
        note "$deck: time step collapsed at the stop time, run again with a later stop"
        set delay [expr {$period / 3}]
    }
}

proc noise::collapsed_at_stop {log stop tolerance} {
    if {![regexp {Timestep too small; time = ([0-9.eE+-]+)} $log -> time] || ![is_number $time]} {
        return 0
    }
    return [expr {abs($time - $stop) <= $tolerance}]
}

# A varactor cosh overflow in the first Newton steps of an operating point
# passes when a stepping method completes after it, as in the lock bench.
# Any other error line, or an overflow left standing, is returned.
proc noise::log_error {output} {
    return [lockmeas::log_error $output]
}

# Child user and system time from a bash times line such as "0m3.1s 0m0.2s"
proc noise::cpu_seconds {line} {
    if {![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} $line -> user_min user_s system_min system_s]} {
        error "no CPU time in '$line'"
    }
    return [expr {60 * $user_min + $user_s + 60 * $system_min + $system_s}]
}

# Numbers after the tag, and after the key when one is given, on the one
# output line that starts that way
proc noise::tagged {output tag count {key ""}} {
    set lead [expr {$key eq "" ? 1 : 2}]
    set found {}
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $tag && ($key eq "" || [lindex $fields 1] eq $key)} {
            lappend found [lrange $fields $lead end]
        }
    }
    if {[llength $found] != 1} {
        error "expected one $tag $key line, found [llength $found]"
    }
    set values [lindex $found 0]
    if {[llength $values] != $count} {
        error "$tag $key line holds [llength $values] values, expected $count"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "$tag $key line holds '$value', not a number"
        }
    }
    return $values
}

# A finite decimal number; Tcl itself also takes nan and inf
proc noise::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# ------------------------------------------------------------------------------
# band, gain and lock point from the oscillator alone
# ------------------------------------------------------------------------------
# Frequency from rising crossings 3 to 7 of a 2.5 ns run at each point, at
# 50 steps a cycle, with every point in one ngspice run
proc noise::vco_frequencies {points context} {
    variable vdd
    incr ::noise::search_runs
    set lines {}
    foreach point $points {
        lassign $point band vtune
        foreach index {3 2 1 0} bit [bits $band 4] {
            lappend lines "alter vb$index dc=[expr {$bit * $vdd}]"
        }
        lappend lines "alter vtune_src dc=$vtune" "let t_a = -1" "let t_b = -1" "let cm = -1" \
            "tran 6.7e-12 2.5e-9 0 6.7e-12" "let vd = v(lp) - v(ln)" \
            "let vc = (v(lp) + v(ln)) / 2" \
            "meas tran t_a when vd=0 rise=3" "meas tran t_b when vd=0 rise=7" \
            "meas tran cm avg vc from=1.5n to=2.5n" \
            "echo VCOPOINT ${band}_$vtune \$&t_a \$&t_b \$&cm" "destroy all"
    }
    set text [fill_template noise_vco.sp [dict merge $context [list @VTUNE@ [lindex $points 0 1] \
        @BAND@ [band_lines [lindex $points 0 0] $vdd] @POINTS@ [join $lines \n] \
        @IC@ [tank_ic $vdd]]]]
    set before $::noise::cpu
    set output [run vco_$::noise::search_runs.sp $text]
    set ::noise::search_cpu [expr {$::noise::search_cpu + $::noise::cpu - $before}]
    set result {}
    set modes {}
    foreach point $points {
        lassign $point band vtune
        lassign [tagged $output VCOPOINT 3 ${band}_$vtune] t_a t_b cm
        if {$t_a <= 0 || $t_b <= $t_a || $cm <= 0 || $cm >= $vdd} {
            error "oscillator point band $band at $vtune V was not measured"
        }
        lappend result [expr {4.0 / ($t_b - $t_a)}]
        lappend modes $cm
    }
    set ::noise::common [expr {[tcl::mathop::+ {*}$modes] / [llength $modes]}]
    return $result
}

# Tank start: 0.4 V apart about the common mode that the last search run
# measured, so that the start kicks neither the tail gate nor the ladder
proc noise::tank_ic {vdd} {
    variable common
    variable common_guess
    set middle [expr {$common eq "" ? $common_guess * $vdd : $common}]
    return [format "v(lp)=%.4f v(ln)=%.4f" [expr {$middle + 0.2}] [expr {$middle - 0.2}]]
}

# LC law 1/f^2 = a + b band through the two end bands, rounded to a code
proc noise::predict_band {f_first f_last target} {
    if {$f_first <= 0 || $f_last <= 0 || $f_first == $f_last} {
        error "end bands at $f_first and $f_last Hz give no band law"
    }
    set a [expr {1.0 / ($f_first * $f_first)}]
    set b [expr {(1.0 / ($f_last * $f_last) - $a) / 15.0}]
    set band [expr {int(round((1.0 / ($target * $target) - $a) / $b))}]
    return [expr {min(15, max(0, $band))}]
}

# Band whose frequency at the search voltage lies nearest the target, with
# its gain between the trim points and at the search voltage
proc noise::find_band {context target} {
    variable search_vtune
    variable gain_points
    lassign [vco_frequencies [list [list 0 $search_vtune] [list 15 $search_vtune]] $context] f_first f_last
    set band [predict_band $f_first $f_last $target]
    set step [expr {abs($f_first - $f_last) / 15.0}]
    set direction [expr {$f_last > $f_first ? 1 : -1}]
    for {set trial 0} {$trial < 3} {incr trial} {
        lassign [vco_frequencies [list [list $band $search_vtune]] $context] f_band
        set miss [expr {($target - $f_band) / $step}]
        if {abs($miss) <= 0.6} {
            break
        }
        set band [expr {min(15, max(0, $band + $direction * int(round($miss))))}]
    }
    set curve [vco_frequencies [lmap vtune $gain_points {list $band $vtune}] $context]
    lassign $gain_points v_low v_high
    lassign $curve f_low f_high
    set chord [expr {($f_high - $f_low) / ($v_high - $v_low)}]
    if {$chord <= 0} {
        error "band $band does not tune upward"
    }
    set lock [expr {$search_vtune + ($target - $f_band) / $chord}]
    return [dict create band $band frequency $f_band chord $chord lock $lock]
}

# Search results handed over by a bench, checked as the own search would be
proc noise::given_search {given vdd} {
    foreach name {band frequency chord lock common code} {
        if {![dict exists $given $name]} {
            error "given search holds no $name"
        }
        if {![is_number [dict get $given $name]]} {
            error "given search $name is not a number: '[dict get $given $name]'"
        }
    }
    set band [dict get $given band]
    if {![string is integer -strict $band] || $band < 0 || $band > 15} {
        error "given band $band is no band code"
    }
    if {[dict get $given chord] <= 0} {
        error "band $band does not tune upward"
    }
    if {[dict get $given frequency] <= 0} {
        error "given frequency [dict get $given frequency] Hz is not positive"
    }
    set common [dict get $given common]
    if {$common <= 0 || $common >= $vdd} {
        error "given tank common mode $common V lies outside the supply"
    }
    set code [dict get $given code]
    if {![string is integer -strict $code] || $code < 8 || $code > 63} {
        error "given pump code $code lies outside the trim range 8 to 63"
    }
    return [dict create band $band frequency [dict get $given frequency] \
        chord [dict get $given chord] lock [dict get $given lock] common $common code $code]
}

# ------------------------------------------------------------------------------
# tank kicks
# ------------------------------------------------------------------------------
# Start of each kick: 1.5 cycles apart, each moved on by half a cycle times
# the base-2 van der Corput value of its pair's index. Even kicks then fill
# the first half of the cycle and odd kicks the second.
proc noise::kick_times {start period count} {
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        set fraction 0.0
        set weight 0.5
        for {set rest [expr {$index >> 1}]} {$rest > 0} {set rest [expr {$rest >> 1}]} {
            set fraction [expr {$fraction + ($rest & 1) * $weight}]
            set weight [expr {$weight / 2}]
        }
        lappend times [expr {$start + (1.5 * $index + 0.5 * $fraction) * $period}]
    }
    return $times
}

# Trapezoid current pulses as a PWL list; the charge is current * (edge + flat)
proc noise::kick_pwl {times current edge flat} {
    set points {0 0}
    foreach time $times {
        foreach {offset level} [list 0 0 $edge $current [expr {$edge + $flat}] $current \
                [expr {2 * $edge + $flat}] 0] {
            lappend points [format %.6e [expr {$time + $offset}]] [format %.6g $level]
        }
    }
    return [join $points " "]
}

proc noise::kick_charge {current edge flat} {
    return [expr {$current * ($edge + $flat)}]
}

proc noise::kick_text {loaded tmax stop delay} {
    set control [join [list "tran $tmax [format %.4g [expr {$stop + $delay}]] 0 $tmax" \
        "wrdata tank.txt v(lp) v(ln)" "echo NOISE_OSC done"] \n]
    return [fill_template noise_osc.sp [dict merge $loaded [list @CONTROL@ $control]]]
}

# ------------------------------------------------------------------------------
# frequency against the tail gate
# ------------------------------------------------------------------------------
# Two runs of the oscillator, with lilac_lf on vtune, and the tail mirror's
# input current moved by -step and +step. The gain is the change of frequency over the change of
# the tail gate's mean, both read from the middle to the last crossing. The
# gain read from the first to the middle crossing must agree within the drift
# limit, or the tank and its bias had not settled.
proc noise::tail_gain {context band_text vtune period} {
    variable gain_crossings
    variable gain_steps
    variable drift_limit
    lassign $gain_crossings first middle last
    set tmax [format %.4g [expr {$period / $gain_steps}]]
    set marks [lmap count $gain_crossings {format %.4g [expr {$count * $period}]}]
    set stop [expr {($last + 2) * $period}]
    set build [list noise::gain_text $context $band_text $vtune $tmax $stop $marks]
    set output [run_shifted noise_gain.sp $build $stop $period]
    foreach name {low high} {
        lassign [tagged $output GAIN 5 $name] t_a t_b t_c gate_a gate_b
        if {!($t_a > 0 && $t_b > $t_a && $t_c > $t_b && $gate_a > 0 && $gate_b > 0)} {
            error "tail gain run $name was not measured"
        }
        set reading($name) [list [expr {($middle - $first) / ($t_b - $t_a)}] \
            [expr {($last - $middle) / ($t_c - $t_b)}] $gate_a $gate_b]
    }
    return [gain_figures $reading(low) $reading(high) $drift_limit]
}

proc noise::gain_text {context band_text vtune tmax stop marks delay} {
    variable vdd
    variable tail_step
    variable tail_gate
    variable gain_crossings
    lassign $gain_crossings first middle last
    set lines {}
    foreach {name current} [list low [expr {-$tail_step}] high $tail_step] {
        lappend lines "alter itail dc=$current" \
            "tran $tmax [format %.4g [expr {$stop + $delay}]] 0 $tmax" \
            "let t_a = -1" "let t_b = -1" "let t_c = -1" "let gate_a = -1" "let gate_b = -1" \
            "let vd = v(lp) - v(ln)" \
            "meas tran t_a when vd=0 rise=$first" "meas tran t_b when vd=0 rise=$middle" \
            "meas tran t_c when vd=0 rise=$last" \
            "meas tran gate_a avg v($tail_gate) from=[lindex $marks 0] to=[lindex $marks 1]" \
            "meas tran gate_b avg v($tail_gate) from=[lindex $marks 1] to=[lindex $marks 2]" \
            "echo GAIN $name \$&t_a \$&t_b \$&t_c \$&gate_a \$&gate_b" "destroy all"
    }
    lappend lines "echo NOISE_GAIN done"
    return [fill_template noise_vco.sp [dict merge $context [list \
        @VTUNE@ $vtune @BAND@ $band_text @IC@ [tank_ic $vdd] @POINTS@ [join $lines \n]]]]
}

# Gain of one window pair: frequency and gate readings {early late} of the
# low and the high run
proc noise::window_gain {low_frequency high_frequency low_gate high_gate} {
    set step [expr {$high_gate - $low_gate}]
    set change [expr {$high_frequency - $low_frequency}]
    if {$step == 0} {
        error "the tail gate did not move"
    }
    if {$change == 0} {
        error "the frequency did not move with the tail gate"
    }
    return [expr {$change / $step}]
}

# Each reading is {early_frequency late_frequency early_gate late_gate}. The
# late gain is kept, and the early one must agree with it within the limit.
proc noise::gain_figures {low high limit} {
    lassign $low early_f_low late_f_low early_g_low late_g_low
    lassign $high early_f_high late_f_high early_g_high late_g_high
    set early [window_gain $early_f_low $early_f_high $early_g_low $early_g_high]
    set late [window_gain $late_f_low $late_f_high $late_g_low $late_g_high]
    set drift [expr {($early - $late) / $late}]
    if {abs($drift) > $limit} {
        error [format "tail gain drifts by %.1f %% between its windows" [expr {100 * $drift}]]
    }
    return [dict create gain $late gate_step [expr {$late_g_high - $late_g_low}] \
        frequency [expr {0.5 * ($late_f_low + $late_f_high)}] drift $drift]
}

# ------------------------------------------------------------------------------
# operating point seeds
# ------------------------------------------------------------------------------
# .nodeset lines from the ".ic v(node) = value" lines of ngspice's wrnodev,
# leaving out nodes that match a pattern of skip
proc noise::nodeset_lines {text skip} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\) = (\S+)$} $line -> node value] || ![is_number $value]} {
            error "unparsed node voltage line '$line'"
        }
        set kept 1
        foreach pattern $skip {
            if {[string match -nocase $pattern $node]} {
                set kept 0
                break
            }
        }
        if {$kept} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    if {![llength $lines]} {
        error "no node voltages to seed from"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# one corner
# ------------------------------------------------------------------------------
proc noise::estimate {header netlist vdd} {
    variable root
    variable reference_hz
    variable ratio
    variable filter
    variable trim_gain
    variable trim_code
    variable kick_count
    variable kick_current
    variable kick_edge
    variable kick_flat
    variable kick_start
    variable kick_tail
    variable steps_a_cycle
    variable bias_points

    set ::noise::vdd $vdd
    set half [expr {$vdd / 2.0}]
    set ::noise::common ""
    set context [dict create @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @WIRES@ [top_wires {lp ln outp outn vtune ibias_vco}]]
    set target [expr {$ratio * $reference_hz}]

    # band, gain, trim
    # Run on its own, the bench finds these with the oscillator alone and
    # sets the pump code by its own rule from the chord. The model bench
    # hands over the band, chord, lock point, tank common mode and the
    # sequencer's trimmed code of its own search in given.
    variable given
    if {[dict size $given]} {
        set search [given_search $given $vdd]
        set ::noise::common [dict get $search common]
    } else {
        set search [find_band $context $target]
        dict set search code [expr {min(63, max(8, int(round($trim_code * $trim_gain / [dict get $search chord]))))}]
    }
    dict with search {}
    set icp_code $code
    set lock [format %.4f [expr {min($vdd - 0.4, max(0.4, $lock))}]]
    note [format "band %d at %.4f GHz, gain %.1f MHz/V, code %d, lock point %s V" \
        $band [expr {$frequency / 1e9}] [expr {$chord / 1e6}] $icp_code $lock]

    set band_text [band_lines $band $vdd]
    write_text noisy_netlist.spice [noisy_netlist [read_text $netlist]]
    set noisy [dict create @NETLIST@ [file join [pwd] noisy_netlist.spice]]

    # pump at the trimmed code
    set output [run noise_pump.sp [fill_template noise_pump.sp [dict merge $context $noisy [list \
        @VCTRL@ $lock @VDD@ $vdd @CODE@ [code_lines $icp_code $vdd]]]]]
    set up  [tagged $output PUMP 1 up]
    set dn  [tagged $output PUMP 1 dn]
    # i(vsense) flows from the holding source into vctrl, against the pump
    set icp [expr {0.5 * ($dn - $up)}]
    if {$icp <= 0} {
        error "pump gives no current at code $icp_code"
    }

    # on-time share from the detector's pulses at zero phase error
    set output [run noise_pulse.sp [fill_template noise_pulse.sp [dict merge $context [list \
        @VCTRL@ $lock @HALF@ $half @CODE@ [code_lines $icp_code $vdd] \
        @IC@ "v(up)=0 v(dn)=0 v(up_b)=$vdd v(dn_b)=$vdd"]]]]
    lassign [tagged $output PULSE 2] width_up width_dn
    if {$width_up <= 0 || $width_dn <= 0 || $width_up > 2e-9 || $width_dn > 2e-9} {
        error "detector pulses of $width_up and $width_dn s were not measured"
    }
    set share [expr {min($width_up, $width_dn) * $reference_hz}]

    # filter
    run noise_filter.sp [fill_template noise_filter.sp [dict merge $context $noisy [list @VCTRL@ $lock \
        @BAND@ $band_text @WIRES@ [top_wires {lp ln outp outn vtune ibias_vco}]]]]

    # edges
    set stages {reference:ref divider:div detector:fbb detector:ff}
    set holds {}
    set currents {}
    set admittances {}
    set noises {}
    foreach stage $stages {
        set name [lindex [split $stage :] 1]
        lappend holds "vhold_$name hold_$name 0 dc {vdd/2} ac 1" \
            "vsense_$name hold_$name ${name}_out 0" \
            "hsense_$name sense_$name 0 vsense_$name 1" \
            "rsense_$name sense_$name 0 1g noisy=0"
        lappend currents "echo EDGE_I $name \$&i(vsense_$name)"
        lappend admittances "let c_$name = imag(i(vsense_$name)) / (2 * pi * 1e9)" \
            "echo EDGE_C $name \$&c_$name"
        lappend noises "destroy all" "noise v(sense_$name) vhold_$name dec 2 1e4 1e10 1" "setplot noise1" \
            "wrdata edge_$name.txt all"
    }
    set output [run noise_edge.sp [fill_template noise_edge.sp [dict merge $context [list \
        @HOLDS@ [join $holds \n] @CURRENTS@ [join $currents \n] \
        @ADMITTANCES@ [join $admittances \n] @NOISE@ [join $noises \n]]]]]
    set edge_lines {}
    foreach stage $stages {
        set name [lindex [split $stage :] 1]
        set current [expr {abs([tagged $output EDGE_I 1 $name])}]
        set capacitance [tagged $output EDGE_C 1 $name]
        if {$current <= 0 || $capacitance <= 0} {
            error "edge stage $name: current $current A, capacitance $capacitance F"
        }
        lappend edge_lines [format "edge_%s %.6g %.6g" $name $current $capacitance]
    }

    # kick run with the divider, buffer and detector loads
    set period [expr {1.0 / $frequency}]
    set kicks [kick_times $kick_start $period $kick_count]
    set stop [expr {[lindex $kicks end] + $kick_tail + 2 * $period}]
    set tmax [format %.4g [expr {$period / $steps_a_cycle}]]
    set loaded [dict merge $context [list @VTUNE@ $lock @BAND@ $band_text @IC@ [tank_ic $vdd] \
        @KICK_CHARGE@ [format %.3g [kick_charge $kick_current $kick_edge $kick_flat]] \
        @WIRES@ [top_wires {lp ln outp outn vtune fb ibias_vco ibias_mmd ibias_ob}] \
        @KICKS@ [kick_pwl $kicks $kick_current $kick_edge $kick_flat]]]
    run_shifted noise_osc.sp [list noise::kick_text $loaded $tmax $stop] $stop $period

    # tail gain of the oscillator alone
    set gain [tail_gain $context $band_text $lock $period]

    # tank bias points after the last kick has settled
    set after [expr {[lindex $kicks end] + $kick_tail}]
    set points [python points tank.txt $after $bias_points]
    set lines {}
    set index 0
    set sum 0.0
    foreach line [split $points \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "POINT"} {
            continue
        }
        lassign $fields _ point v_p v_n
        if {$point != $index || ![is_number $v_p] || ![is_number $v_n]} {
            error "bias point line '$line' out of order or garbled"
        }
        set sum [expr {$sum + $v_p + $v_n}]
        lappend lines "alter vhold_p dc=$v_p" "alter vhold_n dc=$v_n"
        foreach side {p n s} {
            lappend lines "noise v(out_$side) vtune_src dec 2 1e4 1e10 1" "setplot noise1" \
                "wrdata tank_${index}_$side.txt all" "destroy all"
        }
        incr index
    }
    if {$index != $bias_points} {
        error "kick run gave $index of $bias_points bias points"
    }

    # tail gate noise with the tank held at its mean
    variable tail_gate
    set middle [format %.6f [expr {$sum / (2 * $bias_points)}]]
    set hold [list "alter vhold_p dc=$middle" "alter vhold_n dc=$middle"]
    set tail [list {*}$hold "noise v($tail_gate) vtune_src dec 10 1e3 1e9 1" "setplot noise1" \
        "wrdata tail_gate.txt all" "destroy all"]
    set tank [dict merge $context $noisy [list @VTUNE@ $lock @BAND@ $band_text \
        @WIRES@ [top_wires {lp ln outp outn vtune ibias_vco}]]]

    # Every .noise run solves its own operating point, and from the deck's
    # seeds each one fails plain Newton and dynamic gmin stepping before true
    # gmin stepping completes. One operating point with the tank at its mean
    # seeds all 25 by .nodeset, so that each converges in a few iterations.
    file delete -force tank_op.txt
    run noise_tank_op.sp [fill_template noise_tank.sp [dict merge $tank [list @NODESET@ "" \
        @TAIL@ [join [list {*}$hold op "wrnodev tank_op.txt"] \n] @POINTS@ ""]]]
    set seeds [nodeset_lines [read_text tank_op.txt] $::noise::held_nodes]
    run noise_tank.sp [fill_template noise_tank.sp [dict merge $tank [list @NODESET@ $seeds \
        @TAIL@ [join $tail \n] @POINTS@ [join $lines \n]]]]

    # records for the model
    set settings [list "reference_hz $reference_hz" "vdd $vdd" "ratio $ratio" \
        "filter $filter" "icp [format %.6g $icp]" "kvco [format %.6g $chord]" \
        "tank_record tank.txt" "kick_count $kick_count" "kick_times $kicks" \
        "kick_width [expr {2 * $kick_edge + $kick_flat}]" \
        "kick_charge [kick_charge $kick_current $kick_edge $kick_flat]" \
        "bias_points $bias_points" "pump_on_share [format %.6g $share]" \
        "edge_count [llength $stages]" "edge_stages $stages" {*}$edge_lines \
        "tail_record tail_gate.txt" "tail_gain [format %.6g [dict get $gain gain]]" \
        "tail_gate_step [format %.6g [dict get $gain gate_step]]" \
        "tail_drift [format %.6g [dict get $gain drift]]" "tank_common [format %.6g $::noise::common]" \
        "tail_device_count [llength $::noise::tail_devices]" "tail_devices $::noise::tail_devices"]
    write_text noise_settings.txt [join $settings \n]
    set figures [python estimate . --spectra spectra.txt]
    return [dict create figures $figures band $band code $icp_code lock $lock icp $icp \
        chord $chord share $share common $::noise::common {*}$gain]
}

proc noise::python {args} {
    variable root
    variable cpu
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    if {[catch {exec bash -c "$python [file join $root model noise.py] $args; status=\$?; times >&2; exit \$status" 2> python.err} output]} {
        error "model/noise.py $args failed: [read_text python.err]"
    }
    set child [lindex [split [string trim [read_text python.err]] \n] end]
    set cpu [expr {$cpu + [cpu_seconds $child]}]
    return $output
}

# ------------------------------------------------------------------------------
# development command
# ------------------------------------------------------------------------------
proc noise::main {} {
    variable cpu
    set started [clock milliseconds]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "environment variable $name is not set"
        }
    }
    cd $::env(SIGNOFF_DIR)
    write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    if {[catch {estimate $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_VDD)} result]} {
        fail $result
    }
    set figures [dict get $result figures]
    if {![regexp {jitter_ps = } $figures]} {
        fail "the model printed no jitter"
    }
    puts $figures
    puts [format "noise_band = %d" [dict get $result band]]
    puts [format "noise_pump_code = %d" [dict get $result code]]
    puts [format "noise_lock_vtune_v = %.4f" [dict get $result lock]]
    puts [format "noise_icp_ua = %.2f" [expr {[dict get $result icp] * 1e6}]]
    puts [format "noise_kvco_mhz_per_v = %.2f" [expr {[dict get $result chord] / 1e6}]]
    puts [format "noise_pump_on_share_pct = %.3f" [expr {[dict get $result share] * 100}]]
    puts [format "cpu_search_min = %.2f" [expr {$::noise::search_cpu / 60.0}]]
    puts [format "cpu_min = %.2f" [expr {$cpu / 60.0}]]
    puts [format "wall_min = %.2f" [expr {([clock milliseconds] - $started) / 60000.0}]]
}

# ------------------------------------------------------------------------------
# phase noise plot
# ------------------------------------------------------------------------------
# spectra.txt of a bench run holds L(f) of the total and of each source.
proc noise::plot {spectra output title} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set lines [split [string trim [read_text $spectra]] \n]
    set header [lindex $lines 0]
    if {![regexp {^# frequency_hz (.*)  \(} $header -> names] || [llength $lines] < 3} {
        error "$spectra is not a spectra table"
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names] + 1} {
            error "$spectra: garbled row '$line'"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$spectra: '$field' is not a number"
            }
        }
    }
    set colours {black #1b9e77 #377eb8 #e6ab02 #d95f02 #7570b3 #e7298a #666666 #a6761d}
    set curves {}
    set column 2
    foreach name $names colour [lrange $colours 0 [expr {[llength $names] - 1}]] {
        set width [expr {$name eq "total" ? 3 : 1.5}]
        lappend curves "'$spectra' using 1:$column with lines lw $width lc rgb '$colour' title '$name'"
        incr column
    }
    set script [file rootname $output].gp
    write_text $script "set terminal pngcairo size 900,560 font ',10' noenhanced
set output '$output'
set title '$title'
set logscale x
set grid
set format x '%.0s%c'
set xlabel 'offset (Hz)'
set ylabel 'L(f) (dBc/Hz)'
set xrange \[1e4:5e7\]
set yrange \[-190:-70\]
set key outside right
plot [join $curves ", \\\n     "]"
    exec gnuplot $script
    file delete $script
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "plot"} {
        if {[llength $::argv] != 4 || [catch {noise::plot {*}[lrange $::argv 1 end]} message]} {
            noise::fail [expr {[info exists message] ? $message : "usage: noise.tcl plot SPECTRA OUTPUT TITLE"}]
        }
    } else {
        noise::main
    }
}
