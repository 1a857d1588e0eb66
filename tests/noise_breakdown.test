# =============================================================================
# noise_breakdown.test   Device shares of a .noise output
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tool  [file join $root tools noise_breakdown.tcl]
source $tool

# runs the tool on a case and returns its status and output
proc breakdown {arguments} {
    set status [catch {exec [info nameofexecutable] $::tool {*}$arguments 2>@1} output]
    return [list $status $output]
}

test breakdown-1.1 {device totals only, body and head summed} -body {
    set powers [breakdown::read [file join $cases noise_breakdown.txt]]
    lmap device [lsort [dict keys $powers]] {
        format "%s %.3f" $device [expr {sqrt([dict get $powers $device]) * 1e9}]
    }
} -result {{xdut.xfilter 1.414} {xdut.xouta 3.000} {xdut.xoutb 3.000} {xdut.xq1 0.000} {xfeed 1.000}}

test breakdown-1.2 {parallel copies fold into one entry} -body {
    set grouped [breakdown::group {xdut.xouta 1.0 xdut.xoutb 2.0 xdut.xa1a 3.0 xdut.xr0 4.0}]
    lsort -stride 2 [dict get [dict create {*}$grouped]]
} -result {xdut.xa1a 3.0 xdut.xout* 3.0 xdut.xr0 4.0}

test breakdown-2.1 {block and bench totals} -body {
    lrange [split [lindex [breakdown [file join $cases noise_breakdown.txt]] 1] \n] end-1 end
} -result {{block_noise_nv = 4.4721} {bench_noise_nv = 1.0000}}

test breakdown-2.2 {a file with no device fails} -setup {
    set empty [makeFile "frequency = 1.0e+06\nonoise_spectrum = 1.0e-09\n" noise_empty.txt]
} -body {
    breakdown $empty
} -cleanup {
    removeFile noise_empty.txt
} -match glob -result {1 *no device contributions*}

test breakdown-2.3 {devices that miss the total fail} -setup {
    set channel [open [file join $cases noise_breakdown.txt] r]
    set text [string map {4.5825756950e-09 5.0990195136e-09} [read $channel]]
    close $channel
    set short [makeFile $text noise_short.txt]
} -body {
    breakdown $short
} -cleanup {
    removeFile noise_short.txt
} -match glob -result {1 *add up to*}

test breakdown-2.4 {a file without the total fails} -setup {
    set channel [open [file join $cases noise_breakdown.txt] r]
    set text [regsub -line {^onoise_spectrum.*$} [read $channel] {}]
    close $channel
    set bare [makeFile $text noise_bare.txt]
} -body {
    breakdown $bare
} -cleanup {
    removeFile noise_bare.txt
} -match glob -result {1 *no onoise_spectrum*}

cleanupTests
