#!/usr/bin/env tclsh
# ==============================================================================
# lock.tcl                       closed-loop lock bench, two runs
# ==============================================================================

set bench_name lock
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench_common.tcl]
source [file join $root benches lockmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
set ref_period      10e-9
set vtune_offset    0.030
set settle_stop     2.5e-6
set check_cycles    10
set least_cycles    9
set lock_window     100e-12
set lock_block      16
set lock_count      4
set trim_gain       150e6
set trim_code       32
set code_lsb        6.25e-6
set curve_points    {0.5 0.9 1.3}

# The tuning curve is read over the same crossings as the start point, from
# about 3 ns, where the varactors' bias nodes have settled.
set curve_crossings {10 20}
set curve_stop      7.5e-9
set steps_a_cycle   50
set filter          {4200.0 150e-12 10e-12 4000.0 2e-12}
set phase_tolerance 100e-12
set p_delay_ps      400
set preset_word     14

# Common-mode probe ahead of the search: the tank's mean common mode
# between two rising crossings, band 0 at 0.9 V
set probe_stop      3e-9
set probe_first     2
set probe_last      8

# The transistor run starts with the divider some oscillator cycles ahead of
# an output edge, and its first reference edge reaches the detector clock
# start_offset after the divider's. The logic's first P word settles on the
# bus about 0.6 ns into the run at the slow corner, so the divider's first
# load must come later than with a 1 ns lead.
set snapshot_lead   2e-9
set start_offset    0.3e-9

# The P bus is read this long before each divider edge, where it holds the
# word that the divider's register loads at that edge.
set word_guard      0.3e-9

# Settling run: first reference edge this long after the second divider edge
set phase_error     1e-9

# Mid-sweep of the falling Hershey-Kiss half, as the logic wrapper presets it
set f_top           16352
set f_mid           [expr {$f_top - (356 * 795 >> 8)}]
set ratio_mid       [expr {29.0 + $f_mid / 16384.0}]
set f_target        [expr {$ratio_mid / $ref_period}]

signoff_setup
set half    [expr {$vdd / 2.0}]
set tmax    [format %.4g [expr {1.0 / ($steps_a_cycle * $f_target)}]]
cd $run_dir

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

proc fill_template {template fields} {
    set text [read_text [file join $::root benches $template]]
    set text [string map $fields $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template $template: field $field left unset"
    }
    return $text
}

# CPU seconds by stage, own and children's
set cpu [dict create search 0.0 settle 0.0 loop 0.0]
set stage_start [cpu_seconds]
proc stage_done {stage} {
    set now [cpu_seconds]
    dict set ::cpu $stage [expr {[dict get $::cpu $stage] + $now - $::stage_start}]
    set ::stage_start $now
}

# The Icarus shim cannot step back when ngspice rejects a step, so logic
# events may come early by the rejected part. In lock the logic times only
# the P word, which leaves 400 ps after an fb edge and may arrive from 0 ps
# on, so up to half of that launch delay is allowed and more fails the run.
set reversal_limit 200e-12
set reversals [dict create count 0 largest 0.0]

# One ngspice process at a time, waited for, so that its CPU time counts
# with the bench's own.
proc run_ngspice {deck text log} {
    write_text $deck $text
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "cannot run ngspice on $deck: $message"
        }
        fail "ngspice on $deck failed, see $log"
    }
    set output [read_text $log]
    if {[catch {lockmeas::cosim_reversals $output} found]} {
        fail "$deck: $found"
    }
    lassign $found count largest
    if {$largest > $::reversal_limit} {
        fail [format "ngspice on %s: the logic ran %.1f ps ahead of a rejected step, see %s" \
            $deck [expr {$largest * 1e12}] $log]
    }
    dict incr ::reversals count $count
    dict set ::reversals largest [expr {max([dict get $::reversals largest], $largest)}]
    set line [lockmeas::log_error $output]
    if {$line ne ""} {
        fail "ngspice on $deck reported '$line', see $log"
    }
    note [format "%s: %.0f s wall" $deck [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $output
}

# Operating-point seconds of a run that printed rusage after its transient
proc op_seconds {output} {
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $output -> total]
            || ![regexp {Transient analysis time = ([0-9.eE+-]+)} $output -> transient]} {
        fail "a transient run printed no analysis times"
    }
    return [expr {$total - $transient}]
}

proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

proc ic_line {pairs} {
    return [join [lmap {node value} $pairs {format "v(%s)=%.6g" $node $value}] " "]
}

# ------------------------------------------------------------------------------
# state nodes
# ------------------------------------------------------------------------------
# Every node inside the divider, the detector and the bias generator is set
# by .ic in the transistor run, from a snapshot of the oscillator search.
# The default operating point otherwise leaves the divider's state to chance.
set cells [lockmeas::subckt_table [read_text $netlist]]
set state_nodes {fb}
foreach {instance cell} {xmmd lilac_mmd xpfd lilac_pfd xbias lilac_bias} {
    foreach node [lockmeas::subckt_nodes $cells $cell] {
        lappend state_nodes $instance.$node
    }
}
note "state nodes: [llength $state_nodes]"

# ------------------------------------------------------------------------------
# oscillator search on transistors: band, tuning curve, trim
# ------------------------------------------------------------------------------
# The tank starts from a 0.2 V differential kick about its common mode in
# oscillation, which lies about 0.1 V above vdd/2 and above the operating
# point's. A kick about vdd/2 moves that common mode at start and pushes
# charge into the oscillator's bias nodes.
set kick_v 0.2
proc kick {cm} {
    return [list lp [expr {$cm + $::kick_v}] ln [expr {$cm - $::kick_v}]]
}

# The bias generator's reference after every operating point
set reference_window {1.10 1.35}
proc check_reference {deck output node} {
    if {[catch {lockmeas::initial_solution $output} solution]
            || [catch {lockmeas::bias_reference $solution $node {*}$::reference_window} value]} {
        fail "$deck: [expr {[info exists value] ? $value : $solution}]"
    }
    return $value
}

