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
set grid_step       0.1

# Each point starts from a differential kick on the tank about its natural
# common mode, which the seed run at each temperature measures. The coil's
# 3.8 Ohm carries kick / 1.9 Ohm at the start, and 0.06 V puts about the
# energy of the settled swing into the coil, so the swing settles within a
# few cycles.
set kick            0.06
set steps_a_cycle   50
set highest_freq    3.6e9
set point_start     1.0e-9
set point_stop      3.0e-9
set least_cycles    4
# A point that ngspice stops runs once more in a deck of its own on a time
# grid of 0.9 times the step. Points stopped just before the divider's enable
# edge at 0.2 ns, with the varactor model's cosh overflowed, at tt and at ff
# with high passives. The finer grid shortens the trapezoidal period error
# by about 0.07 ps.
set step_scale      1.0
set retry_scale     0.9
set drift_ppm       1000
set common_from     3e-9
set common_stop     5e-9

# The range ends run on to settle_stop and are read again over its last
# late_length, once the varactor network has settled. The change of their
# period from the early window is the settling figure.
set settle_stop     40e-9
set late_length     4e-9

# Bias reference after every operating point, since gmin stepping can
# report success with the bandgap off
set vref_low        1.10
set vref_high       1.40

# Count limits of the loops below
set search_rounds   5
set grid_rounds     4
set ramp_levels     3

set bench_name vco
source [file join $root benches bench_common.tcl]
lappend at_fail print_times
signoff_setup
if {[catch {
    set vdd         [vcomeas::number $vdd SIGNOFF_VDD]
    set corner_temp [vcomeas::number $temp SIGNOFF_TEMP]
    set sequencer   [vcomeas::sequencer_parameters [file join $root rtl lilac_sequencer.sv]]
} message]} {
    fail $message
}
set corner_temp [format %g $corner_temp]
set half        [expr {$vdd / 2.0}]
set window_low  $window_edge
set window_high [format %.4f [expr {$vdd - $window_edge}]]
cd $run_dir

set calibrations $temperatures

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
set wire_nets {lp ln outp outn vtune vctrl fb ibias_cp ibias_vco ibias_mmd ibias_ob
    v_lo v_mid v_hi p3 p2 p1 p0 band3 band2 band1 band0 en}
set wires [top_wires $wire_nets]
if {[llength $wires] != [llength $wire_nets]} {
    fail "lilac_top.spice gave [llength $wires] wire loads for the [llength $wire_nets] nets"
}

set template [read_text [file join $root benches vco_osc.sp]]

# Tank common mode at each solved temperature, from its seed run
set common_modes [dict create]

proc ic_text {temp} {
    global half kick corner_temp
    set centre $half
    if {[dict exists $::common_modes $temp]} {
        set centre [dict get $::common_modes $temp]
    } elseif {[dict exists $::common_modes $corner_temp]} {
        set centre [dict get $::common_modes $corner_temp]
    }
    return [format "v(lp)=%.4f v(ln)=%.4f" [expr {$centre + $kick}] [expr {$centre - $kick}]]
}

# The bias generator's string nodes are seeded in the first operating point,
# where they otherwise run off to hundreds of volts. Only nodes that the
# netlist's lilac_bias has are named.
set bias_guess {vref 1.23 vref_fb 1.27 hi_raw 1.34 mid_raw 0.92 casc 0.72 lo_raw 0.515}
proc bias_nodeset {} {
    set text [string tolower [read_text $::netlist]]
    if {![regexp {\n\.subckt lilac_bias [^\n]*\n(.*?)\n\.ends} $text -> body]} {
        fail "the netlist has no lilac_bias"
    }
    set words [regexp -all -inline {[a-z0-9_]+} $body]
    set pairs {}
    dict for {node value} $::bias_guess {
        if {$node in $words} {
            lappend pairs "v(xbias.$node)=$value"
        }
    }
    if {"v(xbias.vref)=1.23" ni $pairs} {
        fail "lilac_bias has no node vref"
    }
    return ".nodeset [join $pairs " "]"
}

proc point_key {band vtune temp} {
    return [format "%d %.4f %g" $band $vtune $temp]
}

# Time step for 50 steps a cycle at the point's frequency, estimated 5%
# high, or at highest_freq before its band has been measured
proc point_step {band vtune temp} {
    global steps_a_cycle highest_freq step_scale
    set frequency $highest_freq
    if {[llength [curve $band $::corner_temp]]} {
        set frequency [expr {min($highest_freq, 1.05 * [estimate $band $vtune $temp])}]
    }
    return [format %.4g [expr {$step_scale / ($steps_a_cycle * $frequency)}]]
}

