#!/usr/bin/env tclsh
# ==============================================================================
# vco_bench.tcl                  oscillator range, band overlap and tracking
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches vcomeas.tcl]
source [file join $root benches lockmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
set window_edge     0.4
set range_low       2.90e9
set range_high      3.05e9
set spread_bottom   2.9865e9
set nominal         3.000e9
set search_vtune    0.9
set temperatures    {-40 125}
# VCO_WORKERS lowers the count of ngspice processes when corners run side
# by side on a shared machine.
set workers         2
if {[info exists env(VCO_WORKERS)]} {
    set workers $env(VCO_WORKERS)
}

# Each point starts from a differential kick on the tank. The coil's 3.8 Ohm
# carries kick / 1.9 Ohm at the start, and 0.06 V puts about the energy of
# the settled swing into the coil, so the swing settles within a few cycles.
set kick            0.06
set steps_a_cycle   50
set highest_freq    3.6e9
set point_start     1.0e-9
set point_stop      2.8e-9
set least_cycles    3
set drift_ppm       600

# A tracking voltage is measured again until a point lies within this
# frequency of its target, at most refine_rounds times.
set refine_hz       1.0e6
set refine_rounds   2

proc fail {message} {
    puts stderr "vco: $message"
    if {[info exists ::cpu_children]} {
        puts [format "cpu_min = %.2f" [expr {($::cpu_children + [own_cpu]) / 60.0}]]
    }
    foreach pid $::background {
        catch {exec pkill -P $pid}
        catch {exec kill $pid}
    }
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

# CPU seconds of this Tcl process, from the kernel's own count
proc own_cpu {} {
    set stat [read_text /proc/self/stat]
    if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
        fail "cannot read the clock tick of the CPU count"
    }
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    set utime [lindex $fields 11]
    set stime [lindex $fields 12]
    if {![string is integer -strict $utime] || ![string is integer -strict $stime]} {
        fail "cannot parse /proc/self/stat"
    }
    return [expr {($utime + $stime) / double($ticks)}]
}

set background {}
set run_dir [require_env SIGNOFF_DIR]
set header  [require_env SIGNOFF_HEADER]
set netlist [require_env SIGNOFF_NETLIST]
set corner  [require_env SIGNOFF_CORNER]
if {[catch {
    set vdd         [vcomeas::number [require_env SIGNOFF_VDD] SIGNOFF_VDD]
    set corner_temp [vcomeas::number [require_env SIGNOFF_TEMP] SIGNOFF_TEMP]
} message]} {
    fail $message
}
set corner_temp [format %g $corner_temp]
set half       [expr {$vdd / 2.0}]
set window_low  $window_edge
set window_high [format %.4f [expr {$vdd - $window_edge}]]
set tmax [format %.4g [expr {1.0 / ($steps_a_cycle * $highest_freq)}]]
cd $run_dir
set start_clock [clock milliseconds]

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

# The top level's estimated wire loads on the nets that the bench shares
# with it: tank routes, vtune, fb, bias lines and the interface buffers' side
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
set wire_nets {lp ln outp outn vtune fb ibias_cp ibias_vco ibias_mmd ibias_ob
    v_lo v_mid v_hi p3 p2 p1 p0 band3 band2 band1 band0 en}
set wires [top_wires $wire_nets]
if {[llength $wires] != [llength $wire_nets]} {
    fail "lilac_top.spice gave [llength $wires] wire loads for the [llength $wire_nets] nets"
}

set template [read_text [file join $root benches vco_osc.sp]]
set ic [format "v(lp)=%.4f v(ln)=%.4f" [expr {$half + $kick}] [expr {$half - $kick}]]

proc point_key {band vtune temp} {
    return [format "%d %.4f %g" $band $vtune $temp]
}

proc point_lines {index band vtune temp {stop ""}} {
    global vdd tmax point_stop
    if {$stop eq ""} {
        set stop $point_stop
    }
    set lines {}
    foreach source {vb3 vb2 vb1 vb0} bit {8 4 2 1} {
        lappend lines "alter $source dc=[expr {($band & $bit) ? $vdd : 0}]"
    }
    lappend lines "alter vtune_src dc=$vtune" "option temp=$temp" \
        "tran $tmax $stop 0 $tmax" "let vd = v(outp) - v(outn)" \
        "wrdata point_$index.txt vd" "echo VCOPOINT $index" "destroy all"
    return $lines
}

# ------------------------------------------------------------------------------
# points
# ------------------------------------------------------------------------------
# measured maps each point key to its frequency, checks to the figures of
# its record. The points of one call are shared out over the workers, one
# ngspice process each, and run side by side.
set measured [dict create]
set checks   [dict create]
set cpu_children 0.0
set point_count  0
set deck_count   0

# The operating point from scratch takes thousands of iterations, so each
# temperature gets one, and every deck at that temperature is seeded with it
# by .nodeset. Nodes that move with the band and vtune, the kicked tank and
# the varactors' internal nodes (a .nodeset there stops KLU) are left out.
set seeds [dict create]

proc seed_text {temp} {
    if {![dict exists $::seeds $temp]} {
        return ""
    }
    set pairs {}
    dict for {node value} [dict get $::seeds $temp] {
        if {[regexp {^(db[0-3]|band[0-3]|vtune|vtsrc|lp|ln|outp|outn|vdda|vddd|vload)$} $node]
                || [regexp {^xvco\.(bandb[0-3]|sa[0-3]|sb[0-3]|xrp[ab][0-3]\.|xcv)} $node]} {
            continue
        }
        lappend pairs [format "v(%s)=%.6g" $node $value]
    }
    return ".nodeset [join $pairs " "]"
}

# Starts one ngspice on the points {index band vtune temp}, all at one
# temperature, and returns its job
proc start_deck {share {extra {}}} {
    global template header netlist root wires ic
    incr ::deck_count
    set deck vco_$::deck_count.sp
    set lines {}
    foreach entry $share {
        lappend lines {*}[point_lines {*}$entry]
    }
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @WIRES@ [join $wires \n] @IC@ $ic @SEED@ [seed_text [lindex $share 0 3]] \
        @POINTS@ [join [concat $lines $extra] \n]] $template]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template vco_osc.sp: field $field left unset"
    }
    write_text $deck $text
    file delete -force $deck.status $deck.times $deck.done
    set script "ngspice -b $deck > $deck.log 2>&1; echo \$? > $deck.status; times > $deck.times; touch $deck.done"
    lappend ::background [exec bash -c $script &]
    return [list $deck $share]
}

