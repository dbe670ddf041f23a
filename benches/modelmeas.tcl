# ==============================================================================
# modelmeas.tcl                  block measurements behind the model's corner file
# ==============================================================================

package require Tcl 8.6
package provide modelmeas 1.0

source [file join [file dirname [file normalize [info script]]] lockmeas.tcl]

namespace eval modelmeas {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # ngspice runs, CPU seconds, CPU seconds by run and figures of the last
    # corner
    variable runs    0
    variable cpu     0.0
    variable run_cpu {}
    variable figures {}

    variable nominal       3.000e9
    variable bottom        [expr {3.000e9 * (1 - 4500e-6)}]
    variable target        3.000e9
    variable edge_v        0.4
    variable force_v       0.9
    variable pump_codes    {28 32 36 40}
    variable pump_steps    2
    variable pump_segment  150e-9
    variable pump_average  50e-9
    variable pump_edge     1e-9
    variable steps_a_cycle 50

    # Bare tank points count 2 periods from the third rising crossing, the
    # loaded anchors 5 periods from the fourth, where the swing has grown
    # closer to its final value.
    variable bare_count    {3 5 2.0e-9}
    variable loaded_count  {4 9 3.1e-9}

    # Tank kick, common-mode probe {first last stop} and common modes found
    # by temperature
    variable kick_v        0.2
    variable probe         {2 8 3.0e-9}
    variable tank_cm       [dict create]
    variable reference_window {1.10 1.35}
}

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
proc modelmeas::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc modelmeas::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc modelmeas::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc modelmeas::bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# A template with every @FIELD@ filled, or an error
proc modelmeas::fill {template fields} {
    variable root
    set text [string map $fields [read_text [file join $root benches $template]]]
    if {[regexp {@[A-Z_]+@} $text field]} {
        error "template $template: field $field left unset"
    }
    return $text
}

# CPU seconds of the finished child processes, from the kernel's count
proc modelmeas::child_cpu {} {
    set stat [read_text /proc/self/stat]
    set ticks [exec getconf CLK_TCK]
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    set cutime [lindex $fields 13]
    set cstime [lindex $fields 14]
    if {![string is integer -strict $cutime] || ![string is integer -strict $cstime]
            || ![string is integer -strict $ticks]} {
        error "cannot read the CPU time of the child processes"
    }
    return [expr {($cutime + $cstime) / double($ticks)}]
}

# Any error line in an ngspice log fails the run.
# The xhigh_po resistors' voltage coefficient can overflow in the first
# Newton steps of an operating point, before gmin or source stepping takes
# over. Such a line passes only when a stepping method then completes.
proc modelmeas::log_error {log} {
    set pending ""
    foreach line [split $log \n] {
        if {[regexp {^Error: .* out of range for} $line]} {
            if {$pending eq ""} {
                set pending $line
            }
        } elseif {[regexp -nocase {stepping completed} $line]} {
            set pending ""
        } elseif {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|simulation interrupted|no such vector} $line]} {
            return $line
        } elseif {$pending ne "" && [regexp {Initial Transient Solution|No. of Data Rows|^OSCPOINT|^PUMP|^PFD} $line]} {
            return $pending
        }
    }
    return $pending
}

proc modelmeas::ngspice {name text {pauses 0}} {
    variable runs
    variable run_cpu
    incr runs
    write_text $name.sp $text
    file delete -force $name.log
    set start [child_cpu]
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set seconds [expr {[child_cpu] - $start}]
    if {[dict exists $run_cpu $name]} {
        set seconds [expr {$seconds + [dict get $run_cpu $name]}]
    }
    dict set run_cpu $name $seconds
    set log [read_text $name.log]
    if {$failed} {
        error "ngspice on $name.sp failed, see $name.log: $message"
    }
    set line [log_error [without_pauses $log $pauses]]
    if {$line ne ""} {
        error "ngspice on $name.sp reported '$line', see $name.log"
    }
    return $log
}