# The top level's estimated wire loads on the nets that the search deck
# shares with it, so that the search sees the loop's tank and fb loads
proc top_wires {nodes} {
    set lines {}
    foreach line [split [read_text [file join $::root spice lilac_top.spice]] \n] {
        if {[regexp -nocase {^(cw\S*)\s+(\S+)\s+vss\s+(\S+)} $line -> name node value]
                && [string tolower $node] in $nodes} {
            lappend lines "$name $node 0 $value"
        }
    }
    return $lines
}
set search_wires [top_wires {lp ln outp outn fb vtune vctrl ibias_cp ibias_vco ibias_mmd ibias_ob
    v_lo v_mid v_hi p3 p2 p1 p0 band3 band2 band1 band0 en force1 force0 win_low win_high}]
note "search deck wire loads: [llength $search_wires]"

# ------------------------------------------------------------------------------
# oscillator session
# ------------------------------------------------------------------------------
# The search points run one after another in one ngspice process in pipe
# mode, each made by alterparam and reset, which costs about 1.5 s against
# 4.4 s for loading the deck anew. Its .nodeset is fixed when it is loaded,
# so a point with another seed, or none, opens a session of its own.
set session ""
set session_seed {}
set session_runs 0
set session_marks 0
lappend at_fail {session_close}

proc session_open {seed} {
    global header netlist root session_runs
    session_close
    incr session_runs
    set ::session_deck osc_$session_runs.sp
    set ::session_log osc_$session_runs.log
    set save [concat {v(lp) v(ln) v(outp) v(outn) v(vtune)} [lmap node $::state_nodes {format v(%s) $node}]]
    write_text $::session_deck [fill_template lock_osc.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @ROOT@ $root @KICK@ $::kick_v @WIRES@ [join $::search_wires \n] @SAVE@ [join $save " "] \
        @NODESET@ [expr {[llength $seed] ? ".nodeset [ic_line $seed]" : "* no seed"}]]]
    write_text $::session_log ""
    if {[catch {open "|ngspice -p $::session_deck 2>@1" r+} channel]} {
        fail "cannot start ngspice on $::session_deck: $channel"
    }
    fconfigure $channel -buffering line
    set ::session $channel
    set ::session_seed $seed
    set line [lockmeas::log_error [lockmeas::session_text [session_send {}]]]
    if {$line ne ""} {
        fail "ngspice on $::session_deck reported '$line', see $::session_log"
    }
}

# Sends commands and returns what ngspice printed up to a marker echoed
# after them. An ngspice that ends inside fails the bench.
proc session_send {commands} {
    set mark "LOCKMARK [incr ::session_marks]"
    foreach command $commands {
        puts $::session $command
    }
    puts $::session "echo $mark"
    flush $::session
    set output ""
    while {[gets $::session line] >= 0} {
        if {$line eq $mark} {
            set channel [open $::session_log a]
            puts -nonewline $channel $output
            close $channel
            return $output
        }
        append output $line \n
    }
    set channel [open $::session_log a]
    puts -nonewline $channel $output
    close $channel
    catch {close $::session}
    set ::session ""
    fail "ngspice on $::session_deck ended inside a point, see $::session_log"
}

proc session_close {} {
    if {$::session eq ""} {
        return
    }
    set channel $::session
    set ::session ""
    puts $channel quit
    flush $channel
    set rest [read $channel]
    catch {close $channel}
    set log [open $::session_log a]
    puts -nonewline $log $rest
    close $log
}

proc session_for {seed} {
    if {$::session eq "" || $seed ne $::session_seed} {
        session_open $seed
    }
}