# Waits for a deck, adds its CPU time and returns its log. Every point must
# have run at its own temperature.
proc finish_deck {job} {
    lassign $job deck share
    while {![file exists $deck.done]} {
        after 500
    }
    if {[catch {vcomeas::child_seconds [read_text $deck.times]} seconds]} {
        fail "$deck: $seconds"
    }
    set ::cpu_children [expr {$::cpu_children + $seconds}]
    if {[string trim [read_text $deck.status]] ne "0"} {
        fail "ngspice on $deck failed, see $deck.log"
    }
    # The varactor model's cosh overflows in a rejected Newton step. A run
    # that stops on it in the last step before its end has its whole record,
    # as the record length check below makes sure, and any other stop fails.
    set log [read_text $deck.log]
    set stop [expr {[llength [lindex $share 0]] > 4 ? [lindex $share 0 4] : $::point_stop}]
    foreach line [split $log \n] {
        if {[regexp {Timestep too small; time = (\S+),} $line -> at]
                && [string is double -strict $at] && $at >= 0.999 * $stop} {
            continue
        }
        if {[regexp {^Error: \S+ out of range for cosh$|^\s*in line b\.\S+\.bcg$|^tran simulation\(s\) aborted$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|simulation interrupted|could not be simulated} $line]} {
            fail "ngspice on $deck reported '$line', see $deck.log"
        }
    }
    set temps [regexp -all -inline {Doing analysis at TEMP = (\S+)} $log]
    set temps [lmap {match value} $temps {format %g $value}]
    set expected [lmap entry $share {format %g [lindex $entry 3]}]
    if {$temps ne $expected} {
        fail "$deck ran at temperatures {$temps}, not {$expected}"
    }
    return $log
}