# The log without the lines that up to count breakpoints print when they
# stop a run. A tran stopped by its first breakpoint prints "Too many
# iterations without convergence" before "tran simulation interrupted",
# although its record matches that of a run without the breakpoint point
# for point, and a resumed run prints "pause requested". Any other line,
# and a stop beyond count, stays for the log check.
proc modelmeas::without_pauses {log count} {
    set kept {}
    set stops 0
    set pause 0
    foreach line [split $log \n] {
        if {[regexp {^\s*\d+ : condition met: stop } $line]} {
            incr stops
            if {$stops > $count} {
                return "$log\nError: breakpoint $stops of $count stopped the run"
            }
            set pause 1
            continue
        }
        if {$pause} {
            if {[string trim $line] eq ""
                    || [regexp {^doAnalyses: (Too many iterations without convergence|pause requested)\s*$} $line]} {
                continue
            }
            if {[regexp {^(tran )?simulation interrupted\s*$} $line]} {
                set pause 0
                continue
            }
            set pause 0
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Estimated wire loads of the top level on the nets a deck shares with it
proc modelmeas::top_wires {nodes} {
    variable root
    set lines {}
    foreach line [split [read_text [file join $root spice lilac_top.spice]] \n] {
        if {[regexp -nocase {^(cw\S*)\s+(\S+)\s+vss\s+(\S+)} $line -> name node value]
                && [string tolower $node] in $nodes} {
            lappend lines "$name $node 0 $value"
        }
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# oscillator
# ------------------------------------------------------------------------------
# Each point is {temperature band vtune}. A bare run holds the oscillator,
# its bias and the top level's wire loads. A loaded run adds the divider,
# the detector on fb and the output buffer into the serializer's load, which
# cost about four times as much a nanosecond. The divider is parked through
# the operating point, where its enable low gives it a state defined at DC,
# and enabled 0.1 ns into the run. At ff and -40 C its running state left
# gmin and source stepping to fail on a varactor overflow.
proc modelmeas::oscillator {name mode points} {
    variable root
    variable steps_a_cycle
    variable bare_count
    variable loaded_count
    set vdd [env SIGNOFF_VDD]
    set half [expr {$vdd / 2.0}]
    lassign [expr {$mode eq "bare" ? $bare_count : $loaded_count}] first last stop

    set nodes {lp ln outp outn vtune vctrl ibias_vco band3 band2 band1 band0 en
        force1 force0 win_low win_high v_lo v_mid v_hi}
    if {$mode eq "loaded"} {
        lappend nodes fb ibias_mmd ibias_ob p3 p2 p1 p0
        set loads [join {
            "vp  dp  0 {vdd}"
            "vpl dpl 0 0"
            "xbp3 dp  0 0 vddd vddd p3 sky130_fd_sc_hd__buf_2"
            "xbp2 dp  0 0 vddd vddd p2 sky130_fd_sc_hd__buf_2"
            "xbp1 dp  0 0 vddd vddd p1 sky130_fd_sc_hd__buf_2"
            "xbp0 dpl 0 0 vddd vddd p0 sky130_fd_sc_hd__buf_2"
            "bdiv  ddiv 0 v={vdd}*0.5*(1+tanh((time-0.15e-9)/25e-12))"
            "xbdiv ddiv 0 0 vddd vddd en_div sky130_fd_sc_hd__buf_2"
            "xmmd outp outn p3 p2 p1 p0 en_div ibias_mmd fb vdda 0 lilac_mmd"
            "xpfd 0 fb 0 up up_b dn dn_b ref_clk vdda 0 lilac_pfd"
            "xbfb fb 0 0 vddd vddd fb_out sky130_fd_sc_hd__clkbuf_2"
            "xob  outp outn en ibias_ob clk_p clk_n vdda 0 lilac_outbuf"
            "vload vload 0 {vdd}"
            "xlp  clk_p 0 0 vload vload clk_pb sky130_fd_sc_hd__clkinv_4"
            "xln  clk_n 0 0 vload vload clk_nb sky130_fd_sc_hd__clkinv_4"
            "cwp  clk_p 0 40f"
            "cwn  clk_n 0 40f"
        } \n]
    } elseif {$mode eq "bare"} {
        set loads [join {
            "xdmmd ibias_mmd ibias_mmd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2"
            "xdob  ibias_ob  ibias_ob  0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2"
        } \n]
    } else {
        error "oscillator: unknown mode $mode"
    }

    # The tank starts about its common mode in oscillation. At a temperature
    # not yet probed, a short run from a kick about vdd/2 measures it and
    # the deck restarts about it, which clears every alter and option.
    variable tank_cm
    variable kick_v
    variable probe
    lassign $probe probe_first probe_last probe_stop
    set tmax [format %.4g [expr {1.0 / ($steps_a_cycle * 3.3e9)}]]
    set start [lindex $points 0 0]
    set start_cm [expr {[dict exists $tank_cm $start] ? [dict get $tank_cm $start] : $half}]
    set cm $start_cm
    set lines {}
    set temperature ""
    foreach point $points {
        lassign $point at band vtune
        set setup [list "option temp=$at"]
        foreach source {vb3 vb2 vb1 vb0} bit [bits $band 4] {
            lappend setup "alter $source dc=[expr {$bit * $vdd}]"
        }
        lappend setup "alter vtune_src dc=$vtune"
        if {$at ne $temperature} {
            if {![dict exists $tank_cm $at]} {
                lappend lines {*}$setup "let t_a = -1" "let t_b = -1" "let cm = -1" \
                    "tran $tmax $probe_stop 0 $tmax" "let vd = v(outp) - v(outn)" \
                    "let vcm = (v(lp) + v(ln)) / 2" \
                    "meas tran t_a when vd=0 rise=$probe_first" "meas tran t_b when vd=0 rise=$probe_last" \
                    "meas tran cm avg vcm from=\$&t_a to=\$&t_b" "echo PROBE $at \$&t_a \$&t_b \$&cm" \
                    "alterparam tank_cm=\$&cm" "destroy all" "reset"
                set cm ""
            } elseif {[dict get $tank_cm $at] != $cm} {
                set cm [dict get $tank_cm $at]
                lappend lines "alterparam tank_cm=$cm" "reset"
            }
            set temperature $at
        }
        lappend lines {*}$setup "let t_a = -1" "let t_b = -1" \
            "tran $tmax $stop 0 $tmax" "let vd = v(outp) - v(outn)" \
            "meas tran t_a when vd=0 rise=$first" "meas tran t_b when vd=0 rise=$last" \
            "echo OSCPOINT $at $band $vtune \$&t_a \$&t_b"
        lappend lines "destroy all"
    }
    set text [fill model_osc.sp [list @HEADER@ [env SIGNOFF_HEADER] @NETLIST@ [env SIGNOFF_NETLIST] \
        @ROOT@ $root @LOADS@ $loads @WIRES@ [top_wires $nodes] @CM@ [format %.4f $start_cm] @KICK@ $kick_v \
        @POINTS@ [join $lines \n]]]
    set log [ngspice $name $text]
    foreach {at cm} [probed_modes $log] {
        dict set tank_cm $at $cm
    }
    check_reference $name $log
    return [oscillator_points $log $points $first $last]
}

# Tank common modes that a run's probes measured, as temperature and volts
proc modelmeas::probed_modes {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^PROBE (\S+) (\S+) (\S+) (\S+)\s*$} $line -> at t_a t_b cm]} {
            foreach value [list $t_a $t_b $cm] {
                if {![string is double -strict $value]} {
                    error "common-mode probe at $at C printed $value"
                }
            }
            if {$t_a <= 0 || $t_b <= $t_a || $cm <= 0} {
                error "common-mode probe at $at C was not measured"
            }
            lappend result $at $cm
        }
    }
    return $result
}

# The bias generator's reference after a run's first operating point
proc modelmeas::check_reference {name log} {
    variable reference_window
    set solution [lockmeas::initial_solution $log]
    return [lockmeas::bias_reference $solution xbias.vref {*}$reference_window]
}

# Frequencies of the points, in their order, from the OSCPOINT lines
proc modelmeas::oscillator_points {log points first last} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^OSCPOINT (\S+) (\d+) (\S+) (\S+) (\S+)\s*$} $line -> at band vtune t_a t_b]} {
            if {![string is double -strict $t_a] || ![string is double -strict $t_b]
                    || $t_a <= 0 || $t_b <= $t_a} {
                error "oscillator point band $band at $vtune V, $at C was not measured"
            }
            dict set found [list $at $band $vtune] [expr {($last - $first) / ($t_b - $t_a)}]
        }
    }
    set result {}
    foreach point $points {
        if {![dict exists $found $point]} {
            error "oscillator point $point is missing from the run"
        }
        lappend result [dict get $found $point]
    }
    return $result
}

