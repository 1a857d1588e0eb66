# =============================================================================
# tankload.tcl   Wiring capacitance on the tank inputs of a drawn block
# =============================================================================
#
# tclsh tools/tankload.tcl NETLIST
# Sums the capacitors of a flat extracted netlist that touch tankp or tankn.
# A capacitor between the two counts on both sides.

source [file join [file dirname [info script]] fold_fingers.tcl]

namespace eval tankload {}

# Returns a dict net -> farads for tankp and tankn
proc tankload::sum {path} {
    set netlist [fold::read $path]
    set load {}
    foreach item [dict get $netlist items] {
        lassign $item kind line
        if {$kind ne "copy" || ![string match -nocase c* $line]} {
            continue
        }
        lassign [regexp -all -inline {\S+} $line] - first second value
        foreach net [lsort -unique [list $first $second]] {
            if {$net in {tankp tankn}} {
                set sum [expr {[dict exists $load $net] ? [dict get $load $net] : 0.0}]
                dict set load $net [expr {$sum + [fold::value $value]}]
            }
        }
    }
    foreach net {tankp tankn} {
        if {![dict exists $load $net]} {
            error "tankload: no capacitor touches $net in $path"
        }
    }
    return $load
}

proc tankload::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh tools/tankload.tcl NETLIST"
    }
    set load [sum [lindex $arguments 0]]
    dict for {net farads} $load {
        puts [format "%s_ff = %.3f" $net [expr {$farads * 1e15}]]
    }
    set worst [tcl::mathfunc::max {*}[dict values $load]]
    puts [format "tank_ff = %.3f" [expr {$worst * 1e15}]]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tankload::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
