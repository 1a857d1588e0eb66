# =============================================================================
# settled_tank.test   Settled start against a missing slow node
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set stand [file join $root tests cases settled_stand.sp]

# Runs the stand-in deck with the settled start in a folder of its own, the
# gate resistor's first node renamed to the given net. Returns ngspice's
# status, whether the reading was written, and its output.
proc settled {gate} {
    set folder [makeDirectory settled_$gate]
    set channel [open $::stand r]
    set text [string map [list "Rvgp    vgp " "Rvgp    $gate "] [read $channel]]
    close $channel
    append text ".include [file join $::root benches settled_tank.sp]\n.end\n"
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
    set written [file isfile [file join $folder stand_b0_vt0.3.txt]]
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

cleanupTests