# Each point is {band vtune stop first last extra}: the frequency and the
# tank's common mode are taken from rising tank crossings first to last, and
# extra commands run after it. A point with a list of pauses stops at each
# of them until the script check returns 1. Returns the point's output, or ""
# when its run failed.
proc session_point {point cm seeded stretched {pauses {}} {check {}}} {
    global vdd tmax
    lassign $point band vtune stop first last extra
    if {$stretched} {
        set stop [format %.5g [expr {$stop * 1.02}]]
    }
    set ::point_last $last
    session_for [expr {$seeded ? $::search_seed : {}}]
    set commands {"destroy all"}
    foreach name {band3_v band2_v band1_v band0_v} bit [bits $band 4] {
        lappend commands "alterparam $name=[expr {$bit * $vdd}]"
    }
    lappend commands "alterparam vctrl_v=$vtune" \
        "alterparam vtune_v=[format %.5f [expr {$vtune - $::vtune_shift}]]" \
        "alterparam tank_cm=[format %.4f $cm]" reset \
        "let t_a = -1" "let t_b = -1" "let cm = -1" "let vt = -1"
    if {[llength $pauses]} {
        lappend commands "stop when time > [lindex $pauses 0]"
    }
    lappend commands "tran $tmax $stop 0 $tmax"
    set chunk [session_send $commands]
    set output $chunk
    set next 1
    while {[lockmeas::log_error [lockmeas::session_text $chunk]] eq ""} {
        set number [lockmeas::pause_number $chunk]
        if {$number eq "" || [uplevel #0 $check]} {
            break
        }
        set commands [list "delete $number"]
        if {$next < [llength $pauses]} {
            lappend commands "stop when time > [lindex $pauses $next]"
        }
        incr next
        lappend commands resume
        set chunk [session_send $commands]
        append output $chunk
    }
    append output [session_send [list "let vd = v(outp) - v(outn)" "let vcm = (v(lp) + v(ln)) / 2" \
        "meas tran t_a when vd=0 rise=$first" "meas tran t_b when vd=0 rise=$last" \
        "meas tran cm avg vcm from=\$&t_a to=\$&t_b" "meas tran vt avg v(vtune) from=\$&t_a to=\$&t_b" \
        "echo OSCPOINT $band $vtune $first $last \$&t_a \$&t_b \$&cm \$&vt" {*}$extra]]
    set text [lockmeas::session_text $output]
    if {[lockmeas::log_error $text] ne ""} {
        note "$::session_deck: band $band at $vtune V failed: [lockmeas::log_error $text]"
        return ""
    }
    return $text
}

# The divider is parked through every operating point (note at the probe).
# A point whose operating point fails is made again unseeded. At fast a
# point once stopped on a varactor overflow in a last step of under 10 fs
# before its stop time, so the last retry runs 2 % longer, past every
# crossing it reads.
proc oscillator_point {point cm {pauses {}} {check {}}} {
    set attempts {{1 0} {0 0} {1 1}}
    foreach attempt $attempts {
        lassign $attempt seeded stretched
        if {$attempt ne [lindex $attempts 0]} {
            note [format "band %d at %s V: made again, %s%s" \
                [lindex $point 0] [lindex $point 1] [expr {$seeded ? "seeded" : "unseeded"}] \
                [expr {$stretched ? ", 2 % longer" : ""}]]
        }
        set output [session_point $point $cm $seeded $stretched $pauses $check]
        if {$output ne ""} {
            check_reference $::session_deck $output xbias.vref
            return $output
        }
    }
    fail "the operating point of band [lindex $point 0] at [lindex $point 1] V failed, see $::session_log"
}

proc point_figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^OSCPOINT (\d+) (\S+) (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)} $line -> band vtune first last t_a t_b cm vt]} {
            if {![string is double -strict $t_a] || ![string is double -strict $t_b] \
                    || ![string is double -strict $cm] || ![string is double -strict $vt] \
                    || $t_a <= 0 || $t_b <= $t_a || $cm <= 0 || $vt <= 0} {
                fail "oscillator point band $band vtune $vtune was not measured"
            }
            lappend result [list $band $vtune [expr {($last - $first) / ($t_b - $t_a)}] $cm $vt]
        }
    }
    if {[llength $result] != 1} {
        fail "an oscillator point printed [llength $result] results, see $::session_log"
    }
    return [lindex $result 0]
}

proc oscillator_points {points cm} {
    set result {}
    foreach point $points {
        set ::osc_output [oscillator_point $point $cm]
        lappend result [point_figures $::osc_output]
    }
    return $result
}

# Unseeded, a point's operating point takes about 2,000 iterations, half of
# its CPU time. Every point after the first is seeded by .nodeset from the
# first one's solution, which cuts that to under a hundred. The varactors'
# internal nodes stay out, since a .nodeset there stops ngspice under KLU.
set search_seed {}

proc seed_from {output ic} {
    if {[catch {lockmeas::initial_solution $output} solution]} {
        fail "oscillator point: $solution"
    }
    set seed {}
    dict for {node value} $solution {
        if {![regexp {^xvco\.xcv} $node] && $node ni [dict keys $ic] && $node ni {vtune vctrl}} {
            lappend seed $node $value
        }
    }
    return $seed
}

# Two bands fix the LC law 1/f^2 = a + b*band, which picks the band; the
# pick is checked and moved by one band at most twice.
proc predict_band {f0 f15} {
    set a [expr {1.0 / ($f0 * $f0)}]
    set b [expr {(1.0 / ($f15 * $f15) - $a) / 15.0}]
    set band [expr {int(round((1.0 / ($::f_target * $::f_target) - $a) / $b))}]
    return [expr {min(15, max(0, $band))}]
}

# A short probe from a kick about vdd/2 finds the common mode and the
# operating point that seeds every later point.
#
# The divider's bistable stages have no defined state at DC while it runs,
# so its enable stays low through every operating point and rises 0.1 ns
# into the run. With it running, one search point's operating point at tt
# fell into ngspice's transient operating point and ran on for over 40 CPU
# minutes (design note 7.48). The start point runs long enough for the
# divider to start (about 21 ns) and is read after that.
set vtune_shift 0.0
set probe_point [list 0 0.9 $probe_stop $probe_first $probe_last {}]
set osc_output [oscillator_point $probe_point $half]
set probe [point_figures $osc_output]
set tank_cm [lindex $probe 3]
note [format "tank common mode from a kick about vdd/2: %.4f V" $tank_cm]
set search_seed [seed_from $osc_output [kick $half]]
set first [lindex [oscillator_points {{0 0.9 4.5e-9 4 11 {}}} $tank_cm] 0]

# As the swing builds, the varactors push charge onto vtune, which then
# drains through R3, C2 and R1 for about 100 ns, in the search decks as in
# the loop. Band 0 measures that step from a kick about the common mode, and
# every later point and the transistor run start vtune that far below
# vctrl, so the oscillator starts near its settled state. The chosen band's
# point at 0.9 V corrects the step once more for the start point.
set vtune_shift [expr {[lindex $first 4] - 0.9}]
note [format "vtune step at start: %+.1f mV" [expr {$vtune_shift * 1e3}]]
set last [lindex [oscillator_points {{15 0.9 4.5e-9 4 11 {}}} $tank_cm] 0]
set f_band0  [lindex $first 2]
set f_band15 [lindex $last 2]
set band_step [expr {abs($f_band0 - $f_band15) / 15.0}]
set band [predict_band $f_band0 $f_band15]
set direction [expr {$f_band15 > $f_band0 ? 1 : -1}]
set tank_cm [expr {([lindex $first 3] + [lindex $last 3]) / 2.0}]
for {set trial 0} {$trial < 3} {incr trial} {
    set points [lmap vtune $curve_points {list $band $vtune $curve_stop {*}$curve_crossings {}}]
    set curve [dict create]
    foreach point [oscillator_points $points $tank_cm] {
        dict set curve [lindex $point 1] [lindex $point 2]
        dict set band_cm [lindex $point 1] [lindex $point 3]
        dict set band_vtune [lindex $point 1] [lindex $point 4]
    }
    set f_mid_band [dict get $curve 0.9]
    note [format "band %d at 0.90 V: %.4f GHz, tank common mode %.4f V, vtune %s" $band \
        [expr {$f_mid_band / 1e9}] [dict get $band_cm 0.9] \
        [join [lmap {vtune mean} $band_vtune {format "%+.1f mV" [expr {($mean - $vtune) * 1e3}]}] ", "]]
    set miss [expr {($f_target - $f_mid_band) / $band_step}]
    if {abs($miss) <= 0.6} {
        break
    }
    set band [expr {min(15, max(0, $band + $direction * int(round($miss))))}]
}