# Operating points of the temperatures that have none yet, side by side
proc make_seeds {temps} {
    global workers search_vtune
    set jobs {}
    foreach temp $temps {
        if {[dict exists $::seeds $temp] || $temp in $::unsolved} {
            continue
        }
        if {[llength $jobs] == $workers} {
            seed_from [lindex $jobs 0]
            set jobs [lrange $jobs 1 end]
        }
        lappend jobs [start_deck [list [list seed[llength $jobs] 8 $search_vtune $temp 20e-12]]]
    }
    foreach job $jobs {
        seed_from $job
    }
}

# A temperature whose operating point fails is recorded, its points are
# left out, and the bench fails once the other figures are printed.
set unsolved {}

proc seed_from {job} {
    set temp [lindex $job 1 0 3]
    lassign $job deck
    while {![file exists $deck.done]} {
        after 500
    }
    set log [read_text $deck.log]
    if {[regexp {could not be simulated|Transient op failed} $log]} {
        if {[catch {vcomeas::child_seconds [read_text $deck.times]} seconds]} {
            fail "$deck: $seconds"
        }
        set ::cpu_children [expr {$::cpu_children + $seconds}]
        note "operating point at $temp C failed, see $deck.log"
        lappend ::unsolved $temp
        return
    }
    set log [finish_deck $job]
    if {[catch {lockmeas::initial_solution $log} solution]} {
        fail "operating point at $temp C: $solution"
    }
    dict set ::seeds $temp $solution
    note "operating point at $temp C: [dict size $solution] nodes"
}

proc run_points {points} {
    global workers measured checks point_count point_start least_cycles drift_ppm point_stop
    set fresh {}
    foreach point $points {
        set key [point_key {*}$point]
        if {![dict exists $measured $key] && $key ni [lmap item $fresh {lindex $item 0}]} {
            lappend fresh [list $key $point]
        }
    }
    if {[llength $fresh] == 0} {
        return
    }
    make_seeds [lsort -unique [lmap item $fresh {lindex $item 1 2}]]
    set fresh [lmap item $fresh {expr {[lindex $item 1 2] in $::unsolved ? [continue] : $item}}]
    if {[llength $fresh] == 0} {
        return
    }

    # one temperature a deck, the points shared out over the workers
    set groups [dict create]
    foreach item $fresh {
        incr point_count
        lassign $item key point
        dict lappend groups [lindex $point 2] [list $point_count {*}$point]
        file delete -force point_$point_count.txt
    }
    set shares {}
    set total [llength $fresh]
    dict for {temp entries} $groups {
        set count [expr {max(1, min($workers, round($workers * [llength $entries] / double($total))))}]
        for {set share 0} {$share < $count} {incr share} {
            set part {}
            for {set index $share} {$index < [llength $entries]} {incr index $count} {
                lappend part [lindex $entries $index]
            }
            lappend shares $part
        }
    }

    # at most workers decks at once
    set running {}
    set done {}
    foreach share $shares {
        if {[llength $running] == $workers} {
            lappend done [list [lindex $running 0] [finish_deck [lindex $running 0]]]
            set running [lrange $running 1 end]
        }
        lappend running [start_deck $share]
    }
    foreach job $running {
        lappend done [list $job [finish_deck $job]]
    }

    foreach finished $done {
        lassign $finished job log
        lassign $job deck share
        foreach entry $share {
            lassign $entry index band vtune temp
            if {![regexp "(?n)^VCOPOINT $index\$" $log]} {
                fail "$deck did not finish point $index (band $band, $vtune V, $temp C)"
            }
            if {[catch {
                set waves [vcomeas::read_columns point_$index.txt {time vd}]
                set times [dict get $waves time]
                if {[lindex $times end] < 0.999 * $point_stop} {
                    error "the record ends at [lindex $times end] s"
                }
                vcomeas::frequency $times [dict get $waves vd] $point_start $least_cycles $drift_ppm
            } result]} {
                fail "point $index (band $band, $vtune V, $temp C): $result"
            }
            set key [point_key $band $vtune $temp]
            dict set measured $key [dict get $result frequency]
            dict set checks $key $result
            note [format "point %3d  band %2d  %6.3f V  %4s C  %.5f GHz  %2d cycles  drift %+5.0f ppm  swing %.3f %.3f V" \
                $index $band $vtune $temp [expr {[dict get $result frequency] / 1e9}] \
                [dict get $result cycles] [dict get $result drift_ppm] {*}[dict get $result swings]]
        }
    }
}