# 1/f^2 offset of the loaded tank against the bare one, as a + b vtune
proc modelmeas::load_fit {pairs} {
    set count [llength $pairs]
    if {$count == 0} {
        error "load_fit: no anchor"
    }
    set sv 0.0; set sy 0.0; set svv 0.0; set svy 0.0
    foreach pair $pairs {
        lassign $pair vtune bare loaded
        set y [expr {1.0 / ($loaded * $loaded) - 1.0 / ($bare * $bare)}]
        set sv [expr {$sv + $vtune}]
        set sy [expr {$sy + $y}]
        set svv [expr {$svv + $vtune * $vtune}]
        set svy [expr {$svy + $vtune * $y}]
    }
    set spread [expr {$count * $svv - $sv * $sv}]
    if {$count < 2 || abs($spread) < 1e-12} {
        return [list [expr {$sy / $count}] 0.0]
    }
    set slope [expr {($count * $svy - $sv * $sy) / $spread}]
    return [list [expr {($sy - $slope * $sv) / $count}] $slope]
}

proc modelmeas::loaded_frequency {bare vtune offset} {
    lassign $offset a b
    return [expr {1.0 / sqrt(1.0 / ($bare * $bare) + $a + $b * $vtune)}]
}

# A band holds 3.000 GHz and the bottom of the spread inside the window
proc modelmeas::holds {low high} {
    variable nominal
    variable bottom
    return [expr {$low <= $bottom && $high >= $nominal}]
}

