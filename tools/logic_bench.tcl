# =============================================================================
# logic_bench.tcl   Counter benches in Icarus and their figures
# =============================================================================
#
# Run by signoff as: tclsh tools/logic_bench.tcl
# By hand it works in build/logic, or in the folder given.

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figure, top module and sources of each bench
    variable benches {
        failures        freq_counter_tb       {benches/logic/freq_counter_tb.sv
                                               rtl/freq_counter.sv
                                               model/irivco_vco.sv}
        unknown_outputs freq_counter_reset_tb {benches/logic/freq_counter_reset_tb.sv
                                               rtl/freq_counter.sv}
    }
}

# The one "NAME = N" line of a bench's output, as a whole number
proc logic::figure {text name} {
    set values [regexp -all -inline -line "^[regsub -all {\W} $name {\\&}] = (.*)\$" $text]
    if {![llength $values]} {
        error "logic: the bench printed no $name"
    }
    if {[llength $values] > 2} {
        error "logic: the bench printed $name [expr {[llength $values] / 2}] times"
    }
    set value [string trim [lindex $values 1]]
    if {![regexp {^[0-9]+$} $value]} {
        error "logic: $name \"$value\" is not a whole number"
    }
    return [scan $value %d]
}

# =============================================================================
# Compile and simulate
# =============================================================================

proc logic::compile {folder top sources} {
    variable root
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            error "logic: source $source not found"
        }
        lappend paths $path
    }
    set image [file join $folder $top.vvp]
    set log [file join $folder $top.compile.log]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$paths >& $log} message]} {
        error "logic: iverilog failed on $top: [report $log $message]"
    }
    return $image
}

# The benches bound their own simulated time, so no wall-clock limit is set.
proc logic::simulate {folder top image} {
    set log [file join $folder $top.log]
    if {[catch {exec vvp -n $image >& $log} message]} {
        error "logic: vvp failed on $top: [report $log $message]"
    }
    return [read_file $log]
}

proc logic::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the tail of a tool's log, or the error itself when there is no log
proc logic::report {log message} {
    if {[file isfile $log]} {
        set lines [split [string trimright [read_file $log]] \n]
        if {[llength $lines]} {
            return [join [lrange $lines end-9 end] \n]
        }
    }
    return $message
}

# =============================================================================
# Run
# =============================================================================

proc logic::run {folder} {
    variable benches
    file mkdir $folder
    set figures {}
    foreach {name top sources} $benches {
        set image [compile $folder $top $sources]
        set text [simulate $folder $top $image]
        dict set figures $name [figure $text $name]
        foreach line [split [string trimright $text] \n] {
            if {![string match "$name = *" $line]} {
                puts $line
            }
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# =============================================================================
# Entry
# =============================================================================

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh tools/logic_bench.tcl ?FOLDER?"
        exit 2
    }
    if {[llength $argv]} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $logic::root build logic]
    }
    if {[catch {logic::run $folder} message]} {
        puts stderr $message
        exit 1
    }
}