# The start point and the transistor run start the tank about the common
# mode of the chosen band at 0.9 V.
set tank_cm [dict get $band_cm 0.9]
set kick [kick $tank_cm]
set vtune_shift [expr {$vtune_shift + [dict get $band_vtune 0.9] - 0.9}]

proc lock_point {curve} {
    set previous {}
    dict for {vtune frequency} $curve {
        if {$previous ne "" && $frequency <= [lindex $previous 1]} {
            fail "tuning curve of band $::band does not rise at $vtune V"
        }
        if {$previous ne "" && $::f_target >= [lindex $previous 1] && $::f_target < $frequency} {
            lassign $previous v_low f_low
            set slope [expr {($frequency - $f_low) / ($vtune - $v_low)}]
            return [list [expr {$v_low + ($::f_target - $f_low) / $slope}] $slope]
        }
        set previous [list $vtune $frequency]
    }
    return {}
}

lassign [lock_point $curve] vtune_lock kvco
if {$vtune_lock eq "" || $vtune_lock < 0.4 || $vtune_lock > $vdd - 0.4} {
    fail [format "band %d does not hold %.4f GHz inside the tuning window" $band [expr {$f_target / 1e9}]]
}
set chord [expr {([dict get $curve 1.3] - [dict get $curve 0.5]) / 0.8}]
set icp [expr {min(63, max(8, int(round($trim_code * $trim_gain / $chord))))}]
set vtune_start [format %.4f [expr {$vtune_lock + $vtune_offset}]]
set vtune_preset [format %.5f [expr {$vtune_start - $vtune_shift}]]

# ------------------------------------------------------------------------------
# preset shared by both runs
# ------------------------------------------------------------------------------
exec iverilog -g2012 -o lilac_cosim.vvp [file join $root tb lilac_cosim.sv] \
    {*}[lsort [glob [file join $root rtl *.sv]]]

# The logic's outputs read 0 until its first event, so the buffered controls
# are held at their preset levels for the operating point.
proc preset_ic {{vtune ""}} {
    global vdd band icp vtune_start preset_word
    if {$vtune eq ""} {
        set vtune $vtune_start
    }
    set ic [list vctrl $vtune_start vtune $vtune en $vdd det_en 0 force1 0 force0 0]
    foreach name {icp5 icp4 icp3 icp2 icp1 icp0} bit [bits $icp 6] {
        lappend ic $name [expr {$bit * $vdd}]
    }
    foreach name {band3 band2 band1 band0} bit [bits $band 4] {
        lappend ic $name [expr {$bit * $vdd}]
    }
    foreach name {p3 p2 p1 p0} bit [bits $preset_word 4] {
        lappend ic $name [expr {$bit * $vdd}]
    }
    return $ic
}

proc top_ic {pairs} {
    return [ic_line [concat {*}[lmap {node value} $pairs {list xtop.$node $value}]]]
}

proc plusargs {} {
    global band icp
    set args [list "+band=$band" "+icp=$icp" "+spread=1" "+profile=0" "+midsweep" \
        "+p_delay_ps=$::p_delay_ps"]
    return [join [lmap arg $args {format {"%s"} $arg}] " "]
}

# ------------------------------------------------------------------------------
# settling run: fitted oscillator and divider in the real top level
# ------------------------------------------------------------------------------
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

# lilac_top with the oscillator and divider instances pointed at the models
proc model_top {} {
    set statements {}
    foreach line [split [read_text [file join $::root spice lilac_top.spice]] \n] {
        if {[string index $line 0] eq "+" && [llength $statements]} {
            lset statements end "[lindex $statements end]\n$line"
        } else {
            lappend statements $line
        }
    }
    set swapped 0
    set result {}
    foreach statement $statements {
        if {[regexp -nocase {^(xvco|xmmd)\s} $statement -> instance]} {
            set model [expr {[string tolower $instance] eq "xvco" ? "lilac_vco_model" : "lilac_mmd_model"}]
            if {![regsub {\S+\s*$} $statement $model statement]} {
                fail "cannot replace the cell of $instance in lilac_top.spice"
            }
            incr swapped
        }
        lappend result $statement
    }
    if {$swapped != 2} {
        fail "lilac_top.spice holds $swapped of the two instances xvco and xmmd"
    }
    return [join $result \n]
}
write_text lilac_top_models.spice [model_top]
write_text lock_models.sp [fill_template lock_models.sp [list @FVCO@ [curve_expression $curve]]]

set settle_save {v(ref_clk) v(xtop.xpfd.fb_clk) v(xtop.fb) v(xtop.vctrl) v(xtop.vtune)
    v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0)}
# Steps of up to 1 ns serve between edges, where only the filter moves.
proc settle_deck {tref stop waves} {
    global header netlist settle_save root
    set tmax [format %.3g [expr {$::ref_period / 10}]]
    return [fill_template lock_settle.sp [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @TREF@ $tref @SIMARGS@ "\"lilac_cosim.vvp\" [plusargs]" \
        @IC@ [top_ic [preset_ic]] \
        @SAVE@ [join $settle_save " "] @TSTEP@ $tmax @TSTOP@ $stop @TMAX@ $tmax \
        @WAVES@ $waves @WRITE@ [join $settle_save " "]]]
}

