#!/usr/bin/env tclsh
# ==============================================================================
# agreement.tcl                  transistor loop against the model, step
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lockmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
set ratio          30
set ref_period     10e-9
set step_ppm       1000
set pre_cycles     12
set record_lead    2
set post_cycles    26
set steps_a_cycle  50
set gain_window    1024
set gain_points    {0.5 0.9 1.3}
set search_vtune   0.9
set ref_edge       0.2e-9
set kick_v         0.07

# Snapshot of the start point this long ahead of the divider edge that the
# first reference edge meets
set snapshot_lead  2e-9

# The loop starts with the reference at the divider edge. Its balance phase
# is fitted from the first cycles, so no offset is set here.
set start_offset   0.0

# The .ic that holds the tank apart in the operating point also sets the
# coil's starting current. A kick of 0.2 V drove the tank to 2.9 V
# differential in the first nanosecond and pumped charge into the varactor
# and bank bias nodes, which then drifted the frequency by 0.3 % over 300 ns.
# 0.07 V starts the coil near the current of the settled swing. The slower
# settling of those nodes is left to the cycles before the step.

set f_target   [expr {$ratio / $ref_period}]
set ref_after  [expr {$ref_period / (1.0 + $step_ppm * 1e-6)}]

proc fail {message} {
    puts stderr "agreement: $message"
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

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

set run_dir [require_env SIGNOFF_DIR]
set header  [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set vdd     [require_env SIGNOFF_VDD]
set corner  [require_env SIGNOFF_CORNER]
set python  [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
set half    [expr {$vdd / 2.0}]
set tmax    [format %.4g [expr {1.0 / ($steps_a_cycle * $f_target)}]]
set corner_file [file join $root tests cases agreement corner_$corner.txt]
if {![file readable $corner_file]} {
    fail "no corner file for $corner ($corner_file)"
}
cd $run_dir
set start_clock [clock milliseconds]
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

# The search aims where the sequencer's band search does, below 3.000 GHz by
# its target offset, and the loop then locks at 3.000 GHz in that band.
if {![regexp {parameter\s+int\s+TARGET_PPM\s*=\s*(\d+)} \
        [read_text [file join $root rtl lilac_sequencer.sv]] -> target_ppm]} {
    fail "no TARGET_PPM in lilac_sequencer.sv"
}
set f_search [expr {$f_target * (1.0 - $target_ppm * 1e-6)}]

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
proc fill_template {template fields} {
    set text [read_text [file join $::root benches $template]]
    set text [string map $fields $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template $template: field $field left unset"
    }
    return $text
}

# CPU seconds by stage. bash's times gives the CPU time of the child, since
# ngspice prints none of its own. One run at a time.
set cpu [dict create]

proc run_timed {stage command log} {
    file delete -force $log.status $log.times
    set script "$command > $log 2>&1; echo \$? > $log.status; times > $log.times"
    set started [clock milliseconds]
    exec bash -c $script
    set status [string trim [read_text $log.status]]
    set child [lindex [split [string trim [read_text $log.times]] \n] end]
    if {![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} $child -> user_min user_s system_min system_s]} {
        fail "no CPU time for $log: '$child'"
    }
    set seconds [expr {60 * $user_min + $user_s + 60 * $system_min + $system_s}]
    dict set ::cpu $stage [expr {([dict exists $::cpu $stage] ? [dict get $::cpu $stage] : 0.0) + $seconds}]
    note [format "%s: %.0f s CPU, %.0f s wall" $log $seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [list $status [read_text $log]]
}

proc run_ngspice {stage deck text log} {
    write_text $deck $text
    lassign [run_timed $stage "ngspice -b $deck" $log] status output
    if {$status ne "0"} {
        fail "ngspice on $deck failed, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|simulation interrupted} $line]} {
            fail "ngspice on $deck reported '$line', see $log"
        }
    }
    return $output
}

proc run_python {stage arguments log} {
    set command [join [concat [list $::python [file join $::root model agreement.py]] $arguments] " "]
    lassign [run_timed $stage $command $log] status output
    if {$status ne "0"} {
        fail "model: [string trim $output]"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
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
# Divider, detector and bias start from a snapshot of the start point, since
# the operating point leaves the divider's state to chance.
set cells [lockmeas::subckt_table [read_text $netlist]]
set state_nodes {fb}
foreach {instance cell} {xmmd lilac_mmd xpfd lilac_pfd xbias lilac_bias} {
    foreach node [lockmeas::subckt_nodes $cells $cell] {
        lappend state_nodes $instance.$node
    }
}
if {"xpfd.fb_clk" ni $state_nodes} {
    fail "lilac_pfd has no node fb_clk"
}

# ------------------------------------------------------------------------------
# oscillator search on transistors
# ------------------------------------------------------------------------------
# The tank starts about its common mode in oscillation, about 0.1 V above
# vdd/2. The first run probes it with a kick about vdd/2 and restarts about
# it, and later runs take the mean common mode of the last run's points.
set tank_cm ""
proc kick {} {
    return [list lp [expr {$::tank_cm + $::kick_v}] ln [expr {$::tank_cm - $::kick_v}]]
}
set probe {2 8 3e-9}

# Wire loads of lilac_top on the nets that the oscillator deck shares with it
proc top_wires {nodes} {
    set lines {}
    foreach line [split [read_text [file join $::root spice lilac_top.spice]] \n] {
        if {[regexp -nocase {^(cw\S*)\s+(\S+)\s+vss\s+(\S+)} $line -> name node value]
                && [string tolower $node] in $nodes} {
            lappend lines "$name $node 0 $value"
        }
    }
    if {![llength $lines]} {
        fail "no wire loads found in lilac_top.spice"
    }
    return $lines
}
set wires [top_wires {lp ln outp outn fb vtune vctrl ibias_cp ibias_vco ibias_mmd ibias_ob
    v_lo v_mid v_hi p3 p2 p1 p0 band3 band2 band1 band0 en force1 force0 win_low win_high}]

# Points {band vtune stop first last extra} run one after another in one
# ngspice. The frequency is taken from rising tank crossings first to last.
set osc_runs 0
proc oscillator_points {points {options ""}} {
    global vdd root header netlist tmax wires half
    set lines {}
    set probed [expr {$::tank_cm eq ""}]
    if {$probed} {
        lassign [lindex $points 0] band vtune
        lassign $::probe first last stop
        foreach source {vb3 vb2 vb1 vb0} bit [bits $band 4] {
            lappend lines "alter $source dc=[expr {$bit * $vdd}]"
        }
        lappend lines "alter vtune_src dc=$vtune" "let t_a = -1" "let t_b = -1" "let cm = -1" \
            "tran $tmax $stop 0 $tmax" "let vd = v(outp) - v(outn)" "let vcm = (v(lp) + v(ln)) / 2" \
            "meas tran t_a when vd=0 rise=$first" "meas tran t_b when vd=0 rise=$last" \
            "meas tran cm avg vcm from=\$&t_a to=\$&t_b" "echo PROBE \$&t_a \$&t_b \$&cm" \
            "alterparam tank_cm=\$&cm" "destroy all" "reset"
    }
    foreach point $points {
        lassign $point band vtune stop first last extra
        foreach source {vb3 vb2 vb1 vb0} bit [bits $band 4] {
            lappend lines "alter $source dc=[expr {$bit * $vdd}]"
        }
        lappend lines "alter vtune_src dc=$vtune" "let t_a = -1" "let t_b = -1" "let cm = -1" \
            "tran $tmax $stop 0 $tmax" "let vd = v(outp) - v(outn)" "let vcm = (v(lp) + v(ln)) / 2" \
            "meas tran t_a when vd=0 rise=$first" "meas tran t_b when vd=0 rise=$last" \
            "meas tran cm avg vcm from=\$&t_a to=\$&t_b" \
            "echo OSCPOINT $band $vtune $first $last \$&t_a \$&t_b \$&cm" {*}$extra
    }
    set text [fill_template agreement_osc.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @ROOT@ $root @CM@ [format %.4f [expr {$probed ? $half : $::tank_cm}]] @KICK@ $::kick_v \
        @WIRES@ [join $wires \n] @OPTIONS@ $options @POINTS@ [join $lines \n]]]
    incr ::osc_runs
    set output [run_ngspice search osc_$::osc_runs.sp $text osc_$::osc_runs.log]
    set ::osc_output $output
    if {[catch {lockmeas::initial_solution $output} solution]
            || [catch {lockmeas::bias_reference $solution xbias.vref 1.10 1.35} message]} {
        fail "osc_$::osc_runs.sp: [expr {[info exists message] ? $message : $solution}]"
    }

    set result {}
    set modes {}
    foreach line [split $output \n] {
        if {[regexp {^OSCPOINT (\d+) (\S+) (\d+) (\d+) (\S+) (\S+) (\S+)} $line -> band vtune first last t_a t_b cm]} {
            if {![string is double -strict $t_a] || ![string is double -strict $t_b] \
                    || ![string is double -strict $cm] || $t_a <= 0 || $t_b <= $t_a || $cm <= 0} {
                fail "oscillator point band $band vtune $vtune was not measured"
            }
            lappend result [list $band $vtune [expr {($last - $first) / ($t_b - $t_a)}]]
            lappend modes $cm
        }
    }
    if {[llength $result] != [llength $points]} {
        fail "oscillator run gave [llength $result] of [llength $points] points"
    }
    set ::tank_cm [expr {[tcl::mathop::+ {*}$modes] / [llength $modes]}]
    note [format "tank common mode %.4f V" $::tank_cm]
    return $result
}

proc frequency_of {results band vtune} {
    foreach result $results {
        if {[lindex $result 0] == $band && [lindex $result 1] == $vtune} {
            return [lindex $result 2]
        }
    }
    fail "no oscillator point at band $band, $vtune V"
}

# Two bands fix the LC law 1/f^2 = a + b*band, which predicts the band. The
# band's curve is run at once, and the band is kept when the law, anchored on
# its measured frequency, puts neither neighbour nearer the target at 0.9 V,
# as the sequencer's check of a band against its neighbour would.
set ends [oscillator_points [list [list 0 $search_vtune 4.5e-9 4 11 {}] [list 15 $search_vtune 4.5e-9 4 11 {}]]]
set f_band0  [frequency_of $ends 0 $search_vtune]
set f_band15 [frequency_of $ends 15 $search_vtune]
set law_a [expr {1.0 / ($f_band0 * $f_band0)}]
set law_b [expr {(1.0 / ($f_band15 * $f_band15) - $law_a) / 15.0}]
set band [expr {min(15, max(0, int(round((1.0 / ($f_search * $f_search) - $law_a) / $law_b))))}]

proc neighbour_frequency {f_band step} {
    set inverse [expr {1.0 / ($f_band * $f_band) + $::law_b * $step}]
    return [expr {$inverse > 0 ? 1.0 / sqrt($inverse) : Inf}]
}

set tried {}
for {set trial 0} {$trial < 3} {incr trial} {
    lappend tried $band
    set results [oscillator_points [lmap vtune $gain_points {list $band $vtune 4e-9 4 11 {}}]]
    set curve [dict create]
    foreach result $results {
        dict set curve [lindex $result 1] [lindex $result 2]
    }
    set f_band [dict get $curve $search_vtune]
    set nearest $band
    set miss [expr {abs($f_band - $f_search)}]
    foreach step {-1 1} {
        set neighbour [expr {$band + $step}]
        if {$neighbour >= 0 && $neighbour <= 15
                && abs([neighbour_frequency $f_band $step] - $f_search) < $miss} {
            set nearest $neighbour
            set miss [expr {abs([neighbour_frequency $f_band $step] - $f_search)}]
        }
    }
    if {$nearest == $band} {
        break
    }
    set band $nearest
}
if {$trial == 3 || [llength [lsort -unique $tried]] < [llength $tried]} {
    fail "band check did not settle (bands $tried)"
}
note [format "band %d at %.2f V: %.4f GHz against the search target %.4f GHz" \
    $band $search_vtune [expr {$f_band / 1e9}] [expr {$f_search / 1e9}]]

set curve [lsort -stride 2 -real -index 0 $curve]
lassign [dict keys $curve] v_low v_mid v_high
lassign [dict values $curve] f_low f_mid f_high
dict for {vtune frequency} $curve {
    note [format "band %d at %.2f V: %.4f GHz" $band $vtune [expr {$frequency / 1e9}]]
}
if {!($f_low < $f_mid && $f_mid < $f_high)} {
    fail "tuning curve of band $band does not rise"
}

# Gain count and trim as the sequencer makes them
set gain_count [expr {int(round(($f_high - $f_low) / $ratio * $gain_window * $ref_period))}]
set model_trim [run_python model [list trim $gain_count] trim.log]
if {![dict exists $model_trim code]} {
    fail "no pump code for gain count $gain_count"
}
set icp [dict get $model_trim code]

# Lock point at 3.000 GHz on the parabola through the three points
proc parabola {v} {
    global v_low v_mid v_high f_low f_mid f_high
    return [expr {$f_low * ($v - $v_mid) * ($v - $v_high) / (($v_low - $v_mid) * ($v_low - $v_high))
        + $f_mid * ($v - $v_low) * ($v - $v_high) / (($v_mid - $v_low) * ($v_mid - $v_high))
        + $f_high * ($v - $v_low) * ($v - $v_mid) / (($v_high - $v_low) * ($v_high - $v_mid))}]
}
set low 0.4
set high [expr {$vdd - 0.4}]
if {[parabola $low] > $f_target || [parabola $high] < $f_target} {
    fail [format "band %d does not hold %.4f GHz inside the tuning window" $band [expr {$f_target / 1e9}]]
}
for {set index 0} {$index < 60} {incr index} {
    set middle [expr {0.5 * ($low + $high)}]
    if {[parabola $middle] < $f_target} {
        set low $middle
    } else {
        set high $middle
    }
}
set vtune_lock [format %.5f [expr {0.5 * ($low + $high)}]]
set kvco [expr {([parabola [expr {$vtune_lock + 0.01}]] - [parabola [expr {$vtune_lock - 0.01}]]) / 0.02}]
note [format "band %d, gain count %d, pump code %d, lock point %.4f V, local gain %.1f MHz/V" \
    $band $gain_count $icp $vtune_lock [expr {$kvco / 1e6}]]

# ------------------------------------------------------------------------------
# start point and truncation tolerance
# ------------------------------------------------------------------------------
# The start point runs at the lock point until the divider has counted whole
# cycles, and gives the oscillator frequency there and the state snapshot. The
# band's 0.9 V point run again at trtol=1 gives the period shift of the
# default tolerance of 7 that the loop runs at.
set snapshot_save [concat {v(lp) v(ln)} [lmap node $state_nodes {format v(%s) $node}]]
proc snapshot_edge {waves f_start} {
    set time [dict get $waves time]
    set edges [lockmeas::rising_edges $time [dict get $waves v(fb)] $::half]
    set whole [expr {$::ratio / $f_start}]
    set chosen ""
    foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
        if {abs($edge - $previous - $whole) < 0.05 * $whole && $edge - $::snapshot_lead > $previous
                && $edge + 0.5e-9 < [lindex $time end]} {
            set chosen $edge
        }
    }
    return [list $chosen $edges]
}

foreach stop {24e-9 32e-9} {
    set start_kick [kick]
    set point [list $band $vtune_lock $stop 10 30 [list "wrdata snapshot.txt [join $snapshot_save " "]"]]
    set f_start [lindex [oscillator_points [list $point]] 0 2]
    set waves [lockmeas::read_columns snapshot.txt $snapshot_save]
    lassign [snapshot_edge $waves $f_start] snapshot_edge edges
    if {$snapshot_edge ne ""} {
        break
    }
    note "no whole divider cycle in the start point (edges $edges)"
}
if {$snapshot_edge eq ""} {
    fail "the divider gave no whole cycle in the start point (edges $edges)"
}
if {[catch {lockmeas::initial_solution $osc_output} start_solution]} {
    fail "start point: $start_solution"
}

set tight [oscillator_points [list [list $band $search_vtune 4e-9 4 11 {}]] "trtol=1"]
set f_tight [lindex $tight 0 2]
set period_shift [expr {1.0 / $f_mid - 1.0 / $f_tight}]
note [format "start point %.6f GHz; at %.2f V %.6f GHz, at trtol=1 %.6f GHz, period shift %+.3f ps" \
    [expr {$f_start / 1e9}] $search_vtune [expr {$f_mid / 1e9}] [expr {$f_tight / 1e9}] [expr {$period_shift * 1e12}]]

# Snapshot at the falling tank crossing nearest snapshot_lead ahead of the
# edge, the phase at which the kicked tank starts
set time [dict get $waves time]
set falling [lockmeas::rising_edges $time \
    [lmap p [dict get $waves v(lp)] n [dict get $waves v(ln)] {expr {$n - $p}}] 0.0]
set snapshot_time [lindex $falling 0]
foreach crossing $falling {
    if {abs($crossing - ($snapshot_edge - $snapshot_lead)) < abs($snapshot_time - ($snapshot_edge - $snapshot_lead))} {
        set snapshot_time $crossing
    }
}
set snapshot {}
foreach node $state_nodes {
    lappend snapshot $node [lockmeas::interpolate $time [dict get $waves v($node)] $snapshot_time]
}
set clock_edges [lockmeas::rising_edges $time [dict get $waves v(xpfd.fb_clk)] $half]
set snapshot_clock [lindex $clock_edges [lsearch -sorted -real -bisect $clock_edges [expr {$snapshot_edge + 0.5e-9}]]]
set clock_delay [expr {$snapshot_clock - $snapshot_edge}]
if {$clock_delay <= 0 || $clock_delay > 0.5e-9} {
    fail "no fb clock edge follows the divider edge at $snapshot_edge"
}

# ------------------------------------------------------------------------------
# transistor run: reference step from lock
# ------------------------------------------------------------------------------
# The reference crosses vdd/2 half an edge after its start and passes the same
# clock buffer as fb, so its crossing is placed on the divider edge.
set first_edge [expr {$snapshot_edge - $snapshot_time + $start_offset}]
set ref_edges {}
set at $first_edge
for {set index 0} {$index <= $pre_cycles + $post_cycles} {incr index} {
    lappend ref_edges $at
    set at [expr {$at + ($index < $pre_cycles ? $ref_period : $ref_after)}]
}
set pwl [list 0 0]
foreach edge $ref_edges next [concat [lrange $ref_edges 1 end] [expr {[lindex $ref_edges end] + $ref_after}]] {
    set rise [expr {$edge - $ref_edge / 2}]
    set fall [expr {$rise + ($next - $edge) / 2}]
    lappend pwl $rise 0 [expr {$rise + $ref_edge}] $vdd $fall $vdd [expr {$fall + $ref_edge}] 0
}
set pwl_text [join [lmap {at value} $pwl {format "%.10gn %g" [expr {$at * 1e9}] $value}] " "]
set loop_stop [format %.6g [expr {[lindex $ref_edges end] + 0.6e-9}]]

set logic {}
foreach {prefix count value} [list p 4 14 band 4 $band icp 6 $icp force 2 0] {
    foreach bit [bits $value $count] index [lreverse [lsearch -all [lrepeat $count x] x]] {
        lappend logic "v$prefix$index d_$prefix$index 0 [expr {$bit * $vdd}]"
    }
}
lappend logic "ven d_en 0 $vdd"

# The start point's frequency corrects the lock point along the local gain,
# since the short search points read the oscillator a few tens of ppm off.
set vtune_start [format %.5f [expr {$vtune_lock + ($f_target - $f_start) / $kvco}]]
set loop_ic [list xtop.vctrl $vtune_start xtop.vtune $vtune_start]
foreach {node value} [concat $snapshot $start_kick] {
    lappend loop_ic xtop.$node $value
}
# The oscillator, the buffer and the nets that the start point shares with
# lilac_top start from the start point's solution. Varactor inner nodes stay
# out, since a .nodeset there stops ngspice under KLU.
set shared_nets {outp outn up up_b dn dn_b ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi
    p3 p2 p1 p0 band3 band2 band1 band0 en}
set loop_seed {}
dict for {node value} $start_solution {
    if {([regexp {^(xvco|xob)\.} $node] && ![regexp {^xvco\.xcv} $node]) || $node in $shared_nets} {
        lappend loop_seed xtop.$node $value
    } elseif {$node in {clk_p clk_n clk_pb clk_nb}} {
        lappend loop_seed $node $value
    }
}
if {[llength $loop_seed] < 20} {
    fail "the operating-point seed holds only [expr {[llength $loop_seed] / 2}] nodes"
}

set loop_save {v(ref_clk) v(xtop.fb) v(xtop.xpfd.fb_clk) v(xtop.up) v(xtop.dn) v(xtop.vctrl)
    v(xtop.vtune) v(xtop.xlf.vzero) v(xtop.lp) v(xtop.ln)}
set loop_text [fill_template agreement_loop.sp [list @HEADER@ $header @NETLIST@ $netlist \
    @ROOT@ $root @REFPWL@ $pwl_text @LOGIC@ [join $logic \n] @IC@ [ic_line $loop_ic] \
    @NODESET@ [ic_line $loop_seed] @SAVE@ [join $loop_save " "] @TMAX@ $tmax \
    @TSTOP@ $loop_stop @WAVES@ loop.txt]]
note [format "transistor run to %.1f ns, reference step of %d ppm at %.3f ns" \
    [expr {$loop_stop * 1e9}] $step_ppm [expr {[lindex $ref_edges $pre_cycles] * 1e9}]]
set loop_output [run_ngspice loop loop.sp $loop_text loop.log]
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $loop_output -> total]
        || ![regexp {Transient analysis time = ([0-9.eE+-]+)} $loop_output -> transient]} {
    fail "the transistor run printed no analysis times"
}
set op_loop [expr {$total - $transient}]