# A point sets its band and vtune by parameter and rebuilds the circuit, so
# that its sources and the .nodeset entries of the bank and vtune follow it.
proc point_lines {index band vtune temp {stop ""}} {
    global point_stop
    if {$stop eq ""} {
        set stop $point_stop
    }
    set tmax [point_step $band $vtune $temp]
    set lines [list "echo VCOBEGIN $index"]
    foreach bit {3 2 1 0} {
        lappend lines "alterparam bit$bit=[expr {($band >> $bit) & 1}]"
    }
    lappend lines "alterparam tune=$vtune" "reset" "option temp=$temp" \
        "tran $tmax $stop 0 $tmax" "let vref_start = v(xbias.vref)\[0\]" \
        "echo VCOREF $index \$&vref_start" "let vd = v(outp) - v(outn)" \
        "let cm = (v(lp) + v(ln)) / 2" "wrdata point_$index.txt vd cm" \
        "echo VCOPOINT $index" "destroy all"
    return $lines
}

# ------------------------------------------------------------------------------
# operating points
# ------------------------------------------------------------------------------
# measured maps each point key to its frequency, checks to the figures of
# its record.
set measured [dict create]
set checks   [dict create]
set point_count  0
set deck_count   0

# The operating point from scratch fails at some temperatures, so each
# temperature gets one, reached from a solved temperature, and every point
# at that temperature starts from it by .nodeset. Holding it by .ic instead
# spoils the first cycles at -40 C. The bank's nodes and vtune follow the
# point's own band and vtune, since left free they fail the operating point
# at -40 C. The kicked tank and the varactors' internal nodes (a .nodeset
# there stops KLU) are left out.
set seeds [dict create]

proc seed_text {temp} {
    if {![dict exists $::seeds $temp]} {
        return ""
    }
    set pairs {}
    dict for {node value} [dict get $::seeds $temp] {
        if {[regexp {^(db[0-3]|band[0-3]|vtune|vtsrc|vctrl|xlf\.vzero|lp|ln|outp|outn|vdda|vddd|vload)$} $node]
                || [regexp {^xvco\.(bandb[0-3]|sa[0-3]|sb[0-3]|xrp[ab][0-3]\.|xcv)} $node]
                || [regexp {^xlf\.xr[13][ab]\.} $node]} {
            continue
        }
        lappend pairs [format "v(%s)=%.6g" $node $value]
    }
    foreach bit {0 1 2 3} {
        set high "{bit$bit*vdd}"
        set low  "{(1-bit$bit)*vdd}"
        lappend pairs "v(db$bit)=$high" "v(band$bit)=$high" "v(xvco.bandb$bit)=$low" \
            "v(xvco.sa$bit)=$low" "v(xvco.sb$bit)=$low"
        foreach resistor {xrpa xrpb} {
            lappend pairs "v(xvco.$resistor$bit.x0.rb)=$low"
        }
    }
    lappend pairs "v(vtsrc)={tune}" "v(vctrl)={tune}" "v(xlf.vzero)={tune}" "v(vtune)={tune}"
    return ".nodeset [join $pairs " "]"
}

# Runs one ngspice on the points {index band vtune temp ?stop?}, all at one
# temperature, and returns the deck and its exit status. The points start
# from their temperature's solution, or from seed_temp's when it is given.
proc run_deck {points {seed_temp ""}} {
    global template header netlist root wires
    set temp [lindex $points 0 3]
    if {$seed_temp eq ""} {
        set seed_temp $temp
    }
    set seed [seed_text $seed_temp]
    if {$seed eq ""} {
        set seed [bias_nodeset]
    }
    incr ::deck_count
    set deck vco_$::deck_count.sp
    set lines {}
    foreach entry $points {
        lappend lines {*}[point_lines {*}$entry]
    }
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @WIRES@ [join $wires \n] @IC@ [ic_text $temp] @SEED@ $seed \
        @POINTS@ [join $lines \n]] $template]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "template vco_osc.sp: field $field left unset"
    }
    write_text $deck $text
    set status [catch {exec ngspice -b $deck >& $deck.log}]
    return [list $deck $status]
}