# ------------------------------------------------------------------------------
# start point: oscillator frequency and state snapshot
# ------------------------------------------------------------------------------
# The start point runs long enough for the divider to leave its
# operating-point state and count whole cycles. It gives the oscillator
# frequency at the start voltage, and the state nodes for the transistor run.
# The parked divider starts about 22 ns after its enable (29.5 ns at slow),
# counts 16 for two cycles from its reset word, and ends its first whole
# cycle about 50 ns in. The run therefore pauses every 4 ns from 24 ns on
# and stops at the first pause that holds a whole cycle, 60 ns at most.
set start_pauses {}
for {set at 24} {$at < 60} {incr at 4} {
    lappend start_pauses ${at}e-9
}
set start_save {v(lp) v(ln) v(fb) v(xpfd.fb_clk)}

# Snapshot just ahead of a divider edge that ends a whole cycle, at a falling
# zero crossing of the tank, the phase at which the preset tank starts. The
# transistor run then gives that edge snapshot_lead after its start. The
# edge must leave room for its fb clock edge inside the record.
proc snapshot_edge {waves f_start} {
    set time [dict get $waves time]
    set edges [lockmeas::rising_edges $time [dict get $waves v(fb)] $::half]
    set whole [expr {30.0 / $f_start}]
    set chosen ""
    foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
        if {abs($edge - $previous - $whole) < 0.05 * $whole && $edge - $::snapshot_lead > $previous
                && $edge + 0.5e-9 < [lindex $time end]} {
            set chosen $edge
        }
    }
    return [list $chosen $edges]
}

proc start_waves {} {
    session_send [list "wrdata start_edges.txt [join $::start_save " "]"]
    return [lockmeas::read_columns start_edges.txt $::start_save]
}

# The pause must also lie past the last tank crossing that the frequency
# is read to. A parked divider once held a whole cycle by 36 ns at fast,
# before its 110th crossing.
proc start_check {} {
    set waves [start_waves]
    if {[lindex [dict get $waves time] end] < ($::point_last + 2) / $::f_target} {
        return 0
    }
    return [expr {[lindex [snapshot_edge $waves $::f_target] 0] ne ""}]
}

proc start_point {} {
    global band vtune_start tank_cm start_pauses
    set point [list $band $vtune_start 60e-9 80 110 {}]
    set ::osc_output [oscillator_point $point $tank_cm $start_pauses start_check]
    set ::f_start [lindex [point_figures $::osc_output] 2]
    return [start_waves]
}

set waves [start_point]
lassign [snapshot_edge $waves $f_start] snapshot_edge edges
if {$snapshot_edge eq ""} {
    fail "the divider gave no whole cycle in the start point (edges $edges)"
}
if {[catch {lockmeas::initial_solution $osc_output} start_solution]} {
    fail "start point: $start_solution"
}
dict set curve $vtune_start $f_start
set curve [lsort -stride 2 -real -index 0 $curve]
note "band $band tuning curve: $curve"
note [format "band %d, local gain %.1f MHz/V, chord gain %.1f MHz/V, lock point %.3f V, icp code %d" \
    $band [expr {$kvco / 1e6}] [expr {$chord / 1e6}] $vtune_lock $icp]

set time [dict get $waves time]
set clock_edges [lockmeas::rising_edges $time [dict get $waves v(xpfd.fb_clk)] $half]
set falling [lockmeas::rising_edges $time \
    [lmap p [dict get $waves v(lp)] n [dict get $waves v(ln)] {expr {$n - $p}}] 0.0]
set snapshot_time [lindex $falling 0]
foreach crossing $falling {
    if {abs($crossing - ($snapshot_edge - $snapshot_lead)) < abs($snapshot_time - ($snapshot_edge - $snapshot_lead))} {
        set snapshot_time $crossing
    }
}

# State nodes at the snapshot, read inside the session rather than written
# at every time step
set commands {}
set index 0
foreach node $state_nodes {
    lappend commands "meas tran snap[incr index] find v($node) at=$snapshot_time"
}
if {[catch {lockmeas::measured_values [session_send $commands] snap [llength $state_nodes]} values]} {
    fail "start point snapshot: $values"
}
set snapshot [concat {*}[lmap node $state_nodes value $values {list $node $value}]]
session_close
stage_done search

set snapshot_clock [lindex $clock_edges [lsearch -sorted -real -bisect $clock_edges [expr {$snapshot_edge + 0.5e-9}]]]
set clock_delay [expr {$snapshot_clock - $snapshot_edge}]
if {$clock_delay <= 0 || $clock_delay > 0.5e-9} {
    fail "no fb clock edge follows the divider edge at $snapshot_edge"
}
note [format "snapshot at %.3f ns, %.3f ns ahead of a divider edge, fb clock %.0f ps behind it" \
    [expr {$snapshot_time * 1e9}] [expr {($snapshot_edge - $snapshot_time) * 1e9}] [expr {$clock_delay * 1e12}]]

# ------------------------------------------------------------------------------
# settling run and pump current
# ------------------------------------------------------------------------------
# Nothing before the first reference edge depends on the reference, so a
# short run with it held off gives the second divider edge, and the main run
# puts its first reference edge phase_error after it.
set align_output [run_ngspice align_settle.sp [settle_deck 1 30n align_settle.txt] align_settle.log]
check_reference align_settle.sp $align_output xtop.xbias.vref
if {[catch {lockmeas::initial_solution $align_output} align_solution]} {
    fail "align_settle.sp: $align_solution"
}
set waves [lockmeas::read_columns align_settle.txt {v(xtop.fb)}]
set edges [lockmeas::rising_edges [dict get $waves time] [dict get $waves v(xtop.fb)] $half]
if {[llength $edges] < 2} {
    fail "the settling run's divider gave fewer than two edges in 30 ns"
}
set settle_tref [format %.6g [expr {[lindex $edges 1] + $phase_error - 0.1e-9}]]
set settle_output [run_ngspice settle.sp [settle_deck $settle_tref $settle_stop settle.txt] settle.log]
check_reference settle.sp $settle_output xtop.xbias.vref
set op_settle [op_seconds $settle_output]
stage_done settle