proc frequency_at {band vtune temp} {
    set key [point_key $band $vtune $temp]
    if {![dict exists $::measured $key]} {
        fail "point $key was not measured"
    }
    return [dict get $::measured $key]
}

# Measured {vtune frequency} pairs of one band at one temperature
proc curve {band temp} {
    set pairs {}
    dict for {key frequency} $::measured {
        lassign $key code vtune at
        if {$code == $band && $at == $temp} {
            lappend pairs [list $vtune $frequency]
        }
    }
    return [lsort -real -index 0 $pairs]
}

# ------------------------------------------------------------------------------
# window ends of every band, the ceiling, and the search's first trial
# ------------------------------------------------------------------------------
set first_points {}
for {set band 0} {$band < 16} {incr band} {
    foreach vtune [list $window_low $window_high] {
        lappend first_points [list $band $vtune $corner_temp]
    }
}
lappend first_points [list 0 $vdd $corner_temp]
run_points $first_points

set bands [dict create]
set f_low Inf
set f_high -Inf
for {set band 0} {$band < 16} {incr band} {
    set bottom [frequency_at $band $window_low $corner_temp]
    set top    [frequency_at $band $window_high $corner_temp]
    dict set bands $band [list [expr {min($bottom, $top)}] [expr {max($bottom, $top)}]]
    set f_low  [expr {min($f_low, $bottom, $top)}]
    set f_high [expr {max($f_high, $bottom, $top)}]
}
if {[catch {vcomeas::least_overlap $bands $range_low $range_high} least]} {
    fail $least
}
lassign $least overlap_min overlap_from overlap_to

# The highest band is measured at 0 V as well when its curve does not rise
# through the window ends to vdd.
proc rising {pairs} {
    foreach below [lrange $pairs 0 end-1] above [lrange $pairs 1 end] {
        if {[lindex $above 1] <= [lindex $below 1]} {
            return 0
        }
    }
    return 1
}
set ceiling_monotonic [rising [curve 0 $corner_temp]]
if {!$ceiling_monotonic} {
    run_points [list [list 0 0.0 $corner_temp]]
}
set f_top [tcl::mathfunc::max {*}[lmap pair [curve 0 $corner_temp] {lindex $pair 1}]]

# The range figures stand before the runs at other temperatures start.
puts [format "f_low_ghz = %.5f" [expr {$f_low / 1e9}]]
puts [format "f_high_ghz = %.5f" [expr {$f_high / 1e9}]]
puts [format "overlap_min_mhz = %.2f" [expr {$overlap_min / 1e6}]]
puts "overlap_band_low = $overlap_from"
puts "overlap_band_high = $overlap_to"
puts [format "f_top_ghz = %.5f" [expr {$f_top / 1e9}]]
puts "top_monotonic = $ceiling_monotonic"
flush stdout

