# =============================================================================
# figures.tcl   Flow figures from the measurement logs
# =============================================================================

# Run by flow/run.sh as: tclsh flow/figures.tcl SLOW FAST LAYOUT
# Nothing is printed unless every figure was read.

namespace eval flow {
    variable number  {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable integer {^[0-9]+$}
}

proc flow::fail {message} {
    return -code error -level 2 -errorcode {FLOW} "flow: $message"
}

# =============================================================================
# Reading
# =============================================================================

# Lines of the form "name = value" from an OpenROAD log, as a dict. The
# rest of the log is OpenROAD's own and is passed over.
proc flow::read {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^([a-z_]+) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {![regexp $number $value]} {
            fail "$path: $name = \"$value\" is not a number"
        }
        if {[dict exists $figures $name]} {
            fail "$path: $name is given twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc flow::figure {figures name path} {
    if {![dict exists $figures $name]} {
        fail "$path has no $name"
    }
    return [dict get $figures $name]
}

proc flow::count {figures name path} {
    variable integer
    set value [figure $figures $name $path]
    if {![regexp $integer $value]} {
        fail "$path: $name = $value is not a count"
    }
    return $value
}

# =============================================================================
# Figures
# =============================================================================

# Least value of a list of corner value pairs, as {value corner}
proc flow::least {pairs} {
    if {![llength $pairs] || [llength $pairs] % 2} {
        fail "least needs corner value pairs, got \"$pairs\""
    }
    set best {}
    foreach {corner value} $pairs {
        if {$best eq "" || $value < [lindex $best 0]} {
            set best [list $value $corner]
        }
    }
    return $best
}

# corners: dict corner -> log path. Returns the figures as a dict.
proc flow::figures {corners layout} {
    set setup {}
    set hold {}
    dict for {corner path} $corners {
        set figures [read $path]
        lappend setup $corner [figure $figures setup_slack_ns $path]
        lappend hold  $corner [figure $figures hold_slack_ns $path]
    }
    set figures [read $layout]
    set route   [count $figures route_violations $layout]
    set antenna [count $figures antenna_violations $layout]

    return [dict create \
        setup_slack_ns [lindex [least $setup] 0] \
        hold_slack_ns  [lindex [least $hold] 0] \
        violations     [expr {$route + $antenna}]]
}

# =============================================================================
# Entry
# =============================================================================

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/figures.tcl SLOW FAST LAYOUT"
        exit 2
    }
    lassign $argv slow fast layout
    if {[catch {flow::figures [dict create slow $slow fast $fast] $layout} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
