# =============================================================================
# logic_bench.test   Figures of the counter benches and their failures
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools logic_bench.tcl]

proc case {name} {
    return [logic::read_file [file join $::root tests cases $name]]
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    logic-test-[pid]]
file mkdir $scratch

# =============================================================================
# Figures
# =============================================================================

test figure-1 {a clean run gives no failures} -body {
    logic::figure [case logic_passed.txt] failures
} -result 0

test figure-2 {failures as the bench counted them, time-out included} -body {
    logic::figure [case logic_failed.txt] failures
} -result 3

test figure-3 {unknown outputs of the reset bench} -body {
    logic::figure [case logic_reset.txt] unknown_outputs
} -result 17

test figure-4 {the one figure is read, not the other bench's} -body {
    logic::figure [case logic_reset.txt] failures
} -returnCodes error -match glob -result {*printed no failures*}

test figure-5 {a run cut short prints no figure and fails} -body {
    logic::figure [case logic_cut.txt] failures
} -returnCodes error -match glob -result {*printed no failures*}

test figure-6 {a figure that is not a whole number fails} -body {
    logic::figure [case logic_garbled.txt] failures
} -returnCodes error -match glob -result {*"-1" is not a whole number*}

test figure-7 {a figure printed twice fails} -body {
    logic::figure [case logic_twice.txt] failures
} -returnCodes error -match glob -result {*printed failures 2 times*}

test figure-8 {a figure inside another line is not taken} -body {
    logic::figure "FAIL at 1.000 us: failures = 0 was expected\n" failures
} -returnCodes error -match glob -result {*printed no failures*}

# =============================================================================
# Tools and command line
# =============================================================================

test compile-1 {a missing source fails before iverilog runs} -body {
    logic::compile $scratch freq_counter_tb {benches/logic/nokit_tb.sv rtl/freq_counter.sv}
} -returnCodes error -match glob -result {*source benches/logic/nokit_tb.sv not found*}

test simulate-1 {an image that vvp cannot load fails} -setup {
    set image [file join $scratch broken.vvp]
    set channel [open $image w]
    puts $channel "not an image"
    close $channel
} -body {
    logic::simulate $scratch broken $image
} -returnCodes error -match glob -result {*vvp failed on broken*}

test command-1 {two folders are refused} -body {
    exec [info nameofexecutable] [file join $root tools logic_bench.tcl] one two
} -returnCodes error -match glob -result {*usage*}

file delete -force $scratch
cleanupTests