set code_lines {}
foreach name {icp5 icp4 icp3 icp2 icp1 icp0} bit [bits $icp 6] {
    lappend code_lines "v$name d$name 0 [expr {$bit * $vdd}]" \
        "x$name d$name 0 0 vddd vddd $name sky130_fd_sc_hd__buf_2"
}
set output [run_ngspice pump.sp [fill_template lock_pump.sp [list @HEADER@ $header \
    @NETLIST@ $netlist @VCTRL@ $vtune_start @VDD@ $vdd @CODE@ [join $code_lines \n]]] pump.log]
if {![regexp {BIASREF (\S+)} $output -> value]
        || [catch {lockmeas::bias_reference [list xbias.vref $value] xbias.vref {*}$reference_window} message]} {
    fail "pump.sp: [expr {[info exists message] ? $message : "no bias reference printed"}]"
}
foreach state {off up dn} {
    if {![regexp "PUMP $state (\\S+)" $output -> value] || ![string is double -strict $value]} {
        fail "the pump run did not measure the $state current"
    }
    # i(vctrl) flows from vctrl through the source, so it is the pump's output
    set pump_$state $value
}
set pump_currents [list [expr {$pump_up - $pump_off}] [expr {$pump_off - $pump_dn}] $pump_off]
note [format "pump at code %d: up %.2f uA, dn %.2f uA, off %.3f uA" $icp \
    [expr {[lindex $pump_currents 0] * 1e6}] [expr {[lindex $pump_currents 1] * 1e6}] [expr {$pump_off * 1e6}]]
stage_done search

set start_ic [concat $snapshot $kick]

# ------------------------------------------------------------------------------
# transistor run: ten reference cycles started in lock
# ------------------------------------------------------------------------------
set loop_save {v(ref_clk) v(xtop.fb) v(xtop.xpfd.fb_clk) v(xtop.up) v(xtop.dn) v(xtop.vctrl)
    v(xtop.vtune) v(xtop.lp) v(xtop.ln) v(xtop.p3) v(xtop.p2) v(xtop.p1) v(xtop.p0) i(vdda)}

# The reference source crosses vdd/2 0.1 ns after its start and passes the
# same clock buffer as fb, so its start is placed against the fb clock edge.
set first_clock [expr {$snapshot_edge - $snapshot_time + $clock_delay}]
set tref [format %.5g [expr {$first_clock + $start_offset - 0.1e-9 - $clock_delay}]]

# Ten reference cycles from the first reference edge. The detector sees the
# second edge first, since the logic enables it after a falling divider edge,
# so nine edges are judged.
set loop_stop [format %.5g [expr {$tref + $check_cycles * $ref_period + 0.2e-9}]]
# Started from .ic alone, the transistor run's operating point falls back on
# gmin stepping or source stepping, 2,000 iterations or more. It is seeded by
# .nodeset: oscillator and output buffer from the start point, which has the
# same kick on the tank, and the rest from the settling deck's first
# solution. The varactors' internal nodes stay out, since a .nodeset there
# stops ngspice under KLU.
set loop_ic [concat [top_ic [preset_ic $vtune_preset]] [top_ic $start_ic]]
set loop_seed [dict create]
dict for {node value} $start_solution {
    if {[regexp {^(xvco|xob)\.} $node] && ![regexp {^xvco\.xcv} $node]} {
        dict set loop_seed xtop.$node $value
    }
}
dict for {node value} $align_solution {
    if {![regexp {^xtop\.(xvco|xmmd)\.|^xtop\.(outp|outn|lp|ln)$|^d_|^(vdda|vddd|vload|refsrc|por)$} $node]
            && ![dict exists $loop_seed $node]} {
        dict set loop_seed $node $value
    }
}
foreach pair [split $loop_ic " "] {
    if {[regexp {^v\((.*)\)=} $pair -> node]} {
        dict unset loop_seed $node
    }
}
if {[dict size $loop_seed] < 100} {
    fail "the operating-point seed holds only [dict size $loop_seed] nodes"
}

set loop_text [fill_template lock_loop.sp [list @HEADER@ $header @NETLIST@ $netlist \
    @ROOT@ $root @TREF@ $tref @SIMARGS@ "\"lilac_cosim.vvp\" [plusargs]" \
    @IC@ $loop_ic @NODESET@ [ic_line $loop_seed] \
    @SAVE@ [join $loop_save " "] @TSTEP@ $tmax @TSTOP@ $loop_stop @TMAX@ $tmax \
    @WAVES@ loop.txt @WRITE@ [join $loop_save " "]]]
set loop_output [run_ngspice loop.sp $loop_text loop.log]
check_reference loop.sp $loop_output xtop.xbias.vref
set op_loop [op_seconds $loop_output]
stage_done loop

# ------------------------------------------------------------------------------
# charge of a detector cycle beyond its pulse widths
# ------------------------------------------------------------------------------
# The switches' channel charge and the edges' finite slopes move charge that
# the widths read at vdd/2 do not account for, a constant amount per pulse.
# One cycle of detector and pump with its edges together measures it. Steps of up to 10 ps read
# the charge within 0.03 fC of 5 ps steps at tt, while 50 ps steps read it
# 0.6 fC high.
set charge_window {11.5e-9 21.5e-9}
set charge_output [run_ngspice charge.sp [fill_template lock_charge.sp [list @HEADER@ $header \
    @NETLIST@ $netlist @VCTRL@ $vtune_start @CODE@ [join $code_lines \n] @TSTOP@ 22n \
    @WAVES@ charge.txt]] charge.log]