# Splits the log of a points deck by point and checks each part. Every point
# must have run once, at its own temperature. Returns the parts and the
# points that ngspice stopped, {index line} each.
proc deck_parts {deck status points} {
    if {$status != 0} {
        fail "ngspice on $deck failed, see $deck.log"
    }
    if {[catch {vcomeas::point_logs [read_text $deck.log]} parts]} {
        fail "$deck: $parts"
    }
    set line [vcomeas::log_error [dict get $parts ""] 0]
    if {$line ne ""} {
        fail "ngspice on $deck reported '$line', see $deck.log"
    }
    set stopped {}
    foreach entry $points {
        lassign $entry index band vtune temp stop
        if {$stop eq ""} {
            set stop $::point_stop
        }
        if {![dict exists $parts $index]} {
            fail "$deck did not start point $index (band $band, $vtune V, $temp C)"
        }
        set text [dict get $parts $index]
        set line [vcomeas::log_error $text $stop]
        if {$line ne ""} {
            lappend stopped [list $index $line]
            continue
        }
        set temps [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
        set temps [lmap {match value} $temps {format %g $value}]
        if {$temps ne [list [format %g $temp]]} {
            fail "$deck ran point $index at temperatures {$temps}, not $temp"
        }
        if {![regexp "(?n)^VCOPOINT $index\$" $text]} {
            fail "$deck did not finish point $index (band $band, $vtune V, $temp C)"
        }
    }
    if {[dict size $parts] != [llength $points] + 1} {
        fail "$deck holds [expr {[dict size $parts] - 1}] points, not [llength $points]"
    }
    return [list $parts $stopped]
}

proc start_reference {log index} {
    return [vcomeas::start_reference $log $index $::vref_low $::vref_high]
}

# Seed run at temp from the solution at from, or from scratch when from is
# empty. Returns its solution and tank common mode, or "" when its operating
# point failed or left the bias generator off.
proc seed_result {temp from} {
    global search_vtune common_from common_stop
    set index seed[format %g $temp]
    lassign [run_deck [list [list $index 8 $search_vtune $temp $common_stop]] $from] deck
    set log [read_text $deck.log]
    if {[regexp {could not be simulated|Transient op failed} $log]
            || [catch {lockmeas::initial_solution $log} solution]} {
        return ""
    }
    if {[catch {start_reference $log $index} vref]} {
        note "$deck: $vref"
        return ""
    }
    if {[catch {
        set waves [vcomeas::read_columns point_$index.txt {time cm}]
        vcomeas::mean_between [dict get $waves time] [dict get $waves cm] $common_from $common_stop
    } common]} {
        fail "$deck: tank common mode: $common"
    }
    return [list $solution $common]
}

proc keep_seed {temp result} {
    lassign $result solution common
    dict set ::seeds $temp $solution
    dict set ::common_modes $temp $common
    note [format "operating point at %s C: %d nodes, tank common mode %.4f V" \
        $temp [dict size $solution] $common]
}

# The corner's temperature is solved from scratch. Every other temperature
# starts from the corner's, and a failure is retried from a temperature
# halfway between, down to ramp_levels halvings.
set unsolved {}

proc make_seeds {temps} {
    global corner_temp ramp_levels
    if {![dict exists $::seeds $corner_temp]} {
        set result [seed_result $corner_temp ""]
        if {$result eq ""} {
            fail "no operating point at the corner's temperature $corner_temp C"
        }
        keep_seed $corner_temp $result
    }
    foreach temp $temps {
        if {[dict exists $::seeds $temp] || $temp in $::unsolved} {
            continue
        }
        set from $corner_temp
        for {set level 0} {1} {incr level} {
            set result [seed_result $temp $from]
            if {$result ne ""} {
                keep_seed $temp $result
                break
            }
            if {$level == $ramp_levels} {
                note "operating point at $temp C failed after $level halvings, see vco_$::deck_count.sp.log"
                lappend ::unsolved $temp
                break
            }
            set step [format %g [expr {($temp + $from) / 2.0}]]
            note "operating point at $temp C from $from C failed, stepping through $step C"
            set result [seed_result $step $from]
            if {$result eq ""} {
                note "operating point at $step C failed"
                lappend ::unsolved $temp
                break
            }
            keep_seed $step $result
            set from $step
        }
    }
}

# ------------------------------------------------------------------------------
# points
# ------------------------------------------------------------------------------
# The points of one call run in one ngspice process for each temperature,
# one process at a time. Points whose key is in long_keys run first and to
# settle_stop, and settled and changes hold their late reading and the
# change of the period in ppm.
set long_keys {}
set settled   [dict create]
set changes   [dict create]

proc run_points {points} {
    global measured checks point_count point_start least_cycles drift_ppm point_stop
    global long_keys settled changes settle_stop late_length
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

    # long points first, then band by band
    set long {}
    set short [dict create]
    foreach item $fresh {
        incr point_count
        lassign $item key point
        lassign $point band vtune temp
        if {$key in $long_keys} {
            lappend long [list $point_count {*}$point $settle_stop]
        } else {
            dict lappend short [list $temp $band] [list $point_count {*}$point]
        }
        file delete -force point_$point_count.txt
    }
    set decks [dict create]
    foreach entry [concat $long {*}[dict values $short]] {
        dict lappend decks [lindex $entry 3] $entry
    }
    set done {}
    dict for {temp share} $decks {
        lassign [run_deck $share] deck status
        lassign [deck_parts $deck $status $share] parts stopped
        set kept {}
        foreach entry $share {
            lassign $entry index band vtune temp
            set found [lsearch -exact -index 0 $stopped $index]
            if {$found < 0} {
                lappend kept $entry
                continue
            }
            # The ngspice line holds "time = ...", which signoff would read
            # as a figure, so the note names the log instead.
            note "point $index (band $band, $vtune V, $temp C) stopped in $deck (see its log), run again at $::retry_scale times the time step"
            set ::step_scale $::retry_scale
            lassign [run_deck [list $entry]] again again_status
            set ::step_scale 1.0
            lassign [deck_parts $again $again_status [list $entry]] again_parts again_stopped
            if {[llength $again_stopped]} {
                fail "ngspice on $again reported '[lindex $again_stopped 0 1]' in point $index, and on $deck before"
            }
            lappend done [list $again [list $entry] $again_parts]
        }
        lappend done [list $deck $kept $parts]
    }

    foreach finished $done {
        lassign $finished deck share parts
        foreach entry $share {
            lassign $entry index band vtune temp
            if {[catch {start_reference [dict get $parts $index] $index} vref]} {
                fail "point $index (band $band, $vtune V, $temp C): $vref"
            }
            if {[catch {
                set waves [vcomeas::read_columns point_$index.txt {time vd}]
                set times [dict get $waves time]
                if {[lindex $times end] < 0.999 * $point_stop} {
                    error "the record ends at [lindex $times end] s"
                }
                # a long point's early reading stops where a short point's does
                set early [lsearch -real -sorted -bisect $times $point_stop]
                vcomeas::frequency [lrange $times 0 $early] [lrange [dict get $waves vd] 0 $early] \
                    $point_start $least_cycles $drift_ppm
            } result]} {
                fail "point $index (band $band, $vtune V, $temp C): $result"
            }
            set key [point_key $band $vtune $temp]
            dict set measured $key [dict get $result frequency]
            dict set checks $key $result
            if {$key in $long_keys} {
                if {[catch {
                    set late [list [expr {$settle_stop - $late_length}] $settle_stop]
                    if {[lindex $times end] < 0.999 * $settle_stop} {
                        error "the record ends at [lindex $times end] s"
                    }
                    set period [vcomeas::period_between $times [dict get $waves vd] {*}$late]
                    set change [vcomeas::settling_ppm $times [dict get $waves vd] \
                        [list $point_start $point_stop] $late]
                } message]} {
                    fail "point $index (band $band, $vtune V, $temp C), settled reading: $message"
                }
                dict set settled $key [expr {1.0 / $period}]
                dict set changes $key $change
                note [format "point %3d  band %2d  %6.3f V  %4s C  settled %.5f GHz  period change %+.0f ppm" \
                    $index $band $vtune $temp [expr {1e-9 / $period}] $change]
            }
            note [format "point %3d  band %2d  %6.3f V  %4s C  %.5f GHz  %2d cycles  drift %+5.0f ppm  swing %.3f %.3f V" \
                $index $band $vtune $temp [expr {[dict get $result frequency] / 1e9}] \
                [dict get $result cycles] [dict get $result drift_ppm] {*}[dict get $result swings]]
        }
    }
}

# 1 when a curve's frequencies rise with vtune
proc rising {pairs} {
    foreach below [lrange $pairs 0 end-1] above [lrange $pairs 1 end] {
        if {[lindex $above 1] <= [lindex $below 1]} {
            return 0
        }
    }
    return 1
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
# estimates
# ------------------------------------------------------------------------------
# A band's curve at a temperature where few of its points are measured is
# its curve at the corner's temperature, moved to pass through the measured
# point nearest vtune, or moved by the mean offset of the other bands
# measured there.
proc offset_count {temp} {
    set count 0
    dict for {key frequency} $::measured {
        incr count [expr {[lindex $key 2] == $temp}]
    }
    return $count
}

proc offset_at {temp} {
    global corner_temp
    set offsets {}
    dict for {key frequency} $::measured {
        lassign $key band vtune at
        if {$at == $temp && $temp != $corner_temp} {
            lappend offsets [expr {$frequency - [corner_estimate $band $vtune]}]
        }
    }
    if {[llength $offsets] == 0} {
        return 0.0
    }
    return [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
}

# Frequency of a band at the corner's temperature on its measured curve,
# straight between and beyond the measured points
proc corner_estimate {band vtune} {
    return [along [curve $band $::corner_temp] $vtune]
}

proc along {pairs vtune} {
    if {[llength $pairs] == 1} {
        return [lindex $pairs 0 1]
    }
    set pair [lrange $pairs 0 1]
    foreach below [lrange $pairs 0 end-1] above [lrange $pairs 1 end] {
        set pair [list $below $above]
        if {$vtune <= [lindex $above 0]} {
            break
        }
    }
    lassign $pair first second
    lassign $first v0 f0
    lassign $second v1 f1
    return [expr {$f0 + ($f1 - $f0) * ($vtune - $v0) / ($v1 - $v0)}]
}

proc estimate {band vtune temp} {
    set key [point_key $band $vtune $temp]
    if {[dict exists $::measured $key]} {
        return [dict get $::measured $key]
    }
    set own [curve $band $temp]
    if {[llength $own] >= 2} {
        return [along $own $vtune]
    }
    set base [corner_estimate $band $vtune]
    if {[llength $own] == 1} {
        lassign [lindex $own 0] at frequency
        return [expr {$base + $frequency - [corner_estimate $band $at]}]
    }
    return [expr {$base + [offset_at $temp]}]
}

# vtune at which the estimated curve of a band reaches frequency, by bisection
# over 0 to vdd; the ends when it lies beyond them
proc estimate_vtune {band temp frequency} {
    set low 0.0
    set high $::vdd
    if {$frequency <= [estimate $band $low $temp]} {
        return $low
    }
    if {$frequency >= [estimate $band $high $temp]} {
        return $high
    }
    for {set round 0} {$round < 40} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[estimate $band $middle $temp] < $frequency} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ------------------------------------------------------------------------------
# band table for the logic bench
# ------------------------------------------------------------------------------
# With VCO_TABLE set to a file name, the bench measures every band at 0.4,
# 0.9 and 1.4 V at the corner's temperature, writes the table that the logic
# bench reads, and stops. It runs outside the sign-off run.
if {[info exists env(VCO_TABLE)] && $env(VCO_TABLE) ne ""} {
    set table_vtunes {0.4 0.9 1.4}
    set points {}
    for {set band 0} {$band < 16} {incr band} {
        foreach vtune $table_vtunes {
            lappend points [list $band $vtune $corner_temp]
        }
    }
    make_seeds [list $corner_temp]
    run_points $points
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "cannot read the commit: $commit"
    }
    if {![catch {exec git -C $root status --porcelain -- xschem spice} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    set lines [list "# lilac_vco band table, frequency in GHz at vtune 0.4, 0.9 and 1.4 V" \
        "# Generated by benches/vco_bench.tcl with VCO_TABLE set, on the schematic of commit $commit," \
        "# corner $corner at $corner_temp C, with the coil, divider, output buffer and bias as in" \
        [format "# the vco bench. Each frequency is read from %.1f to %.1f ns after the tank's kick." \
            [expr {$point_start * 1e9}] [expr {$point_stop * 1e9}]] \
        "# The logic bench fits a parabola through each row." \
        [format "vdd %.2f" $vdd]]
    for {set band 0} {$band < 16} {incr band} {
        set row [format "%-3d" $band]
        foreach vtune $table_vtunes {
            append row [format " %.4f" [expr {[frequency_at $band $vtune $corner_temp] / 1e9}]]
        }
        lappend lines $row
    }
    write_text $env(VCO_TABLE) [join $lines \n]
    note "band table written to $env(VCO_TABLE)"
    puts "points = $point_count"
    print_times
    exit 0
}

# ------------------------------------------------------------------------------
# range ends
# ------------------------------------------------------------------------------
# The range figures are settled readings: band 15 at the bottom of the window,
# band 0 at its top and at vdd, and band 0 at 0 V as well when its curve does
# not rise through them.
proc range_keys {} {
    global window_low window_high vdd corner_temp
    return [list [point_key 15 $window_low $corner_temp] [point_key 0 $window_high $corner_temp] \
        [point_key 0 $vdd $corner_temp]]
}

proc settled_at {band vtune temp} {
    set key [point_key $band $vtune $temp]
    if {![dict exists $::settled $key]} {
        fail "point $key has no settled reading"
    }
    return [dict get $::settled $key]
}

# Prints the range, ceiling and settling figures once the range ends are in
proc range_figures {} {
    global corner_temp window_low window_high vdd long_keys settled changes
    set monotonic [rising [curve 0 $corner_temp]]
    if {!$monotonic} {
        lappend long_keys [point_key 0 0.0 $corner_temp]
        run_points [list [list 0 0.0 $corner_temp]]
    }
    set tops {}
    dict for {key frequency} $settled {
        if {[lindex $key 0] == 0 && [lindex $key 2] == $corner_temp} {
            lappend tops $frequency
        }
    }
    set worst 0.0
    dict for {key change} $changes {
        if {abs($change) >= abs($worst)} {
            set worst $change
        }
    }
    puts [format "f_low_ghz = %.5f" [expr {[settled_at 15 $window_low $corner_temp] / 1e9}]]
    puts [format "f_high_ghz = %.5f" [expr {[settled_at 0 $window_high $corner_temp] / 1e9}]]
    puts [format "f_top_ghz = %.5f" [expr {[tcl::mathfunc::max {*}$tops] / 1e9}]]
    puts "top_monotonic = $monotonic"
    puts [format "settling_ppm = %.1f" [expr {abs($worst)}]]
    puts [format "settling_change_ppm = %+.1f" $worst]
}

# With VCO_SHORT=1 the bench reads only the range ends, for runs at extra
# corners, prints their figures and stops.
if {[info exists env(VCO_SHORT)] && $env(VCO_SHORT) ni {"" 0}} {
    if {$env(VCO_SHORT) ne "1"} {
        fail "VCO_SHORT is \"$env(VCO_SHORT)\", not 1"
    }
    make_seeds [list $corner_temp]
    set long_keys [range_keys]
    run_points [lmap key $long_keys {lrange $key 0 2}]
    note "run folder $run_dir"
    range_figures
    puts "points = $point_count"
    print_times
    exit 0
}

# ------------------------------------------------------------------------------
# window ends of every band and the ceiling
# ------------------------------------------------------------------------------
set first_points {}
for {set band 0} {$band < 16} {incr band} {
    foreach vtune [list $window_low $window_high] {
        lappend first_points [list $band $vtune $corner_temp]
    }
}
lappend first_points [list 0 $vdd $corner_temp]
make_seeds $calibrations
set long_keys [range_keys]
run_points $first_points

# The overlap is read on the early readings of every band, and band 15 and
# band 0 must hold the range ends there.
set bands [dict create]
set lowest  {}
set highest {}
for {set band 0} {$band < 16} {incr band} {
    set bottom [frequency_at $band $window_low $corner_temp]
    set top    [frequency_at $band $window_high $corner_temp]
    dict set bands $band [list [expr {min($bottom, $top)}] [expr {max($bottom, $top)}]]
    foreach vtune [list $window_low $window_high] frequency [list $bottom $top] {
        if {$lowest eq "" || $frequency < [lindex $lowest 2]} {
            set lowest [list $band $vtune $frequency]
        }
        if {$highest eq "" || $frequency > [lindex $highest 2]} {
            set highest [list $band $vtune $frequency]
        }
    }
}
if {[lrange $lowest 0 1] ne [list 15 $window_low] || [lrange $highest 0 1] ne [list 0 $window_high]} {
    fail "the range ends are band [lindex $lowest 0] at [lindex $lowest 1] V and band\
        [lindex $highest 0] at [lindex $highest 1] V, not band 15 and band 0 at the window ends"
}
if {[catch {vcomeas::least_overlap $bands $range_low $range_high} least]} {
    fail $least
}
lassign $least overlap_min overlap_from overlap_to

# The range figures stand before the runs at other temperatures start.
range_figures
puts [format "overlap_min_mhz = %.2f" [expr {$overlap_min / 1e6}]]
puts "overlap_band_low = $overlap_from"
puts "overlap_band_high = $overlap_to"
flush stdout

# ------------------------------------------------------------------------------
# band searches at the calibration temperatures
# ------------------------------------------------------------------------------
# Bands not yet measured at the search voltage are estimated. Each band that
# the search counts long is measured, with its neighbours for the band step,
# and so is every band of a binary step whose estimate lies within
# search_margin of the step's threshold. This repeats until no such band is
# left unmeasured.
set search_margin 15e6
set threshold [vcomeas::search_threshold $sequencer]
set check_target [vcomeas::check_target $sequencer]
set searches [dict create]

for {set round 0} {1} {incr round} {
    set points {}
    foreach temp $calibrations {
        if {$temp in $unsolved} {
            continue
        }
        set frequencies [dict create]
        for {set band 0} {$band < 16} {incr band} {
            dict set frequencies $band [estimate $band $search_vtune $temp]
        }
        set search [vcomeas::band_search $frequencies $sequencer]
        dict set searches $temp $search
        set visited [dict get $search visited]
        set pick [dict get $search band]
        if {$temp != $corner_temp && [offset_count $temp] == 0 && $pick ne ""} {
            lappend points [list $pick $search_vtune $temp]
            continue
        }
        set needed [lrange $visited 4 end]
        foreach band [lrange $visited 0 3] {
            if {abs([dict get $frequencies $band] - $threshold) < $search_margin} {
                lappend needed $band
            }
        }
        if {$pick ne ""} {
            lappend needed {*}[lmap band [list [expr {$pick - 1}] [expr {$pick + 1}]] {
                expr {$band < 0 || $band > 15 ? [continue] : $band}
            }]
        }
        foreach band [lsort -integer -unique $needed] {
            if {![dict exists $measured [point_key $band $search_vtune $temp]]} {
                lappend points [list $band $search_vtune $temp]
            }
        }
        # the pick at the other temperatures as well, for the drift
        if {$pick ne ""} {
            foreach other $temperatures {
                if {$other != $temp && $other ni $unsolved
                        && ![dict exists $measured [point_key $pick $search_vtune $other]]} {
                    lappend points [list $pick $search_vtune $other]
                }
            }
        }
    }
    if {[llength $points] == 0} {
        break
    }
    if {$round == $search_rounds} {
        fail "the band searches still need [llength $points] points after $round rounds"
    }
    run_points $points
}

foreach temp $calibrations {
    if {$temp in $unsolved} {
        continue
    }
    set search [dict get $searches $temp]
    if {[dict get $search band] eq ""} {
        fail "at $temp C no band comes within the band check's range of the target"
    }
    note "band search at $temp C visits [dict get $search visited], picks band [dict get $search band]"
}

# ------------------------------------------------------------------------------
# tracking
# ------------------------------------------------------------------------------
# The band check leaves the picked band's frequency at the search voltage
# anywhere within bound of its target. For each calibration temperature the
# picked band's curves at -40 and 125 C are moved so that it lies at either
# end of that span, and the control voltages that hold the spread's bottom
# and 3.000 GHz are read from them. Only the lowest and the highest of these
# voltages bear on the margin, so the curves are measured on a grid of
# grid_step around those two.
proc grid_below {vtune} {
    global grid_step vdd
    set below [expr {floor($vtune / $grid_step + 1e-9) * $grid_step}]
    return [format %.4f [expr {min($below, $vdd - $grid_step)}]]
}

proc lock_cases {temp} {
    global searches search_vtune sequencer check_target spread_bottom nominal
    set pick [dict get $searches $temp band]
    set steps {}
    foreach {upper lower} [list [expr {$pick - 1}] $pick $pick [expr {$pick + 1}]] {
        if {$upper >= 0 && $lower <= 15} {
            lappend steps [expr {[estimate $upper $search_vtune $temp] - [estimate $lower $search_vtune $temp]}]
        }
    }
    if {[catch {vcomeas::lock_bound $steps $sequencer} bound]} {
        fail "band $pick at $temp C: $bound"
    }
    set at_search [estimate $pick $search_vtune $temp]
    set cases {}
    foreach error [list [expr {-$bound}] $bound] {
        set move [expr {$check_target + $error - $at_search}]
        foreach target [list $spread_bottom $nominal] {
            lappend cases [list $error $target [expr {$target - $move}]]
        }
    }
    return [list $pick $bound $steps $cases]
}

# The cases {temp error target frequency} of one calibration whose estimated
# voltages are the lowest and the highest
proc extreme_cases {calibration} {
    global temperatures unsolved
    lassign [lock_cases $calibration] pick bound steps cases
    set rated {}
    foreach temp $temperatures {
        if {$temp in $unsolved} {
            continue
        }
        foreach case $cases {
            lappend rated [list [estimate_vtune $pick $temp [lindex $case 2]] $temp {*}$case]
        }
    }
    set rated [lsort -real -index 0 $rated]
    return [list [lrange [lindex $rated 0] 1 end] [lrange [lindex $rated end] 1 end]]
}

for {set round 0} {1} {incr round} {
    set points {}
    foreach calibration $calibrations {
        if {$calibration in $unsolved} {
            continue
        }
        set pick [dict get $searches $calibration band]
        foreach case [extreme_cases $calibration] {
            lassign $case temp error target frequency
            set below [grid_below [estimate_vtune $pick $temp $frequency]]
            set above [format %.4f [expr {$below + $grid_step}]]
            lappend points [list $pick $below $temp] [list $pick $above $temp]
        }
    }
    set points [lmap point $points {
        expr {[dict exists $measured [point_key {*}$point]] ? [continue] : $point}
    }]
    if {[llength $points] == 0} {
        break
    }
    if {$round == $grid_rounds} {
        fail "the tracking curves still need [llength $points] points after $round rounds"
    }
    run_points $points
}

set voltages {}
set outside 0
foreach calibration $calibrations {
    if {$calibration in $unsolved} {
        continue
    }
    lassign [lock_cases $calibration] pick bound steps
    note [format "calibrated at %s C: band %d, steps %s MHz, lock bound %.2f MHz" $calibration \
        $pick [join [lmap step $steps {format %.2f [expr {$step / 1e6}]}] /] [expr {$bound / 1e6}]]
    foreach case [extreme_cases $calibration] {
        lassign $case temp error target frequency
        if {[catch {vcomeas::vtune_at [curve $pick $temp] $frequency} found]} {
            fail "band $pick at $temp C: $found"
        }
        lassign $found vtune extrapolated
        lappend voltages $vtune
        incr outside $extrapolated
        note [format "  run at %4s C, band error %+6.2f MHz: %.4f GHz at %.4f V" \
            $temp [expr {$error / 1e6}] [expr {$target / 1e9}] $vtune]
    }
}
if {[llength $voltages]} {
    set track_margin [vcomeas::window_margin $voltages $window_low $window_high]
}

# Frequency drift from -40 to 125 C at the search voltage in each picked
# band
set drifts {}
foreach calibration $calibrations {
    if {$calibration in $unsolved} {
        continue
    }
    set pick [dict get $searches $calibration band]
    set keys [lmap temp $temperatures {point_key $pick $search_vtune $temp}]
    if {[llength [lmap key $keys {expr {[dict exists $measured $key] ? $key : [continue]}}]] == 2} {
        lappend drifts [expr {[dict get $measured [lindex $keys 0]] - [dict get $measured [lindex $keys 1]]}]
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
note "run folder $run_dir"

# The row's figure needs both temperatures, the others stand alone.
if {[llength $unsolved] == 0} {
    puts [format "track_margin_mv = %.1f" [expr {$track_margin * 1e3}]]
} elseif {[info exists track_margin]} {
    puts [format "track_margin_solved_mv = %.1f" [expr {$track_margin * 1e3}]]
}
foreach calibration $calibrations name [lmap temp $calibrations {
    expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}
}] {
    if {$calibration ni $unsolved} {
        lassign [lock_cases $calibration] pick bound steps
        puts "track_band_$name = $pick"
        puts [format "lock_bound_mhz_$name = %.2f" [expr {$bound / 1e6}]]
        puts [format "band_step_mhz_$name = %.2f" [expr {[tcl::mathfunc::max {*}$steps] / 1e6}]]
    }
}
if {[llength $voltages]} {
    puts [format "track_vtune_low_v = %.4f" [tcl::mathfunc::min {*}$voltages]]
    puts [format "track_vtune_high_v = %.4f" [tcl::mathfunc::max {*}$voltages]]
}
if {[llength $drifts]} {
    puts [format "track_drift_mhz = %.2f" [expr {[tcl::mathfunc::max {*}$drifts] / 1e6}]]
}
puts "track_extrapolated = $outside"
puts "points = $point_count"
puts "fewest_cycles = $fewest"
puts [format "worst_drift_ppm = %.1f" $worst_drift]
if {[llength $unsolved]} {
    fail "no operating point at [join $unsolved " and "] C, so the tracking row has no figure"
}
print_times