# ------------------------------------------------------------------------------
# band search at this corner
# ------------------------------------------------------------------------------
# Bands not yet measured at the search voltage are estimated on the straight
# line between their window ends. Each band that the search counts long is
# measured, and so is every band of a binary step whose estimate lies within
# search_margin of the step's threshold. This repeats until no such band is
# left unmeasured.
set search_margin 15e6
proc search_frequencies {estimate} {
    global bands window_low window_high search_vtune corner_temp
    set frequencies [dict create]
    for {set band 0} {$band < 16} {incr band} {
        set key [point_key $band $search_vtune $corner_temp]
        if {[dict exists $::measured $key]} {
            dict set frequencies $band [dict get $::measured $key]
        } elseif {$estimate} {
            set bottom [frequency_at $band $window_low $corner_temp]
            set top    [frequency_at $band $window_high $corner_temp]
            dict set frequencies $band [expr {$bottom + ($top - $bottom)
                * ($search_vtune - $window_low) / ($window_high - $window_low)}]
        }
    }
    return $frequencies
}

set threshold [vcomeas::search_threshold]
for {set round 0} {1} {incr round} {
    set frequencies [search_frequencies 1]
    set search [vcomeas::band_search $frequencies]
    set visited [dict get $search visited]
    set needed {}
    foreach band [lrange $visited 4 end] {
        lappend needed $band
    }
    foreach band [lrange $visited 0 3] {
        if {abs([dict get $frequencies $band] - $threshold) < $search_margin} {
            lappend needed $band
        }
    }
    set needed [lmap band $needed {
        expr {[dict exists $measured [point_key $band $search_vtune $corner_temp]] ? [continue] : $band}
    }]
    if {[llength $needed] == 0} {
        break
    }
    if {$round == 4} {
        fail "the band search still needs bands $needed after $round rounds"
    }
    set points [lmap band $needed {list $band $search_vtune $corner_temp}]
    # The window ends of the likely pick at the tracking temperatures go
    # with the search points, to save one round of ngspice runs.
    if {[dict get $search band] ne ""} {
        foreach temp $temperatures {
            foreach vtune [list $window_low $window_high] {
                lappend points [list [dict get $search band] $vtune $temp]
            }
        }
    }
    run_points $points
}
set pick [dict get $search band]
if {$pick eq ""} {
    fail "no band comes within 10000 ppm of the search target at the forced vctrl"
}
note "band search visits [dict get $search visited], picks band $pick"

# ------------------------------------------------------------------------------
# tracking of the picked band at -40 and 125 C
# ------------------------------------------------------------------------------
set ends {}
foreach temp $temperatures {
    foreach vtune [list $window_low $window_high] {
        lappend ends [list $pick $vtune $temp]
    }
}
run_points $ends

proc tracking_voltages {} {
    global temperatures spread_bottom nominal pick
    set result [dict create]
    foreach temp $temperatures {
        if {$temp in $::unsolved} {
            continue
        }
        foreach target [list $spread_bottom $nominal] {
            if {[catch {vcomeas::vtune_at [curve $pick $temp] $target} found]} {
                fail "band $pick at $temp C: $found"
            }
            dict set result [list $temp $target] $found
        }
    }
    return $result
}

# With only its window ends measured, a temperature's curve is guessed as
# the curve at this corner plus a drift that runs straight between the ends.
proc guess_vtune {temp target} {
    global pick corner_temp window_low window_high
    set points [curve $pick $temp]
    if {[llength $points] < 3 && $temp != $corner_temp} {
        set low  [expr {[frequency_at $pick $window_low $temp] - [frequency_at $pick $window_low $corner_temp]}]
        set high [expr {[frequency_at $pick $window_high $temp] - [frequency_at $pick $window_high $corner_temp]}]
        set points [lmap pair [curve $pick $corner_temp] {
            lassign $pair vtune frequency
            list $vtune [expr {$frequency + $low + ($high - $low) * ($vtune - $window_low) / ($window_high - $window_low)}]
        }]
    }
    if {[catch {vcomeas::vtune_at $points $target} found]} {
        fail "band $pick at $temp C: $found"
    }
    return [lindex $found 0]
}