check_reference charge.sp $charge_output xbias.vref

# ------------------------------------------------------------------------------
# filter step response at this corner
# ------------------------------------------------------------------------------
# The correction is predicted through the filter as drawn at this corner,
# because its MIM capacitors and poly resistors move with the corner (C2 is
# about 12 % high at slow). A 10 uA step keeps the filter near its
# operating point. Steps of up to 100 ps follow the response within 0.1 uV of
# 10 ps steps at a tenth of the CPU time.
set filter_current 10e-6
set filter_stop    [expr {($check_cycles + 2) * $ref_period}]
set band_lines {}
foreach name {band3 band2 band1 band0} bit [bits $band 4] {
    lappend band_lines "v$name d$name 0 [expr {$bit * $vdd}]" \
        "x$name d$name 0 0 vddd vddd $name sky130_fd_sc_hd__buf_2"
}
run_ngspice filter.sp [fill_template lock_filter.sp [list @HEADER@ $header \
    @NETLIST@ $netlist @ROOT@ $root @BAND@ [join $band_lines \n] @VSTART@ $vtune_start @T0@ 1n @T1@ 1.001n @ISTEP@ $filter_current \
    @TSTEP@ 10p @TMAX@ 100p @TSTOP@ [format %.4g [expr {$filter_stop + 2e-9}]] @WAVES@ filter.txt]] filter.log
stage_done search

set waves [lockmeas::read_columns charge.txt {v(up) v(dn) i(vctrl)}]
set time [dict get $waves time]
set charge_up [lockmeas::pulses $time [dict get $waves v(up)] $half]
set charge_dn [lockmeas::pulses $time [dict get $waves v(dn)] $half]
# Pulses that touch the window are kept, so one cut by it is an error.
set in_window {{pulses} {
    lmap pulse $pulses {expr {[lindex $pulse 1] > [lindex $::charge_window 0]
        && [lindex $pulse 0] < [lindex $::charge_window 1] ? $pulse : [continue]}}
}}
if {[catch {lockmeas::pulse_charge $time [dict get $waves i(vctrl)] \
        [apply $in_window $charge_up] [apply $in_window $charge_dn] $pump_currents {*}$charge_window} pulse_charge]} {
    fail "the charge run: $pulse_charge"
}
note [format "charge beyond the pulse widths: %.2f fC a pulse" [expr {$pulse_charge * 1e15}]]

set waves [lockmeas::read_columns filter.txt {step_v}]
set filter_step {}
foreach at [dict get $waves time] value [dict get $waves step_v] {
    if {$at >= 1.001e-9} {
        lappend filter_step [expr {$at - 1.001e-9}] [expr {$value / $filter_current}]
    }
}
if {[llength $filter_step] < 4 || [lindex $filter_step 0] != 0.0} {
    fail "the filter run gave no step response from the step on"
}

# ------------------------------------------------------------------------------
# transistor run: verdict
# ------------------------------------------------------------------------------
set waves [lockmeas::read_columns loop.txt $loop_save]
set time [dict get $waves time]
set tank [lmap p [dict get $waves v(xtop.lp)] n [dict get $waves v(xtop.ln)] {expr {$p - $n}}]
set divider_edges [lockmeas::rising_edges $time [dict get $waves v(xtop.fb)] $half]
set p_bits [list [dict get $waves v(xtop.p3)] [dict get $waves v(xtop.p2)] \
    [dict get $waves v(xtop.p1)] [dict get $waves v(xtop.p0)]]
set record [dict create \
    ref_edges     [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $half] \
    fb_edges      [lockmeas::rising_edges $time [dict get $waves v(xtop.xpfd.fb_clk)] $half] \
    divider_edges $divider_edges \
    vco_edges     [lockmeas::rising_edges $time $tank 0.0] \
    words         [lockmeas::sample_word $divider_edges $p_bits $time $half -$word_guard] \
    up            [lockmeas::pulses $time [dict get $waves v(xtop.up)] $half] \
    dn            [lockmeas::pulses $time [dict get $waves v(xtop.dn)] $half] \
    vctrl_times   $time \
    vctrl         [dict get $waves v(xtop.vctrl)] \
    vtune_times   $time \
    vtune         [dict get $waves v(xtop.vtune)] \
    t_start       [lindex $time 0] \
    t_end         [lindex $time end] \
    preset_word   $preset_word \
    pump_currents $pump_currents \
    pulse_charge  $pulse_charge \
    code_current  [expr {$icp * $code_lsb}] \
    filter        $filter \
    filter_step   $filter_step \
    f_start       $f_start \
    vtune_start   $vtune_start \
    kvco          $kvco \
    tolerance     $phase_tolerance \
    least_cycles  $least_cycles]
set verdict [lockmeas::transistor_verdict $record]

# The record keeps edges and pulses, and vctrl and vtune at 0.1 ns.
set coarse {}
for {set at [lindex $time 0]} {$at <= [lindex $time end]} {set at [expr {$at + 0.1e-9}]} {
    lappend coarse $at
}
dict set record vctrl_times $coarse
dict set record vctrl [lmap at $coarse {lockmeas::interpolate $time [dict get $waves v(xtop.vctrl)] $at}]
dict set record vtune_times $coarse
dict set record vtune [lmap at $coarse {lockmeas::interpolate $time [dict get $waves v(xtop.vtune)] $at}]
lockmeas::write_record loop.rec $record

# Oscillator frequency in the loop over its first divider cycle, against the
# start point of the search
set vco_edges [dict get $record vco_edges]
set first_cycle [lmap edge $vco_edges {expr {$edge > [lindex $divider_edges 0] && $edge <= [lindex $divider_edges 1] ? $edge : [continue]}}]
set f_loop [expr {1.0 / [lockmeas::mean_period $first_cycle]}]
set period_shift [expr {1.0 / $f_loop - 1.0 / $f_start}]

