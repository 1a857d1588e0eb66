# =============================================================================
# tankload.test   Tank input capacitance of an extracted block
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tool  [file join $root tools tankload.tcl]

# runs the tool on a case and returns its output, or the error it printed
proc load {name} {
    set status [catch {exec [info nameofexecutable] $::tool [file join $::cases $name] 2>@1} output]
    return [list $status $output]
}

test tankload-1.1 {known sums, the tankp-tankn capacitor on both sides} -body {
    load tankload_known.spice
} -result [list 0 "tankp_ff = 4.250\ntankn_ff = 5.250\ntank_ff = 5.250"]

test tankload-1.2 {tankp the worse side} -body {
    load tankload_swapped.spice
} -result [list 0 "tankp_ff = 8.250\ntankn_ff = 5.250\ntank_ff = 8.250"]

test tankload-2.1 {a garbled value fails} -body {
    load tankload_garbled.spice
} -match glob -result {1 {*"1.5q" has an unknown scale*}}

test tankload-2.2 {a tank net with no capacitor fails} -body {
    load tankload_one_side.spice
} -match glob -result {1 {*no capacitor touches tankn*}}

test tankload-2.3 {a missing netlist fails} -body {
    load no_such_file.spice
} -match glob -result {1 {*cannot read*}}

cleanupTests