for {set round 0} {$round < $refine_rounds} {incr round} {
    set more {}
    foreach temp $temperatures {
        if {$temp in $unsolved} {
            continue
        }
        foreach target [list $spread_bottom $nominal] {
            set nearest Inf
            foreach pair [curve $pick $temp] {
                set nearest [expr {min($nearest, abs([lindex $pair 1] - $target))}]
            }
            if {$nearest > $refine_hz} {
                set vtune [expr {min($vdd, max(0.0, [guess_vtune $temp $target]))}]
                lappend more [list $pick $vtune $temp]
            }
        }
    }
    if {[llength $more] == 0} {
        break
    }
    run_points $more
}

set track [tracking_voltages]
set voltages {}
set outside 0
dict for {case found} $track {
    lassign $found vtune extrapolated
    lappend voltages $vtune
    incr outside $extrapolated
}
set track_margin [vcomeas::window_margin $voltages $window_low $window_high]
set shift ""
if {[llength $unsolved] == 0} {
    set shift [expr {[lindex [dict get $track [list 125 $nominal]] 0] - [lindex [dict get $track [list -40 $nominal]] 0]}]
}

# Band step at the search voltage around the pick, from the measured points
set neighbours [search_frequencies 0]
set steps {}
foreach {upper lower} [list [expr {$pick - 1}] $pick $pick [expr {$pick + 1}]] {
    if {[dict exists $neighbours $upper] && [dict exists $neighbours $lower]} {
        lappend steps [expr {[dict get $neighbours $upper] - [dict get $neighbours $lower]}]
    }
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
set worst_drift 0.0
set fewest Inf
dict for {key check} $checks {
    set worst_drift [expr {max($worst_drift, abs([dict get $check drift_ppm]))}]
    set fewest [expr {min($fewest, [dict get $check cycles])}]
}
set cpu_total [expr {$cpu_children + [own_cpu]}]
note [format "wall time %.0f s, run folder %s" \
    [expr {([clock milliseconds] - $start_clock) / 1000.0}] $run_dir]

# The row's figure needs both temperatures, the others stand alone.
if {[llength $unsolved] == 0} {
    puts [format "track_margin_mv = %.1f" [expr {$track_margin * 1e3}]]
    puts [format "track_shift_mv = %.1f" [expr {$shift * 1e3}]]
} else {
    puts [format "track_margin_solved_mv = %.1f" [expr {$track_margin * 1e3}]]
}
puts "track_band = $pick"
foreach temp $temperatures name {cold hot} {
    if {$temp in $unsolved} {
        continue
    }
    foreach target [list $spread_bottom $nominal] label {spread nominal} {
        puts [format "vtune_%s_%s_v = %.4f" $name $label [lindex [dict get $track [list $temp $target]] 0]]
    }
}
puts "track_extrapolated = $outside"
if {[llength $steps]} {
    puts [format "band_step_mhz = %.2f" [expr {[tcl::mathop::+ {*}$steps] / [llength $steps] / 1e6}]]
}
puts "points = $point_count"
puts "fewest_cycles = $fewest"
puts [format "worst_drift_ppm = %.1f" $worst_drift]
puts [format "wall_min = %.2f" [expr {([clock milliseconds] - $start_clock) / 60000.0}]]
if {[llength $unsolved]} {
    fail "no operating point at [join $unsolved " and "] C, so the tracking row has no figure"
}
puts [format "cpu_min = %.2f" [expr {$cpu_total / 60.0}]]
