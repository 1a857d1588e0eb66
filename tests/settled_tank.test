# =============================================================================
# settled_tank.test   Settled start against a missing slow node
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set stand [file join $root tests cases settled_stand.sp]

# Runs the stand-in deck with the settled start in a folder of its own, the
# gate resistor's first node renamed to the given net, and with the given
# supplies or the deck's own. The settled start is a copy with the given
# patch applied, if any. Returns ngspice's status, whether the reading was
# written, and its output.
proc settled {gate {supplies {}} {patch {}}} {
    set folder [makeDirectory settled_$gate]
    set start [file join $folder settled_tank.sp]
    file copy -force [file join $::root benches settled_tank.sp] $start
    if {$patch ne ""} {
        exec patch --quiet $start [file join $::root tests faults $patch]
    }
    set channel [open $::stand r]
    set text [string map [list "Rvgp    vgp " "Rvgp    $gate "] [read $channel]]
    close $channel
    if {$supplies ne ""} {
        set text [string map [list "set bands" "set supplies = ( $supplies )\nset bands"] $text]
    }
    append text ".include $start\n.end\n"
    set deck [file join $folder stand.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    set written [llength [glob -nocomplain -directory $folder stand_*vt0.3.txt]]
    removeDirectory settled_$gate
    return [list $status $written $output]
}

test settled-1 {every slow node present: the reading is written} -body {
    lrange [settled vgp] 0 1
} -result {0 1}

test settled-2 {a renamed gate node stops the run with an error} -body {
    lassign [settled vgq] status written output
    list $status $written [regexp {IC on non-existent node - xdut\.xcore\.vgp} $output] \
        [regexp {Error} $output]
} -result {1 0 1 1}

test settled-3 {two supplies: each reading is written at its supply} -body {
    lassign [settled vgp {1.62 1.98}] status written output
    list $status $written [regexp {error} $output]
} -result {0 2 0}

test settled-4 {a reading run left at the deck's supply stops with an error} -body {
    lassign [settled vgp {1.62 1.98} settled_supply_dropped.patch] status written output
    list [regexp {error: vdd1.62_b0_vt0.3 read at VDD 1.8 V and EN 1.8 V, not at 1.62 V} $output] \
        [regexp {error: vdd1.98_b0_vt0.3 read at VDD 1.8 V} $output]
} -result {1 1}

cleanupTests
