# ==============================================================================
# dev_run.tcl                    shared steps of the development runners
# ==============================================================================

package require Tcl 8.6
package provide dev_run 1.0

namespace eval dev_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt slow fast}
}

proc dev_run::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc dev_run::read_text {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc dev_run::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------------
# Netlists and the corner headers of make dev, made or refreshed by make.
proc dev_run::prepare {} {
    variable root
    if {[catch {exec make -C $root --no-print-directory netlists dev >@ stdout 2>@ stderr} message]} {
        fail "make netlists dev failed: $message"
    }
}

proc dev_run::check_corner {corner} {
    variable corners
    if {$corner ni $corners} {
        fail "unknown corner \"$corner\", expected one of $corners"
    }
}

# A fresh run folder under build/, one for each ngspice run. Decks that
# include ../dev and ../xschem need it one level below build/.
proc dev_run::run_folder {name} {
    variable root
    set folder [file join $root build $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root build dev spiceinit] [file join $folder .spiceinit]
    return $folder
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
# CPU seconds of the finished child processes, from the kernel's own count.
proc dev_run::child_cpu {} {
    set stat [read_text /proc/self/stat]
    if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
        error "cannot read the clock tick of the CPU count"
    }
    # The command name may hold spaces, so the fields are counted from its
    # closing parenthesis. cutime and cstime are fields 16 and 17.
    set fields [split [string trim [string range $stat [string last ")" $stat]+1 end]]]
    set cutime [lindex $fields 13]
    set cstime [lindex $fields 14]
    if {![string is integer -strict $cutime] || ![string is integer -strict $cstime]} {
        error "cannot parse /proc/self/stat"
    }
    return [expr {($cutime + $cstime) / double($ticks)}]
}

# Runs ngspice in batch in folder and returns {ok cpu_seconds}. ok is 0 when
# ngspice exits with an error or its log reports one.
proc dev_run::ngspice {folder deck log} {
    set before [child_cpu]
    set here [pwd]
    cd $folder
    set ok [expr {![catch {exec ngspice -b $deck >& $log}]}]
    cd $here
    set cpu [expr {[child_cpu] - $before}]
    if {$ok} {
        set ok [log_clean [read_text [file join $folder $log]]]
    }
    return [list $ok $cpu]
}

# 0 when an ngspice log holds an error, an abort or a failed measure.
proc dev_run::log_clean {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|fatal|aborted|timestep too small|simulation interrupted|meas.*failed} $line]} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# log values
# ------------------------------------------------------------------------------
# Value printed as "name = number" in an ngspice log, or "" when it is
# missing or not a number.
proc dev_run::value {text name} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> key number] && $key eq $name} {
            if {[string is double -strict $number] && $number == $number && abs($number) != Inf} {
                return [expr {double($number)}]
            }
            return {}
        }
    }
    return {}
}

# Lines of text that match pattern.
proc dev_run::grep {text pattern} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -- $pattern $line]} {
            lappend lines $line
        }
    }
    return $lines
}