# ------------------------------------------------------------------------------
# pump, filter, detector, divider
# ------------------------------------------------------------------------------
proc modelmeas::pump {temperatures} {
    variable pump_codes
    variable pump_steps
    variable pump_segment
    variable pump_average
    variable pump_edge
    variable edge_v
    set vdd [env SIGNOFF_VDD]
    set low $edge_v
    set high [expr {$vdd - $edge_v}]
    set step [expr {($high - $low) / $pump_steps}]
    set voltages {}
    for {set index 0} {$index <= $pump_steps} {incr index} {
        lappend voltages [expr {$low + $index * $step}]
    }
    # One transient a temperature walks through every vctrl, code and
    # detector state, each held for a segment whose end is averaged.
    # The off state is the 1 uA bleed, which no code steers, so it is taken
    # once a vctrl at the first code.
    set segments {}
    foreach vtune $voltages {
        lappend segments [list $vtune [lindex $pump_codes 0] off]
        foreach code $pump_codes {
            foreach state {up dn} {
                lappend segments [list $vtune $code $state]
            }
        }
    }
    set waves [dict create]
    foreach name {vctrl up dn code5 code4 code3 code2 code1 code0} {
        dict set waves $name {}
    }
    set index 0
    foreach segment $segments {
        lassign $segment vtune code state
        set start [expr {$index * $pump_segment}]
        set levels [list vctrl $vtune up [expr {$state eq "up" ? $vdd : 0}] dn [expr {$state eq "dn" ? $vdd : 0}]]
        foreach name {code5 code4 code3 code2 code1 code0} bit [bits $code 6] {
            lappend levels $name [expr {$bit * $vdd}]
        }
        foreach {name level} $levels {
            set points [dict get $waves $name]
            if {$index == 0} {
                lappend points 0 $level
            } else {
                lappend points [format %.6g [expr {$start + $pump_edge}]] $level
            }
            lappend points [format %.6g [expr {$start + $pump_segment}]] $level
            dict set waves $name $points
        }
        incr index
    }
    set stop [expr {$index * $pump_segment}]
    set lines {}
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature" "tran 1n [format %.6g $stop] 0 2n"
        set index 0
        foreach segment $segments {
            set end [expr {($index + 1) * $pump_segment}]
            lappend lines "let point = -1" \
                "meas tran point avg i(vctrl) from=[format %.6g [expr {$end - $pump_average}]] to=[format %.6g $end]" \
                "echo PUMP $temperature [lindex $segment 1] [lindex $segment 2] [format %.4f [lindex $segment 0]] \$&point"
            incr index
        }
        lappend lines "destroy all"
    }
    set fields [list @HEADER@ [env SIGNOFF_HEADER] @NETLIST@ [env SIGNOFF_NETLIST] @POINTS@ [join $lines \n] \
        @VCTRL_PWL@ [dict get $waves vctrl] @UP_PWL@ [dict get $waves up] @DN_PWL@ [dict get $waves dn]]
    foreach bit {5 4 3 2 1 0} {
        lappend fields @CODE${bit}_PWL@ [dict get $waves code$bit]
    }
    set log [ngspice pump [fill model_pump.sp $fields]]
    set found [dict create]
    set bleed [dict create]
    foreach line [split $log \n] {
        if {[regexp {^PUMP (\S+) (\d+) (off|up|dn) (\S+) (\S+)\s*$} $line -> at code state vtune value]} {
            if {![string is double -strict $value] || $value == -1} {
                error "pump run: '$line' holds no measured current"
            }
            if {$state eq "off"} {
                dict set bleed [list $at $vtune] $value
            } else {
                dict set found [list $at $code $vtune] $state $value
            }
        }
    }
    # i(vctrl) flows from vctrl through the source into the pump's output
    set rows {}
    dict for {point states} $found {
        lassign $point at code vtune
        if {[dict size $states] != 2 || ![dict exists $bleed [list $at $vtune]]} {
            error "pump run: point $point lacks a state"
        }
        set off [dict get $bleed [list $at $vtune]]
        lappend rows [list {*}$point [expr {[dict get $states up] - $off}] [expr {$off - [dict get $states dn]}]]
    }
    set expected [expr {[llength $temperatures] * [llength $pump_codes] * ($pump_steps + 1)}]
    if {[llength $rows] != $expected} {
        error "pump run gave [llength $rows] of $expected points"
    }
    return $rows
}

