# =============================================================================
# fold_fingers.test   Folding Magic's fingers into nf instances
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools fold_fingers.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    fold-test-[pid]]
file mkdir $scratch

# folds a case and returns its output lines, without the comment
proc folded {name args} {
    set output [file join $::scratch $name]
    fold::main [list [file join $::cases $name] $output {*}$args]
    set channel [open $output r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return $lines
}

# =============================================================================
# Numbers
# =============================================================================

test fold-1.1 {scale suffixes} -body {
    lmap text {4.439k 2.5u 1.5f 3 1e-3 0.5meg} {format %.6g [fold::value $text]}
} -result {4439 2.5e-06 1.5e-15 3 0.001 500000}

test fold-1.2 {a stray letter is no number} -body {
    fold::value 2.5q8
} -returnCodes error -result {fold_fingers: "2.5q8" is not a number}

# =============================================================================
# Folding
# =============================================================================

# Drain a takes the drain areas of X0 and X2 and the source areas of X1 and
# X3, which Magic wrote the other way round.
test fold-2.1 {four fingers of one device} -body {
    folded fold_known.spice
} -result [list {.subckt cell a b c vdd vss} \
    {X0 a b c vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=0.58 pd=10.32 ps=4.58} \
    {X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10} \
    {C0 a vss 1.5f} {C1 b c 2.25e-15} {.ends cell}]

test fold-2.2 {fingers in mixed order, another length, a dummy} -body {
    folded fold_mixed.spice
} -result [list {.subckt pair p n g1 g2 tail vdd} \
    {X0 p g1 tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1500.75 as=0 pd=8.39 ps=0} \
    {X1 tail g2 n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=0.725 as=2.175 pd=5.29 ps=15.87} \
    {X4 p g1 tail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29} \
    {X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29} \
    {C0 p n 0.5f} {.ends pair}]

test fold-2.3 {a group wider than -wmax is split evenly} -body {
    lrange [folded fold_known.spice -wmax 2] 1 3
} -result [list \
    {X0_0 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.29} \
    {X0_1 a b c vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.29} \
    {X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10}]

# =============================================================================
# Bad input
# =============================================================================

test fold-3.1 {a garbled parameter fails with its line} -body {
    folded fold_garbled.spice
} -returnCodes error -match glob -result {fold_fingers: *fold_garbled.spice line 4, ps: "2.5q8" is not a number}

test fold-3.2 {a missing file fails} -body {
    folded absent.spice
} -returnCodes error -match glob -result {fold_fingers: cannot read */absent.spice}

test fold-3.3 {a line that is no element fails} -body {
    set path [file join $scratch stray.spice]
    set channel [open $path w]
    puts $channel ".subckt cell a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\ngarbage here\n.ends cell"
    close $channel
    fold::read $path
} -returnCodes error -match glob -result {fold_fingers: */stray.spice line 3 is not an element: "garbage here"}

test fold-3.4 {a MOSFET without a width fails} -body {
    set path [file join $scratch narrow.spice]
    set channel [open $path w]
    puts $channel ".subckt cell a b\nX0 a b a b sky130_fd_pr__nfet_01v8 l=0.15\n.ends cell"
    close $channel
    fold::read $path
} -returnCodes error -match glob -result {fold_fingers: */narrow.spice line 2 is a MOSFET with no w}

test fold-3.5 {a file with no subcircuit fails} -body {
    set path [file join $scratch bare.spice]
    set channel [open $path w]
    puts $channel "* nothing"
    close $channel
    fold::read $path
} -returnCodes error -match glob -result {fold_fingers: */bare.spice holds no complete .subckt}

file delete -force $scratch
cleanupTests