set first_ref [lindex [dict get $record ref_edges] 0]
set mmd_delay [lockmeas::divider_delay $vco_edges [lrange $divider_edges 1 end]]
set power [lockmeas::mean_power $time [dict get $waves i(vdda)] $vdd \
    [expr {$first_ref + 3 * $ref_period}] [expr {$first_ref + 9 * $ref_period}]]
set transistor_values [lockmeas::distinct [dict get $record words]]
set vctrl_wave [dict get $waves v(xtop.vctrl)]
set correction [expr {[lindex $vctrl_wave end] - [lindex $vctrl_wave 0]}]
note "transistor run: ratios counted [dict get $verdict ratios], given [dict get $verdict expected]"
note "transistor run: checks [dict get $verdict checks]"
note [format "transistor run: start error %+.0f ps, phase deviation %.1f ps, correction gain %.3f, oscillator period %+.3f ps against the search" \
    [expr {[dict get $verdict first_error] * 1e12}] [expr {[dict get $verdict deviation] * 1e12}] \
    [dict get $verdict gain] [expr {$period_shift * 1e12}]]

# ------------------------------------------------------------------------------
# settling run: verdict
# ------------------------------------------------------------------------------
set waves [lockmeas::read_columns settle.txt $settle_save]
set time [dict get $waves time]
set ref_edges [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $half]
set fb_edges  [lockmeas::rising_edges $time [dict get $waves v(xtop.fb)] $half]
# Phase error at the detector's flip-flop clocks, both behind a clkbuf_4
set clock_edges [lockmeas::rising_edges $time [dict get $waves v(xtop.xpfd.fb_clk)] $half]
set phase [lockmeas::phase_errors $ref_edges $clock_edges [lindex $time 0] [lindex $time end]]
set errors [dict get $phase pairs]
set result [lockmeas::settle $errors $lock_window $lock_block $lock_count]
set words [lockmeas::sample_word [lrange $fb_edges 1 end] \
    [list [dict get $waves v(xtop.p3)] [dict get $waves v(xtop.p2)] [dict get $waves v(xtop.p1)] [dict get $waves v(xtop.p0)]] \
    $time $half -$word_guard]
set values [lockmeas::distinct $words]

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
set settle_edges_ok [expr {[dict get $phase missing] == 0 && [dict get $phase extra] == 0}]
set settled [expr {[dict get $result locked] && $settle_edges_ok}]
set transistor_ok [dict get $verdict locked]
set locked [expr {$settled && $transistor_ok}]
set settle_time [dict get $result settle_time]
set checks [dict get $verdict checks]
note [format "settling run: initial error %+.0f ps, P took %s" \
    [expr {[lindex $errors 0 1] * 1e12}] $values]
note "run folder $run_dir"

puts "locked = $locked"
puts "settled = $settled"
puts "transistor_ok = $transistor_ok"
puts [format "settle_us = %.4f" [expr {$settle_time < 0 ? -1 : $settle_time * 1e6}]]
puts [format "residual_ps = %.2f" [expr {[dict get $result residual] * 1e12}]]
puts [format "worst_block_ps = %.2f" [expr {[dict get $result worst_block] * 1e12}]]
puts [format "initial_error_ps = %.1f" [expr {[lindex $errors 0 1] * 1e12}]]
puts "settle_missing_edges = [dict get $phase missing]"
puts "settle_extra_edges = [dict get $phase extra]"
puts "p_values = [llength $values]"
puts "count_errors = [dict get $verdict count_errors]"
puts "counted_cycles = [dict get $verdict counted]"
puts "missing_edges = [dict get $verdict missing]"
puts "extra_edges = [dict get $verdict extra]"
puts [format "start_error_ps = %.1f" [expr {[dict get $verdict first_error] * 1e12}]]
puts [format "phase_deviation_ps = %.1f" [expr {[dict get $verdict deviation] * 1e12}]]
puts [format "phase_tolerance_ps = %.1f" [expr {$phase_tolerance * 1e12}]]
puts "phase_ok = [dict get $checks phase]"
puts "correction_ok = [dict get $checks correction]"
puts [format "correction_gain = %.4f" [dict get $verdict gain]]
puts [format "correction_mv = %.3f" [expr {$correction * 1e3}]]
puts [format "predicted_peak_mv = %.3f" [expr {[dict get $verdict predicted_peak] * 1e3}]]
puts [format "pump_up_ua = %.2f" [expr {[lindex $pump_currents 0] * 1e6}]]
puts [format "pump_dn_ua = %.2f" [expr {[lindex $pump_currents 1] * 1e6}]]
puts [format "pump_off_ua = %.3f" [expr {$pump_off * 1e6}]]
puts [format "pulse_charge_fc = %.2f" [expr {$pulse_charge * 1e15}]]
puts "p_values_transistor = [llength $transistor_values]"
puts "cosim_reversals = [dict get $reversals count]"
puts [format "cosim_reversal_ps = %.2f" [expr {[dict get $reversals largest] * 1e12}]]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "divider_delay_ps = %.1f" [expr {$mmd_delay * 1e12}]]
puts [format "period_shift_ps = %.3f" [expr {$period_shift * 1e12}]]
puts "band = $band"
puts "icp_code = $icp"
puts [format "kvco_mhz_v = %.1f" [expr {$kvco / 1e6}]]
puts [format "vtune_lock_v = %.4f" $vtune_lock]
puts [format "cpu_search_min = %.2f" [expr {[dict get $cpu search] / 60.0}]]
puts [format "cpu_loop_min = %.2f" [expr {[dict get $cpu loop] / 60.0}]]
puts [format "cpu_settle_min = %.2f" [expr {[dict get $cpu settle] / 60.0}]]
puts [format "op_loop_s = %.1f" $op_loop]
puts [format "op_settle_s = %.1f" $op_settle]
print_times