proc modelmeas::filter {temperatures band vctrl} {
    variable root
    set vdd [env SIGNOFF_VDD]
    set band_lines {}
    foreach name {band3 band2 band1 band0} bit [bits $band 4] {
        lappend band_lines "v$name d$name 0 [expr {$bit * $vdd}]" \
            "x$name d$name 0 0 vddd vddd $name sky130_fd_sc_hd__buf_2"
    }
    set lines {}
    set files {}
    foreach temperature $temperatures {
        set path filter_[string map {- m} $temperature].txt
        lappend lines "option temp=$temperature" "ac dec 20 1e3 1e9" "let port = -i(vdrive)" \
            "let z = v(vctrl) / port" "let h = v(vtune) / v(vctrl)" \
            "let z_re = real(z)" "let z_im = imag(z)" "let h_re = real(h)" "let h_im = imag(h)" \
            "wrdata $path z_re z_im h_re h_im" "destroy all"
        file delete -force $path
        lappend files $temperature $path
    }
    set text [fill model_filter.sp [list @HEADER@ [env SIGNOFF_HEADER] @NETLIST@ [env SIGNOFF_NETLIST] \
        @ROOT@ $root @BAND@ [join $band_lines \n] @VCTRL@ $vctrl \
        @WIRES@ [top_wires {vctrl vtune lp ln outp outn ibias_vco v_lo v_mid v_hi}] \
        @POINTS@ [join $lines \n]]]
    ngspice filter $text
    foreach {temperature path} $files {
        if {![file exists $path]} {
            error "filter run wrote no $path"
        }
    }
    return $files
}

proc modelmeas::reset_delay {} {
    set text [fill model_pfd.sp [list @HEADER@ [env SIGNOFF_HEADER] @NETLIST@ [env SIGNOFF_NETLIST] \
        @HALF@ [expr {[env SIGNOFF_VDD] / 2.0}]]]
    set log [ngspice pfd $text]
    if {![regexp {PFD (\S+) (\S+) (\S+) (\S+)} $log -> up_rise up_fall dn_rise dn_fall]} {
        error "detector run printed no pulse edges"
    }
    return [pulse_widths $up_rise $up_fall $dn_rise $dn_fall]
}

# Widths of the up and dn pulses of one cycle with the edges together. The
# narrower is the reset delay, because the later flip-flop's pulse lasts only
# as long as the reset path.
proc modelmeas::pulse_widths {up_rise up_fall dn_rise dn_fall} {
    foreach value [list $up_rise $up_fall $dn_rise $dn_fall] {
        if {![string is double -strict $value] || $value <= 0} {
            error "detector pulse edge not measured: $value"
        }
    }
    set up [expr {$up_fall - $up_rise}]
    set dn [expr {$dn_fall - $dn_rise}]
    if {$up <= 0 || $dn <= 0 || $up > 2e-9 || $dn > 2e-9} {
        error "detector pulses of [format %.3g $up] and [format %.3g $dn] s are no reset pulses"
    }
    return [list [expr {min($up, $dn)}] $up $dn]
}

