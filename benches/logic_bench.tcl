# ==============================================================================
# logic_bench.tcl                self-checking logic testbenches in Icarus
# ==============================================================================

set bench_name logic_bench
source [file join [file dirname [info script]] bench_common.tcl]

namespace eval logicbench {

    # --------------------------------------------------------------------------
    # testbench summary lines
    # --------------------------------------------------------------------------
    # Reads "name = integer" lines from one testbench log. Every name in
    # required must appear exactly once, and a line that starts with one of
    # them but does not parse is an error, never a zero.
    proc parse_summary {text required} {
        set found [dict create]
        foreach line [split $text "\n"] {
            foreach name $required {
                if {![string match "$name *" $line] && ![string match "$name=*" $line]} {
                    continue
                }
                if {![regexp "^$name = (\[0-9\]+)\$" [string trim $line] -> value]} {
                    error "unparsed line: $line"
                }
                if {[dict exists $found $name]} {
                    error "$name printed twice"
                }
                dict set found $name $value
            }
        }
        foreach name $required {
            if {![dict exists $found $name]} {
                error "missing line: $name"
            }
        }
        return $found
    }

    # --------------------------------------------------------------------------
    # compile and run
    # --------------------------------------------------------------------------
    proc run_testbench {folder name sources required} {
        set image [file join $folder $name.vvp]
        set log   [file join $folder $name.log]
        if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
            error "$name: compile failed: $message"
        }
        # A testbench that finds failures may stop with $fatal, so the exit
        # code alone says nothing. Its summary lines decide.
        catch {exec vvp -n $image > $log 2>@1}
        set handle [open $log r]
        set text [read $handle]
        close $handle
        if {[catch {parse_summary $text $required} summary]} {
            error "$name: $summary (log in $log)"
        }
        return $summary
    }

    proc main {} {
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set folder $::env(SIGNOFF_DIR)
        } else {
            set folder build/logic_bench
        }
        file mkdir $folder
        set rtl [lsort [glob rtl/*.sv]]

        set loop [run_testbench $folder tb_logic \
            [list tb/tb_logic.sv tb/lilac_loop_model.sv {*}$rtl] \
            {checks failures unknown_outputs reset_checks}]
        set spread [run_testbench $folder tb_spread \
            [list tb/tb_spread.sv {*}$rtl] {checks failures}]

        if {[dict get $loop reset_checks] == 0} {
            error "tb_logic: the reset test made no check"
        }

        puts "failures = [expr {[dict get $loop failures] + [dict get $spread failures]}]"
        puts "checks = [expr {[dict get $loop checks] + [dict get $spread checks]}]"
        puts "unknown_outputs = [dict get $loop unknown_outputs]"
        puts "reset_checks = [dict get $loop reset_checks]"
        print_times
    }
}

if {[info script] eq $::argv0} {
    if {[catch {logicbench::main} message]} {
        fail $message
    }
}
