# =============================================================================
# flow.test   Slack and violation figures of the ORFS flow
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc corners {slow fast} {
    return [dict create slow [case $slow] fast [case $fast]]
}

# =============================================================================
# Reading
# =============================================================================

test read-1 {figures among OpenROAD's own lines} -body {
    flow::read [case flow_slow.txt]
} -result {setup_slack_ns 0.5669 hold_slack_ns 0.2534}

test read-2 {a missing log fails} -body {
    flow::read [case flow_none.txt]
} -returnCodes error -match glob -result {*cannot read*}

test read-3 {an infinite slack is not a number} -body {
    flow::read [case flow_unbounded.txt]
} -returnCodes error -match glob -result {*setup_slack_ns = "INF" is not a number*}

test read-4 {a figure given twice fails} -body {
    flow::read [case flow_twice.txt]
} -returnCodes error -match glob -result {*setup_slack_ns is given twice*}

# =============================================================================
# Worst of the corners
# =============================================================================

test least-1 {the lower of two unequal values, in both orders} -body {
    list [flow::least {slow 0.5669 fast 4.6203}] [flow::least {fast 4.6203 slow 0.5669}]
} -result {{0.5669 slow} {0.5669 slow}}

test least-2 {a negative value is the least} -body {
    list [flow::least {slow 0.2534 fast -0.0125}] [flow::least {fast -0.0125 slow 0.2534}]
} -result {{-0.0125 fast} {-0.0125 fast}}

test least-3 {no values fail} -body {
    flow::least {}
} -returnCodes error -match glob -result {*corner value pairs*}

# =============================================================================
# Figures
# =============================================================================

# Setup is worst at the slow corner and hold at the fast one, so each figure
# is taken from a different log.
test figures-1 {known answer} -body {
    flow::figures [corners flow_slow.txt flow_fast.txt] [case flow_layout.txt]
} -result {setup_slack_ns 0.5669 hold_slack_ns -0.0125 violations 11}

test figures-2 {the corners in the other order} -body {
    flow::figures [dict create fast [case flow_fast.txt] slow [case flow_slow.txt]] \
        [case flow_layout.txt]
} -result {setup_slack_ns 0.5669 hold_slack_ns -0.0125 violations 11}

test figures-3 {the worse log given as either corner} -body {
    flow::figures [corners flow_fast.txt flow_slow.txt] [case flow_layout.txt]
} -result {setup_slack_ns 0.5669 hold_slack_ns -0.0125 violations 11}

test figures-4 {a log that ends before the hold slack fails} -body {
    flow::figures [corners flow_slow.txt flow_truncated.txt] [case flow_layout.txt]
} -returnCodes error -match glob -result {*flow_truncated.txt has no hold_slack_ns}

test figures-5 {a timing log in place of the layout log fails} -body {
    flow::figures [corners flow_slow.txt flow_fast.txt] [case flow_slow.txt]
} -returnCodes error -match glob -result {*flow_slow.txt has no route_violations}

test figures-6 {a count that is not whole fails} -body {
    flow::figures [corners flow_slow.txt flow_fast.txt] [case flow_fraction.txt]
} -returnCodes error -match glob -result {*route_violations = 1.5 is not a count}

# =============================================================================
# Script
# =============================================================================

proc script {args} {
    set command [list [info nameofexecutable] [file join $::root flow figures.tcl] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

test script-1 {prints the three figures} -body {
    script [case flow_slow.txt] [case flow_fast.txt] [case flow_layout.txt]
} -result {0 {setup_slack_ns = 0.5669
hold_slack_ns = -0.0125
violations = 11}}

test script-2 {prints no figure when one log is garbled} -body {
    lassign [script [case flow_slow.txt] [case flow_unbounded.txt] [case flow_layout.txt]] \
        status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

test script-3 {prints no figure when the layout log is missing} -body {
    lassign [script [case flow_slow.txt] [case flow_fast.txt] [case flow_none.txt]] \
        status output
    list $status [regexp -line {^\w+ = } $output]
} -result {1 0}

cleanupTests