# Lag of a divider edge behind the tank's rising crossing before it, modulo
# one tank period, from a divider run at ratio 16 on a 3 GHz source through
# 50 Ohm. The loaded oscillator runs cannot give it, because their divider
# is enabled after the operating point and gives no edge inside the record.
# The run may last 13 ns, because at the slow corner the divider leaves its
# operating point with a first edge after about 11 ns. Two breakpoints stop
# it once fb has been low after 0.5 ns and then risen past 80 % of vdd,
# which at tt is at about 1.9 ns. A record that still holds no edge after
# 0.5 ns is run again to 13 ns without them.
proc modelmeas::divider_delay {} {
    variable steps_a_cycle
    set frequency 3.0e9
    set tmax [format %.4g [expr {1.0 / ($steps_a_cycle * $frequency)}]]
    set tran "tran $tmax 13e-9 0 $tmax"
    foreach {control pauses} [list [mmd_breakpoints $tran [env SIGNOFF_VDD]] 2 $tran 0] {
        set text [fill model_mmd.sp [list @HEADER@ [env SIGNOFF_HEADER] @NETLIST@ [env SIGNOFF_NETLIST] \
            @FREQ@ $frequency @TRAN@ $control]]
        ngspice mmd $text $pauses
        set lag [record_lag mmd.txt]
        if {$lag ne ""} {
            return $lag
        }
    }
    error "the divider gave no edge after 0.5 ns"
}

# The transient with a breakpoint at fb low after 0.5 ns and one at fb
# high after that
proc modelmeas::mmd_breakpoints {tran vdd} {
    return [join [list [format "stop when time > 0.5n when v(fb) < %.4g" [expr {0.2 * $vdd}]] $tran \
        "delete all" [format "stop when v(fb) > %.4g" [expr {0.8 * $vdd}]] "resume" "delete all"] \n]
}

proc modelmeas::record_lag {path} {
    set waves [lockmeas::read_columns $path {vd v(fb)}]
    set time [dict get $waves time]
    set half [expr {[env SIGNOFF_VDD] / 2.0}]
    set tank [lockmeas::rising_edges $time [dict get $waves vd] 0.0]
    set fb [lmap edge [lockmeas::rising_edges $time [dict get $waves v(fb)] $half] {
        expr {$edge > 0.5e-9 ? $edge : [continue]}
    }]
    if {![llength $fb]} {
        return ""
    }
    return [edge_lag $tank $fb 0]
}

proc modelmeas::edge_lag {tank fb index} {
    set edge [lindex $fb $index]
    if {$edge eq ""} {
        error "divider gave [llength $fb] edges, none at index $index"
    }
    set before [lmap crossing $tank {expr {$crossing < $edge ? $crossing : [continue]}}]
    if {![llength $before]} {
        error "no tank crossing before divider edge at $edge"
    }
    return [expr {$edge - [lindex $before end]}]
}

# ------------------------------------------------------------------------------
# corner file
# ------------------------------------------------------------------------------
# Measures the blocks of the corner given by the SIGNOFF_ variables in
# run_dir and returns the path of the corner file there.
proc modelmeas::measure {run_dir} {

    set here [pwd]
    cd $run_dir
    try {
        return [measure_here]
    } finally {
        cd $here
    }
}