# ------------------------------------------------------------------------------
# record and comparison
# ------------------------------------------------------------------------------
set waves [lockmeas::read_columns loop.txt $loop_save]
set time [dict get $waves time]
set tank [lmap p [dict get $waves v(xtop.lp)] n [dict get $waves v(xtop.ln)] {expr {$p - $n}}]
set osc_edges [lockmeas::rising_edges $time $tank 0.0]
set fb_edges [lockmeas::rising_edges $time [dict get $waves v(xtop.fb)] $half]
set ref_clock [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $half]
set fb_clock [lockmeas::rising_edges $time [dict get $waves v(xtop.xpfd.fb_clk)] $half]
if {[llength $ref_clock] != [llength $ref_edges]} {
    fail "[llength $ref_clock] reference clock edges for [llength $ref_edges] source edges"
}

# Tank cycles from the first crossing up to a time, with the fraction of the
# cycle in progress
proc tank_phase {edges at} {
    set index [lsearch -sorted -real -bisect $edges $at]
    if {$index < 0 || $index >= [llength $edges] - 1} {
        fail "no tank crossings around [expr {$at * 1e9}] ns"
    }
    set before [lindex $edges $index]
    return [expr {$index + ($at - $before) / ([lindex $edges $index+1] - $before)}]
}

