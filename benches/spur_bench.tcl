#!/usr/bin/env tclsh
# ==============================================================================
# spur_bench.tcl                 reference spur after trim
# ==============================================================================

set bench_name spur
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench_common.tcl]
source [file join $root benches spurmeas.tcl]
source [file join $root benches lockmeas.tcl]
source [file join $root benches pumpmeas.tcl]

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
set f_ref         100e6
set ref_period    10e-9
set ratio         30
set f_nominal     3.0e9
set first_edge    3e-9
set time_step     10e-12
set step_limit    100e-12

# Charge of a cycle is taken from 1.5 ns before its reference edge to
# 8.5 ns after, which holds the pulses and the rest of the period.
set before        1.5e-9
set after         8.5e-9
set margin        0.1e-9

# Phases are set at the sources. The kit buffer on fb puts the fb clock
# about 156 ps behind the reference clock at tt, and the balance lies at
# -227 to -99 ps over the corners. The charge is nearly straight over that
# span, so two phases serve, each in a settled cycle. The spur run takes one
# cycle to settle and the Fourier component over the next.
set search_phases {-290e-12 -50e-12}
set spur_cycles   1

# Oscillator points take 50 steps a cycle. A window opens first_settle after
# the kick and lasts window, which holds least_periods whole periods or more
# down to 2.7 GHz. A band change needs a new run, because the bank's switch
# nodes settle through their bias resistors over several ns.
set tmax            [format %.4g [expr {1.0 / (50 * $f_nominal)}]]
set first_settle    1.6e-9
set window          1.5e-9
set least_periods   3
set vtune_tolerance 0.03
set drift_limit     0.1

# The lock band is predicted from the probe's band 8 by the LC law of the
# bank, whose 1/f^2 grows by band_step of its value a code. The logic
# bench's band tables give 1.30 % at fast, 1.48 % at tt and 1.62 to 1.71 %
# at slow near band 8. The gain runs then measure the predicted band, and the
# neighbour that the same law puts nearer the target is run as well, as the
# sequencer's band check would count it, at most band_tries bands in all.
set band_step       0.0148
set band_tries      2

signoff_setup
set half [expr {$vdd / 2.0}]
cd $run_dir
write_text .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
proc fill_template {template fields} {
    set text [string map $fields [read_text [file join $::root benches $template]]]
    if {[regexp {@(?!OPTIONS@)[A-Z_]+@} $text field]} {
        fail "template $template: field $field left unset"
    }
    return $text
}

# Estimated wire loads of the top level on the nets a deck shares with it
proc top_wires {nodes} {
    set lines {}
    foreach line [split [read_text [file join $::root spice lilac_top.spice]] \n] {
        if {[regexp -nocase {^(cw\S*)\s+(\S+)\s+vss\s+(\S+)} $line -> name node value]
                && [string tolower $node] in $nodes} {
            lappend lines "$name $node 0 $value"
        }
    }
    if {[llength $lines] != [llength $nodes]} {
        fail "lilac_top.spice gives wire loads for [llength $lines] of [llength $nodes] nets"
    }
    return $lines
}

# CPU of each deck, as the difference of the bench's count of its children
proc ngspice_once {deck text log outputs {checker pumpmeas::log_error}} {
    write_text $deck $text
    file delete -force $deck.status {*}$outputs
    set before [cpu_seconds]
    exec bash -c "ngspice -b $deck > $log 2>&1; echo \$? > $deck.status"
    note [format "%s: %.1f s CPU" $deck [expr {[cpu_seconds] - $before}]]

    set output [read_text $log]
    if {[string trim [read_text $deck.status]] ne "0"} {
        return [list 0 "ngspice on $deck failed, see $log"]
    }
    set error [$checker $output]
    if {$error ne ""} {
        return [list 0 "ngspice on $deck reported '$error', see $log"]
    }
    foreach path $outputs {
        if {![file exists $path]} {
            return [list 0 "ngspice on $deck wrote no $path"]
        }
    }
    return [list 1 $output]
}

# Some mismatch samples overflow an xhigh_po resistor on the way to the
# operating point by gmin stepping, and others fail source stepping, so a
# run that fails the first way is made again the second way. Once a run has
# needed source stepping, the later runs of the sample start with it. A run
# that failed after a stepped operating point fails the bench, because source
# stepping cannot mend it and can run on for many minutes. An operating
# point that only ngspice's transient operating point reached can leave the
# tank in a state from which it starts late, so such a run is made again.
set stepping_first 0