proc modelmeas::measure_here {} {
    variable root
    variable force_v
    variable cpu
    variable nominal
    variable bottom
    variable target
    variable edge_v
    variable figures
    variable run_cpu

    set cpu_start [child_cpu]
    set run_cpu {}
    write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

    # band search target from the sequencer's RTL
    if {![regexp {parameter\s+int\s+TARGET_PPM\s*=\s*(\d+)} \
            [read_text [file join $root rtl lilac_sequencer.sv]] -> target_ppm]} {
        error "no TARGET_PPM in lilac_sequencer.sv"
    }
    set target [expr {$nominal * (1 - $target_ppm * 1e-6)}]

    set corner [env SIGNOFF_CORNER]
    set vdd    [env SIGNOFF_VDD]
    set home   [expr {double([env SIGNOFF_TEMP])}]
    set low    [format %.4f $edge_v]
    set middle [format %.4f [expr {$vdd / 2.0}]]
    set high   [format %.4f [expr {$vdd - $edge_v}]]
    set tune   [list $low $middle $high]
    set ends   [lmap value {-40.0 125.0} {expr {$value == $home ? [continue] : $value}}]
    set raw    [list "corner $corner" "vdd_v $vdd" "temperature_c $home" "tune_points_v $tune"]
    set bare   [dict create]

    # highest and lowest band at mid-window, then the band nearest the
    # target by the LC law 1/f^2 = a + b band
    set points [list [list $home 0 $middle] [list $home 15 $middle]]
    foreach point $points frequency [oscillator osc_ends bare $points] {
        dict set bare $point $frequency
    }
    set a [expr {1.0 / [dict get $bare [list $home 0 $middle]] ** 2}]
    set b [expr {(1.0 / [dict get $bare [list $home 15 $middle]] ** 2 - $a) / 15.0}]
    set first [expr {min(15, max(0, int(round((1.0 / $target ** 2 - $a) / $b))))}]

    set points [unmeasured $bare [band_points $home $first $tune]]
    foreach point $points frequency [oscillator osc_$first bare $points] {
        dict set bare $point $frequency
    }

    # loaded anchors at the window ends of that band
    set anchors [list [list $home $first $low] [list $home $first $high]]
    set loaded [dict create]
    foreach point $anchors frequency [oscillator load_home loaded $anchors] {
        dict set loaded $point $frequency
    }
    set offset [load_fit [lmap point $anchors {list [lindex $point 2] [dict get $bare $point] [dict get $loaded $point]}]]

    # Every band that holds the range is measured, and the search goes on
    # each way to the first band that does not.
    set measured [list $first]
    set holders {}
    set queue [list $first]
    while {[llength $queue]} {
        set band [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set f_low  [loaded_frequency [dict get $bare [list $home $band $low]] $low $offset]
        set f_high [loaded_frequency [dict get $bare [list $home $band $high]] $high $offset]
        if {[holds $f_low $f_high]} {
            lappend holders $band
            set next [list [expr {$band - 1}] [expr {$band + 1}]]
        } elseif {$f_low > $bottom} {
            # too fast: slower bands have higher codes
            set next [list [expr {$band + 1}]]
        } else {
            set next [list [expr {$band - 1}]]
        }
        set fresh {}
        foreach candidate $next {
            if {$candidate >= 0 && $candidate <= 15 && $candidate ni $measured} {
                lappend measured $candidate
                lappend fresh $candidate
            }
        }
        if {[llength $fresh]} {
            set points [unmeasured $bare [concat {*}[lmap band $fresh {band_points $home $band $tune}]]]
            foreach point $points frequency [oscillator osc_[join $fresh _] bare $points] {
                dict set bare $point $frequency
            }
            lappend queue {*}$fresh
        }
        if {[llength $measured] > 14} {
            break
        }
    }
    if {![llength $holders]} {
        error "no band holds [expr {$bottom / 1e9}] to 3.000 GHz inside the window at $home C"
    }

    # Third anchor at the middle of the holder farthest from the first band,
    # so that the fit's error covers the band code too.
    set far $first
    foreach band $holders {
        if {abs($band - $first) > abs($far - $first)} {
            set far $band
        }
    }
    if {$far != $first} {
        set point [list $home $far $middle]
        dict set loaded $point [oscillator load_far loaded [list $point]]
    }

    # The two bands on either side of the search target at the forced mid
    # voltage are those the band check can keep. They are measured at the
    # temperature ends too, and moved onto the loaded tank with the offset
    # of the corner's temperature, since the loads are gate and wire
    # capacitance.
    # The sequencer forces 0.9 V, which is not the middle tuning point at
    # slow and fast, so each band is read there through the parabola of its
    # loaded points, as the model reads it. A band within 2 MHz of the
    # target could fall on either side in the model's arithmetic, so the
    # band beyond it is measured as well.
    set faster {}
    set slower {}
    foreach band $measured {
        set curve [lmap vtune $tune frequency [oscillator_curve $bare $home $band $tune] {
            loaded_frequency $frequency $vtune $offset
        }]
        set frequency [parabola $tune $curve $force_v]
        if {$frequency >= $target} {
            lappend faster [list $band $frequency]
        } else {
            lappend slower [list $band $frequency]
        }
    }
    set check {}
    if {[llength $faster]} {
        lassign [lindex [lsort -real -index 1 $faster] 0] band frequency
        lappend check $band
        if {$frequency - $target < 2e6 && $band > 0} {
            lappend check [expr {$band - 1}]
        }
    }
    if {[llength $slower]} {
        lassign [lindex [lsort -real -index 1 $slower] end] band frequency
        lappend check $band
        if {$target - $frequency < 2e6 && $band < 15} {
            lappend check [expr {$band + 1}]
        }
    }
    set check [lsort -integer -unique $check]
    if {[llength $ends]} {
        set points {}
        foreach temperature $ends {
            foreach band $check {
                lappend points {*}[band_points $temperature $band $tune]
            }
        }
        foreach point $points frequency [oscillator osc_temperatures bare $points] {
            dict set bare $point $frequency
        }
    }

    dict for {point frequency} $bare {
        lappend raw "osc bare $point $frequency"
    }
    dict for {point frequency} $loaded {
        lappend raw "osc loaded $point $frequency"
    }

    # pump, filter at the mid-window lock point of the first check band,
    # detector and divider
    set temperatures [concat $home $ends]
    foreach row [pump $temperatures] {
        lappend raw "pump [join $row " "]"
    }
    foreach {temperature path} [filter $temperatures [lindex $check 0] $middle] {
        lappend raw "filter $temperature $path"
    }
    lassign [reset_delay] reset up_width dn_width
    lappend raw [format "reset_delay_ps %.2f" [expr {$reset * 1e12}]]
    lappend raw [format "divider_delay_ps %.2f" [expr {[divider_delay] * 1e12}]]
    write_text measured.txt [join $raw \n]

    if {[catch {exec python3 [file join $root model fit.py] measured.txt corner.txt 2>@1} output]} {
        error "model/fit.py failed: $output"
    }
    set figures [list bands_holding [llength $holders] bands_measured [llength $measured] \
        up_pulse_ps [format %.1f [expr {$up_width * 1e12}]] dn_pulse_ps [format %.1f [expr {$dn_width * 1e12}]]]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "model/fit.py printed '$line'"
        }
        lappend figures $name $value
    }
    set cpu [expr {[child_cpu] - $cpu_start}]
    lappend figures cpu_blocks_min [format %.2f [expr {$cpu / 60.0}]]
    return [file normalize corner.txt]
}