# The record starts record_lead cycles before the step, from the frequency
# of the cycle before it, once the loop has carried the oscillator through
# its start. Divider edges are kept from the record's start.
set first_record [expr {$pre_cycles - $record_lead}]
set lead_from [lindex $ref_edges $first_record-1]
set lead_to   [lindex $ref_edges $first_record]
set f_record_start [expr {([tank_phase $osc_edges $lead_to] - [tank_phase $osc_edges $lead_from]) / ($lead_to - $lead_from)}]
set lines [list "# agreement record, corner $corner" \
    "ratio $ratio" "period_before_s $ref_period" [format "period_after_s %.12g" $ref_after] \
    "step_edge $record_lead" [format "start_frequency_hz %.10g" $f_record_start]]
foreach edge [lrange $ref_edges $first_record end] {
    lappend lines [format "ref %.15g" $edge]
}
foreach edge $osc_edges {
    if {$edge > $lead_to - 1e-9} {
        lappend lines [format "osc %.15g" $edge]
    }
}
foreach edge $fb_edges {
    if {$edge > $lead_to - 1e-9} {
        lappend lines [format "fb %.15g" $edge]
    }
}
write_text loop.rec [join $lines \n]

# Detector phase error, fb clock less reference clock, at the start, the step
# and the end, and the tank and control voltages, read as a check of the run
# before the comparison
set phase_errors {}
foreach edge [concat [lrange $ref_clock 0 2] [lindex $ref_clock $pre_cycles] [lindex $ref_clock end]] {
    set nearest [lindex $fb_clock 0]
    foreach clock $fb_clock {
        if {abs($clock - $edge) < abs($nearest - $edge)} {
            set nearest $clock
        }
    }
    lappend phase_errors [format %.1f [expr {($nearest - $edge) * 1e12}]]
}