proc run_ngspice {deck text log outputs {checker pumpmeas::log_error} {reseed 0} {seed {}}} {
    set first [string map {@OPTIONS@ {}} $text]
    set second [string map [list @OPTIONS@ [join {
        {.options noopiter gminsteps=0}
        {.nodeset v(xbias.hi_raw)=1.34 v(xbias.vref_fb)=1.27 v(xbias.vref)=1.27 v(xbias.mid_raw)=0.92}
        {+ v(xbias.casc)=0.72 v(xbias.lo_raw)=0.515}} \n]] $text]
    set tries [expr {$::stepping_first ? [list $second $first] : [list $first $second]}]
    if {$seed ne ""} {
        set tries [linsert $tries 0 [string map [list @OPTIONS@ $seed] $text]]
    }
    set count 0
    foreach try $tries {
        if {$count} {
            file rename -force $log $log.$count
        }
        incr count
        lassign [ngspice_once $deck $try $log $outputs $checker] ok result
        if {$ok} {
            if {$try eq $second} {
                set ::stepping_first 1
            }
            return $result
        }
        set log_text [read_text $log]
        if {[regexp -line {^Initial Transient Solution} $log_text] && ![regexp -line {^Note: Transient op started} $log_text]} {
            fail $result
        }
        note "$result; again another way"
    }

    # ngspice's transient operating point drops the kick of .ic, so the tank
    # can start too late for the probe. Its solution then seeds divider and
    # bias for one more run, as in the gain runs, which keeps the kick.
    if {!$reseed || ![regexp -line {^Note: Transient op started} $log_text]
            || [catch {lockmeas::initial_solution $log_text} solution]} {
        fail $result
    }
    note "again from its transient operating point"
    file rename -force $log $log.$count
    set third [string map [list @OPTIONS@ ".ic [join [state_lines $solution] "\n+ "]"] $text]
    lassign [ngspice_once $deck $third $log $outputs $checker] ok result
    if {!$ok} {
        fail $result
    }
    return $result
}

# Divider and bias nodes of a solution, as .ic entries
proc state_lines {solution} {
    set lines {}
    dict for {node value} $solution {
        if {[string match xmmd.* $node] || [string match xbias.* $node] || $node eq "fb"} {
            lappend lines [format "v(%s)=%.6g" $node $value]
        }
    }
    return $lines
}