# Figures of the last measure, as name value pairs
proc modelmeas::figures {} {
    variable figures
    return $figures
}

# CPU seconds of each ngspice run of the last measure, as name value pairs
proc modelmeas::run_cpu {} {
    variable run_cpu
    return $run_cpu
}

# Tank common mode that a probe run measured at a temperature
proc modelmeas::tank_common {temperature} {
    variable tank_cm
    if {![string is double -strict $temperature]} {
        error "temperature $temperature is not a number"
    }
    foreach {at cm} $tank_cm {
        if {$at == $temperature} {
            return $cm
        }
    }
    error "no tank common mode was probed at $temperature C"
}

# Quadratic through three points, read at x
proc modelmeas::parabola {xs ys x} {
    if {[llength $xs] != 3 || [llength $ys] != 3} {
        error "parabola needs three points"
    }
    foreach value [concat $xs $ys [list $x]] {
        if {![string is double -strict $value]} {
            error "parabola: not a number: $value"
        }
    }
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "parabola: two points at the same voltage"
    }
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
                + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
                + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# Points that the bare dict does not hold yet, such as the mid-window
# points of bands 0 and 15 after the first run
proc modelmeas::unmeasured {bare points} {
    return [lmap point $points {expr {[dict exists $bare $point] ? [continue] : $point}}]
}

proc modelmeas::band_points {temperature band tune} {
    return [lmap vtune $tune {list $temperature $band $vtune}]
}

proc modelmeas::oscillator_curve {bare temperature band tune} {
    return [lmap vtune $tune {dict get $bare [list $temperature $band $vtune]}]
}