set last_start [expr {[lindex $time end] - 10e-9}]
set swing_max -Inf
set swing_min Inf
foreach at $time value $tank {
    if {$at >= $last_start} {
        set swing_max [expr {max($swing_max, $value)}]
        set swing_min [expr {min($swing_min, $value)}]
    }
}
set vctrl [dict get $waves v(xtop.vctrl)]
set vtune [dict get $waves v(xtop.vtune)]
set vzero [dict get $waves v(xtop.xlf.vzero)]
set step_at [lindex $ref_edges $pre_cycles]
note "detector phase error at the first three edges, the step and the last edge (ps): $phase_errors"
note [format "vctrl %.4f V at the step, %.4f V at the end; C1 %.4f V and %.4f V; tank swing %.3f to %.3f V" \
    [lockmeas::interpolate $time $vctrl $step_at] [lindex $vctrl end] \
    [lockmeas::interpolate $time $vzero $step_at] [lindex $vzero end] $swing_min $swing_max]
note [format "wall time %.0f s, run folder %s" [expr {([clock milliseconds] - $start_clock) / 1000.0}] $run_dir]

set result [run_python model [list compare $corner_file loop.rec --band $band --code $icp --cycles cycles.txt] compare.log]
foreach name {step_error_pct loop_gain_ratio start_phase_ps model_band model_code} {
    if {![dict exists $result $name]} {
        fail "the comparison printed no $name"
    }
}
if {[dict get $result model_band] != $band || [dict get $result model_code] != $icp} {
    fail "the model loop is not the transistor run's band and code"
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
set cpu_total [tcl::mathop::+ {*}[dict values $cpu]]
foreach name {step_error_pct worst_cycle_us loop_gain_ratio start_phase_ps fit_start_phase_ps
        start_error_ppm window_us window_cycles divider_cycles model_kvco_mhz_v model_icp_ua
        model_vtune_v model_bw_mhz} {
    puts "$name = [dict get $result $name]"
}
puts [format "period_shift_ps = %.4f" [expr {$period_shift * 1e12}]]
puts [format "first_phase_error_ps = %s" [lindex $phase_errors 0]]
puts "step_ppm = $step_ppm"
puts "band = $band"
puts "gain_count = $gain_count"
puts "icp_code = $icp"
puts [format "kvco_mhz_v = %.2f" [expr {$kvco / 1e6}]]
puts [format "vtune_lock_v = %.4f" $vtune_lock]
puts [format "start_point_ppm = %.1f" [expr {($f_start / $f_target - 1.0) * 1e6}]]
puts [format "record_start_ppm = %.1f" [expr {($f_record_start / $f_target - 1.0) * 1e6}]]
puts [format "vtune_start_v = %.5f" $vtune_start]
puts [format "vctrl_change_mv = %.2f" [expr {([lindex $vctrl end] - [lockmeas::interpolate $time $vctrl $step_at]) * 1e3}]]
puts [format "tank_swing_v = %.3f" [expr {$swing_max - $swing_min}]]
puts [format "op_loop_s = %.1f" $op_loop]
puts [format "cpu_search_min = %.2f" [expr {[dict get $cpu search] / 60.0}]]
puts [format "cpu_loop_min = %.2f" [expr {[dict get $cpu loop] / 60.0}]]
puts [format "cpu_min = %.2f" [expr {$cpu_total / 60.0}]]