proc bits {value width} {
    set result {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

# Static logic levels through kit buffers, as the logic drives them
proc logic_lines {names value} {
    set lines {}
    foreach name $names bit [bits $value [llength $names]] {
        lappend lines "v$name d$name 0 [expr {$bit * $::vdd}]" \
            "x$name d$name 0 0 vddd vddd $name sky130_fd_sc_hd__buf_2"
    }
    return [join $lines \n]
}

# Mean delay of each fb clock edge behind the nearest reference clock edge
proc clock_phase {waves from} {
    set time [dict get $waves time]
    set ref_edges [lockmeas::rising_edges $time [dict get $waves v(ref_clk)] $::half]
    set fb_edges  [lockmeas::rising_edges $time [dict get $waves v(xpfd.fb_clk)] $::half]
    set delays {}
    foreach edge [lmap edge $ref_edges {expr {$edge > $from ? $edge : [continue]}}] {
        set nearest [spurmeas::nearest_edge $fb_edges $edge]
        if {$nearest eq "" || abs($nearest - $edge) > 1e-9} {
            fail [format "no fb clock edge within 1 ns of the reference clock edge at %.3f ns" [expr {$edge * 1e9}]]
        }
        lappend delays [expr {$nearest - $edge}]
    }
    if {[llength $delays] < 1} {
        fail "no reference clock edge after [expr {$from * 1e9}] ns"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# ------------------------------------------------------------------------------
# oscillator runs
# ------------------------------------------------------------------------------
proc band_levels {band} {
    set fields {}
    foreach name {@BAND3@ @BAND2@ @BAND1@ @BAND0@} bit [bits $band 4] {
        lappend fields $name [expr {$bit * $::vdd}]
    }
    return $fields
}

proc osc_error {output} {
    return [spurmeas::oscillator_log_error $output]
}

proc osc_text {band force ic control} {
    global header netlist root
    lassign [bits $force 2] force1 force0
    return [fill_template spur_osc.sp [concat [list @HEADER@ $header @NETLIST@ $netlist \
        @ROOT@ $root @WIRES@ [join $::osc_wires \n] @IC@ $ic @CONTROL@ [join $control \n] \
        @FORCE1@ [expr {$force1 * $::vdd}] @FORCE0@ [expr {$force0 * $::vdd}]] [band_levels $band]]]
}

# Commands that measure the tank from t_from on: the first rising crossing,
# the second, and the last, from which the bench counts whole periods. The
# mean of vtune over the same span and its values at both ends are printed
# beside them. The end value is taken margin before the stop, which the
# record can miss by a rounding.
proc window_commands {tag t_from t_to} {
    set from [format %.6g $t_from]
    set to   [format %.6g $t_to]
    set end  [format %.6g [expr {$t_to - $::margin}]]
    return [list "let vd = v(outp) - v(outn)" "let t_a = -1" "let t_b = -1" "let t_z = -1" \
        "let v_t = -1" "let v_s = -1" "let v_e = -1" \
        "meas tran t_a when vd=0 rise=1 td=$from" "meas tran t_b when vd=0 rise=2 td=$from" \
        "meas tran t_z when vd=0 rise=last" "meas tran v_t avg v(vtune) from=$from to=$to" \
        "meas tran v_s find v(vtune) at=$from" "meas tran v_e find v(vtune) at=$end" \
        "echo OSCWINDOW $tag \$&t_a \$&t_b \$&t_z \$&v_t \$&v_s \$&v_e"]
}

# Frequency, mean vtune and the drift of vtune over the window
proc window_frequency {output tag t_from} {
    set number {(\S+)}
    if {![regexp -line "^OSCWINDOW $tag [join [lrepeat 6 $number] " "]\\s*$" $output -> \
            t_a t_b t_z v_t v_s v_e]} {
        fail "oscillator window $tag printed nothing"
    }
    if {[catch {spurmeas::window_frequency $t_from $t_a $t_b $t_z $::least_periods} frequency]} {
        fail "oscillator window $tag: $frequency"
    }
    foreach name {v_t v_s v_e} {
        if {[catch {spurmeas::positive [set $name] "vtune"} $name]} {
            fail "oscillator window $tag: [set $name]"
        }
    }
    return [list $frequency $v_t [expr {$v_e - $v_s}]]
}

set parameters [spurmeas::sequencer_parameters [file join $root rtl lilac_sequencer.sv] \
    {CHECK_WINDOW GAIN_WINDOW TARGET_PPM TRIM_PRODUCT CODE_MIN CODE_MAX}]
set target [expr {[spurmeas::count_target [dict get $parameters CHECK_WINDOW] \
    [dict get $parameters TARGET_PPM]] * $ratio * $f_ref / (256.0 * [dict get $parameters CHECK_WINDOW])}]
set osc_wires [top_wires {lp ln outp outn fb vtune vctrl ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi}]
set force_code [dict create v_lo 1 v_mid 2 v_hi 3]
set osc_stop [format %.6g [expr {$first_settle + $window}]]

# ------------------------------------------------------------------------------
# probe: common mode, forces and band 8
# ------------------------------------------------------------------------------
# The tank starts about its common mode in oscillation, about 0.1 V above
# vdd/2. A run from a kick about start_share of vdd, band 8 at the middle
# force, measures it as the mean between the rising crossings probe_first
# and probe_last, and reads band 8 and vtune over the gain runs' window.
# A kick about vdd/2 doubled the rise of vtune against a kick about the
# common mode, so the probe starts near the common mode of tt.
proc kick_about {cm} {
    return [format "v(lp)=%.4g v(ln)=%.4g" [expr {$cm + 0.2}] [expr {$cm - 0.2}]]
}
set start_share 0.556

# The probe's operating point is tried first with the varactor ladder taps
# at their divided levels. At tt it failed every stepping without them and
# then ran on in ngspice's transient operating point, while at fast it
# failed with them and converged without.
set ladder_seed [join {
    {.nodeset v(xvco.vb1)={0.261*vdd} v(xvco.vb2)={0.503*vdd} v(xvco.vb3)={0.745*vdd} v(xvco.vb4)={0.987*vdd}}
    {+ v(xvco.gp1)={0.261*vdd} v(xvco.gp2)={0.503*vdd} v(xvco.gp3)={0.745*vdd} v(xvco.gp4)={0.987*vdd}}
    {+ v(xvco.gn1)={0.261*vdd} v(xvco.gn2)={0.503*vdd} v(xvco.gn3)={0.745*vdd} v(xvco.gn4)={0.987*vdd}}} \n]
set probe_first 2
set probe_last  8
set control [concat [list "set wr_singlescale" "option numdgt=12" "tran $tmax $osc_stop 0 $tmax" \
    "let vd = v(outp) - v(outn)" "let vcm = (v(lp) + v(ln)) / 2" "let t_p = -1" "let t_q = -1" \
    "let cm = -1" "meas tran t_p when vd=0 rise=$probe_first" "meas tran t_q when vd=0 rise=$probe_last" \
    "meas tran cm avg vcm from=\$&t_p to=\$&t_q" "echo PROBE \$&t_p \$&t_q \$&cm"] \
    [window_commands 8 $first_settle $osc_stop] {quit}]
set output [run_ngspice osc_probe.sp [osc_text 8 2 [kick_about [expr {$start_share * $vdd}]] $control] \
    osc_probe.log {} osc_error 1 $ladder_seed]
if {![regexp -line {^PROBE (\S+) (\S+) (\S+)\s*$} $output -> t_p t_q tank_cm]
        || ![string is double -strict $t_p] || ![string is double -strict $t_q] || ![string is double -strict $tank_cm]
        || $t_p <= 0 || $t_q <= $t_p || $tank_cm <= 0} {
    fail "the common-mode probe was not measured, see osc_probe.log"
}
if {[catch {lockmeas::initial_solution $output} solution]
        || [catch {lockmeas::bias_reference $solution xbias.vref 1.10 1.35} message]} {
    fail "osc_probe.sp: [expr {[info exists message] ? $message : $solution}]"
}
foreach name {v_lo v_mid v_hi} {
    if {![dict exists $solution $name]} {
        fail "osc_probe.sp: no $name in the initial solution"
    }
    set force($name) [dict get $solution $name]
}
lassign [window_frequency $output 8 $first_settle] probe_frequency probe_vtune
set kick [kick_about $tank_cm]
note [format "tank common mode %.4f V, band 8 at %.4f GHz, vtune %.4f V" \
    $tank_cm [expr {$probe_frequency / 1e9}] $probe_vtune]

# The later runs start divider and bias from the probe's solution, which
# spares them the gmin stepping.
set state_ic [state_lines $solution]

# The tank's swing builds up faster than vtune can settle through the
# filter's R3, so vtune sits some tens of mV off its force in a short run.
# The probe measures that shift and the gain runs start vtune that far on
# the other side.
set vtune_shift [expr {$probe_vtune - $force(v_mid)}]
note [format "vtune shift in a short run: %+.1f mV" [expr {$vtune_shift * 1e3}]]

# ------------------------------------------------------------------------------
# gain runs at the low and high force
# ------------------------------------------------------------------------------
# vtune still moves 10 to 65 mV over the window, as the varactors' charge
# settles through R3 over 10 to 20 ns, and waiting for it would cost about
# seven times the CPU of a run. Each point is therefore taken at its mean
# vtune over the window, and the frequency at the force follows from the
# line through both points. A sweep of drift_limit on a curve whose gain
# changes 10 % in 0.4 V moves the mean frequency by about 20 kHz.
set osc_runs 0
set vtune_worst 0.0
set drift_worst 0.0

proc oscillator_point {band level} {
    global tmax first_settle osc_stop kick state_ic vtune_shift vtune_tolerance drift_limit
    set control [concat {"set wr_singlescale" "option numdgt=12"} [list "tran $tmax $osc_stop 0 $tmax"] \
        [window_commands $band $first_settle $osc_stop] {quit}]
    set ic [concat [list $kick] $state_ic \
        [list [format "v(vtune)=%.5g" [expr {$::force($level) - $vtune_shift}]]]]
    set name osc_[incr ::osc_runs]
    set output [run_ngspice $name.sp [osc_text $band [dict get $::force_code $level] [join $ic "\n+ "] $control] \
        $name.log {} osc_error]
    lassign [window_frequency $output $band $first_settle] frequency vtune drift
    note [format "%s: band %d at %s, %.4f GHz, vtune %.4f V, drift %+.1f mV" \
        $name $band $level [expr {$frequency / 1e9}] $vtune [expr {$drift * 1e3}]]
    set offset [expr {$vtune - $::force($level)}]
    if {abs($offset) > $vtune_tolerance} {
        fail [format "band %d at %s: vtune %.4f V is %+.1f mV off its force" $band $level $vtune [expr {$offset * 1e3}]]
    }
    if {abs($drift) > $drift_limit} {
        fail [format "band %d at %s: vtune moves %+.1f mV over the window" $band $level [expr {$drift * 1e3}]]
    }
    set ::vtune_worst [expr {max($::vtune_worst, abs($offset))}]
    set ::drift_worst [expr {max($::drift_worst, abs($drift))}]
    return [list $vtune $frequency]
}

proc gain_line {band} {
    set low  [oscillator_point $band v_lo]
    set high [oscillator_point $band v_hi]
    if {[catch {spurmeas::chord $low $high} line]} {
        fail "band $band: $line"
    }
    return $line
}

# ------------------------------------------------------------------------------
# lock band
# ------------------------------------------------------------------------------
if {[catch {spurmeas::predict_band 8 $probe_frequency $target $band_step} band]} {
    fail $band
}
set lines [dict create]
for {set try 0} {$try < $band_tries && ![dict exists $lines $band]} {incr try} {
    dict set lines $band [gain_line $band]
    set f_mid [spurmeas::chord_frequency [dict get $lines $band] $force(v_mid)]
    set band [spurmeas::predict_band $band $f_mid $target $band_step]
}
set best ""
dict for {tried line} $lines {
    set error [expr {abs([spurmeas::chord_frequency $line $force(v_mid)] - $target)}]
    if {$best eq "" || $error < $best_error} {
        set best $tried
        set best_error $error
    }
}
set band $best
set line [dict get $lines $band]
note "bands run: [dict keys $lines], band $band kept"

# ------------------------------------------------------------------------------
# trim and lock point
# ------------------------------------------------------------------------------
# The window counts can read either side of their exact values. The lowest
# gain count gives the highest code and pump current, so it is taken.
set f_low  [spurmeas::chord_frequency $line $force(v_lo)]
set f_mid  [spurmeas::chord_frequency $line $force(v_mid)]
set f_high [spurmeas::chord_frequency $line $force(v_hi)]
set gain_window [dict get $parameters GAIN_WINDOW]
set gain_exact [expr {($f_high - $f_low) * $gain_window / ($ratio * $f_ref)}]
set counts [spurmeas::gain_counts $f_low $f_high $gain_window $ratio $f_ref]
set gain [lindex $counts 0]
if {[catch {spurmeas::trim_code $gain [dict get $parameters TRIM_PRODUCT] \
        [dict get $parameters CODE_MIN] [dict get $parameters CODE_MAX]} icp]} {
    fail $icp
}

# The chord stands for the local gain at the lock point. The slices hold the
# gain within a few % over the window (design notes, 3.6), which moves the
# spur by under 1 dB.
set kvco [lindex $line 0]
if {[catch {spurmeas::chord_vtune $line $f_nominal 0.4 [expr {$vdd - 0.4}]} vtune_lock]} {
    fail "band $band: $vtune_lock"
}
set vtune_lock [format %.4f $vtune_lock]
note [format "band %d: %.4f/%.4f/%.4f GHz at %.3f/%.3f/%.3f V, gain count %.2f read as %s, code %d" \
    $band [expr {$f_low / 1e9}] [expr {$f_mid / 1e9}] [expr {$f_high / 1e9}] \
    $force(v_lo) $force(v_mid) $force(v_hi) $gain_exact [join $counts " or "] $icp]
note [format "lock point %.3f V, gain %.1f MHz/V" $vtune_lock [expr {$kvco / 1e6}]]

set code_lines [logic_lines {icp5 icp4 icp3 icp2 icp1 icp0} $icp]

# ------------------------------------------------------------------------------
# filter transimpedance at the reference
# ------------------------------------------------------------------------------
set output [run_ngspice filter.sp [fill_template spur_filter.sp [list @HEADER@ $header \
    @NETLIST@ $netlist @ROOT@ $root @VCTRL@ $vtune_lock @FREF@ $f_ref \
    @BAND@ [logic_lines {band3 band2 band1 band0} $band]]] filter.log {}]
if {![regexp -line {^SPURZ (\S+) (\S+) (\S+)\s*$} $output -> z_tune z_phase z_ctrl]} {
    fail "the filter run printed no transimpedance, see filter.log"
}
foreach value [list $z_tune $z_phase $z_ctrl] {
    if {[catch {spurmeas::number $value "filter run"} message]} {
        fail $message
    }
}
note [format "filter at %.0f MHz: %.2f ohm at %.1f deg to vtune, %.2f ohm at vctrl" \
    [expr {$f_ref / 1e6}] $z_tune $z_phase $z_ctrl]

# ------------------------------------------------------------------------------
# balance search into the filter
# ------------------------------------------------------------------------------
# The search runs the very netlist of the spur run, because a mismatch sample
# draws its devices in netlist order, so another netlist is another sample.
# The charge of a cycle moves vctrl by about 0.2 mV on the filter.
proc pump_run {name phases {seed {}}} {
    global header netlist vtune_lock code_lines first_edge ref_period vdd time_step step_limit after margin
    set stop [format %.6g [expr {$first_edge + ([llength $phases] - 1) * $ref_period + $after + $margin}]]
    set output [run_ngspice $name.sp [fill_template spur_pump.sp [list @HEADER@ $header @NETLIST@ $netlist \
        @VCTRL@ $vtune_lock @TREF@ $first_edge @FBPWL@ [spurmeas::fb_pwl $first_edge $ref_period $vdd $phases] @CODE@ $code_lines \
        @TSTEP@ $time_step @TMAX@ $step_limit @TSTOP@ $stop @WAVES@ $name.txt]] $name.log [list $name.txt] \
        pumpmeas::log_error 0 $seed]
    if {[catch {lockmeas::initial_solution $output} ::pump_solution]} {
        fail "$name: $::pump_solution"
    }
    if {[catch {lockmeas::read_columns $name.txt {i(vmeter) v(vctrl) v(ref_clk) v(xpfd.fb_clk)}} waves]} {
        fail "$name: $waves"
    }
    return $waves
}

# Every pump run starts from the same state, because fb and the enable are
# low until the first cycle. The spur run therefore holds the nodes of bias,
# detector, pump and filter at the last search's operating point, which
# spares it the gmin stepping. The filter's vzero keeps the deck's own .ic.
proc pump_seed {solution} {
    if {[catch {spurmeas::held_nodes $solution {xbias xcp xpfd xlf} \
            {ibias_cp ibias_vco ibias_mmd ibias_ob v_lo v_mid v_hi up up_b dn dn_b pump_out ref_clk} \
            {xlf.vzero}} seed]} {
        fail "search: $seed"
    }
    return $seed
}

# The first cycle after the enable moves a few fC more than a settled one,
# so each search run repeats its first phase and drops the first cycle.
# Charges of first and settled cycles mixed in one search can fall with the
# phase and miss the balance.
proc charge_search {phases name} {
    global before after first_edge ref_period
    set waves [pump_run $name [concat [lindex $phases 0] $phases]]
    if {[catch {
        lrange [spurmeas::cycle_charges [dict get $waves time] [dict get $waves i(vmeter)] \
            [spurmeas::edge_times $first_edge $ref_period [expr {[llength $phases] + 1}]] $before $after] 1 end
    } charges]} {
        fail "$name: $charges"
    }
    foreach phase $phases charge $charges {
        note [format "%s: fb %+.0f ps, %+.2f fC" $name [expr {$phase * 1e12}] [expr {$charge * 1e15}]]
    }
    return $charges
}

# A balance is taken from the charges of one run only: settled cycles of
# two runs can differ by a few fC at the same phase.
set charges [charge_search $search_phases search]
set charge_slope [expr {([lindex $charges end] - [lindex $charges 0]) /
    ([lindex $search_phases end] - [lindex $search_phases 0])}]
if {[catch {spurmeas::balance $search_phases $charges} balance]} {
    # One more search around the phase that the charges point to, at the
    # slope found between the outer phases
    if {$charge_slope <= 0} {
        fail "search: $balance"
    }
    set guess [expr {[lindex $search_phases 0] - [lindex $charges 0] / $charge_slope}]
    set search_phases [list [expr {$guess - 40e-12}] [expr {$guess + 40e-12}]]
    note [format "no balance inside the search phases, a second search at %+.0f ps" [expr {$guess * 1e12}]]
    set charges [charge_search $search_phases search_more]
    if {[catch {spurmeas::balance $search_phases $charges} balance]} {
        fail "second search: $balance"
    }
}
note [format "balance at fb %+.1f ps against ref at the sources" [expr {$balance * 1e12}]]

# ------------------------------------------------------------------------------
# detector and pump at the balance into the filter
# ------------------------------------------------------------------------------
set spur_edges [spurmeas::edge_times $first_edge $ref_period [expr {$spur_cycles + 1}]]
set waves [pump_run spur [lrepeat [llength $spur_edges] $balance] [pump_seed $pump_solution]]

if {[catch {
    set time    [dict get $waves time]
    set current [dict get $waves i(vmeter)]
    set t_from  [expr {[lindex $spur_edges 1] - $before}]
    set t_to    [expr {$t_from + $spur_cycles * $ref_period}]
    set component [spurmeas::fourier $time $current $f_ref $t_from $t_to]
    set residuals [spurmeas::cycle_charges $time $current [lrange $spur_edges 1 end] $before $after]
    set vctrl_from [lockmeas::interpolate $time [dict get $waves v(vctrl)] $t_from]
    set vctrl_to   [lockmeas::interpolate $time [dict get $waves v(vctrl)] $t_to]
} message]} {
    fail "spur run: $message"
}
set i_ref [spurmeas::amplitude $component]
set residual [expr {[tcl::mathop::+ {*}$residuals] / [llength $residuals]}]
set clock_balance [clock_phase $waves [expr {$t_from}]]
if {[catch {spurmeas::spur_dbc $kvco $z_tune $i_ref $f_ref} spur]} {
    fail $spur
}
note [format "pump current at %.0f MHz: %.3f uA, cycle charges %s fC, vctrl %.4f to %.4f V" \
    [expr {$f_ref / 1e6}] [expr {$i_ref * 1e6}] \
    [join [lmap charge $residuals {format %+.2f [expr {$charge * 1e15}]}] " "] $vctrl_from $vctrl_to]

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
puts [format "ref_spur_dbc = %.3f" $spur]
puts [format "pump_ref_component_ua = %.4f" [expr {$i_ref * 1e6}]]
puts [format "filter_z_vtune_ohm = %.3f" $z_tune]
puts [format "filter_z_vtune_deg = %.2f" $z_phase]
puts [format "filter_z_vctrl_ohm = %.3f" $z_ctrl]
puts [format "kvco_mhz_v = %.2f" [expr {$kvco / 1e6}]]
puts [format "f_low_ghz = %.5f" [expr {$f_low / 1e9}]]
puts [format "f_mid_ghz = %.5f" [expr {$f_mid / 1e9}]]
puts [format "f_high_ghz = %.5f" [expr {$f_high / 1e9}]]
puts [format "probe_band8_ghz = %.5f" [expr {$probe_frequency / 1e9}]]
puts [format "tank_cm_v = %.4f" $tank_cm]
puts [format "vtune_shift_mv = %.2f" [expr {$vtune_shift * 1e3}]]
puts [format "vtune_offset_max_mv = %.2f" [expr {$vtune_worst * 1e3}]]
puts [format "vtune_drift_max_mv = %.2f" [expr {$drift_worst * 1e3}]]
puts "oscillator_runs = $osc_runs"
puts "band = $band"
puts "gain_count = $gain"
puts [format "gain_count_exact = %.3f" $gain_exact]
puts "icp_code = $icp"
puts [format "vtune_lock_v = %.4f" $vtune_lock]
puts [format "charge_slope_fc_ps = %.4f" [expr {$charge_slope * 1e3}]]
puts [format "balance_source_ps = %.2f" [expr {$balance * 1e12}]]
puts [format "balance_clock_ps = %.2f" [expr {$clock_balance * 1e12}]]
puts [format "balance_residual_fc = %.3f" [expr {$residual * 1e15}]]
print_times
