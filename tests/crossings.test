# =============================================================================
# crossings.test   Crossing list, sim output and table of the crossings
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools crossings.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# =============================================================================
# Crossings and runs
# =============================================================================

test corners-1 {each passive corner at each supply end} -body {
    lmap corner [crossings::corners {ss}] {
        list [dict get $corner name] [dict get $corner passive] [dict get $corner vdd]
    }
} -result {{ss_high_1v62 high 1.62} {ss_high_1v98 high 1.98} {ss_low_1v62 low 1.62} {ss_low_1v98 low 1.98}}

test corners-2 {an unknown process fails} -body {
    crossings::corners {tt nokit}
} -returnCodes error -match glob -result {*not "nokit"*}

test jobs-1 {bands at every crossing and both ends, the blocks at ff, 1.62 V, 125 C} -body {
    set counts {}
    set blocks {}
    foreach job [crossings::jobs {tt ss ff}] {
        dict incr counts [dict get $job bench]
        if {[dict get $job bench] ni {bands amplitude pushing}} {
            dict set blocks "[dict get $job corner] [dict get $job temp]" 1
        }
    }
    list [dict get $counts bands] [dict get $counts amplitude] [dict get $counts pushing] \
        [dict get $counts prescaler] [dict get $counts testmode] [lsort [dict keys $blocks]]
} -result {24 24 6 6 2 {{ff_high_1v62 125} {ff_low_1v62 125}}}

test jobs-2 {bands of tt, ss and ff run before the other blocks} -body {
    set jobs [crossings::jobs {tt ss ff fs}]
    list [dict get [lindex $jobs 0] bench] [dict get [lindex $jobs 23] bench] \
        [dict get [lindex $jobs 24] bench] [dict get [lindex $jobs end] bench]
} -result {bands bands amplitude amplitude}

test select-1 {only the named benches, every crossing of each} -body {
    set counts {}
    foreach job [crossings::select [crossings::jobs {tt ss ff}] {amplitude bands}] {
        dict incr counts [dict get $job bench]
    }
    lsort -stride 2 $counts
} -result {amplitude 24 bands 24}

test select-2 {a bench that no crossing runs fails} -body {
    crossings::select [crossings::jobs {tt ss ff}] {bands nosuch}
} -returnCodes error -match glob -result {*"nosuch"*}

test label-1 {temperatures in the corner names' style} -body {
    list [crossings::label [crossings::job bands ss low 1.98 -40]] \
        [crossings::label [crossings::job pushing tt high 1.62 27]] \
        [crossings::label [crossings::job prescaler ff high 1.62 125 {fin 2.3e9}]]
} -result {bands_ss_low_1v98_n40C pushing_tt_high_1v62_027C prescaler_ff_high_1v62_125C_fin2.3e9}

test command-1 {one bench, corner and point, one core, its own folder} -body {
    crossings::command signoff c.toml [crossings::job prescaler ff low 1.62 125 {fin 1.7e9}] out
} -result {signoff sim c.toml prescaler --corner ff_low_1v62 --at temp=125 --at fin=1.7e9 --samples 0 -j 1 --out out}

# =============================================================================
# Rows of the configuration
# =============================================================================

test rows-1 {rows of a file and its include, with their figures and limits} -body {
    set rows [crossings::rows tests/cases/crossings_rows.toml $root]
    list [lsort [dict keys $rows]] [dict get $rows band_high figure] \
        [dict get $rows prescaler max] [dict get $rows output_swing unit]
} -result {{amplitude band_high output_swing prescaler} bands.fmax_ghz 16.05 {of VDD}}

test rows-2 {a row with samples gets a nominal twin with its limits} -body {
    crossings::twins [crossings::rows tests/cases/crossings_rows.toml $root]
} -result {amplitude_nominal {figure amplitude.amp_min_v min 0.5 unit V}}

test rows-3 {a missing configuration fails} -body {
    crossings::rows tests/cases/no_such_rows.toml $root
} -returnCodes error -match glob -result {*cannot read*}

# =============================================================================
# Output of signoff sim
# =============================================================================

test parse-1 {figures, conditions and row verdicts of one run} -body {
    set outcome [crossings::parse [case crossings_bands.txt] bands]
    set high [lindex [dict get $outcome rows] 1]
    list [dict get $outcome figures fmax_ghz] [dict get $outcome figures overlap_mhz] \
        [dict get $outcome conditions temp] [dict get $high name] [dict get $high status] \
        [dict get $high value] [dict get $high limit] \
        [dict get [lindex [dict get $outcome rows] 3] unit]
} -result {2.1441 31.25 -40.0 band_high {missed on the schematic} 2.1441 {at least 2.15} {of VDD}}

test parse-2 {a row with two limits and a point} -body {
    set outcome [crossings::parse [case crossings_prescaler.txt] prescaler]
    list [dict get $outcome conditions fin] [dict get [lindex [dict get $outcome rows] 0] limit]
} -result {2300000000.0 {at least 15.95, at most 16.05}}

test parse-3 {a garbled figure fails} -body {
    crossings::parse [case crossings_garbled.txt] bands
} -returnCodes error -match glob -result {*no figures*2.14x41*}

test parse-4 {a run that failed gives no figures} -body {
    crossings::parse [case crossings_failed.txt] startup
} -returnCodes error -match glob -result {*no figures*timestep too small*}

test parse-5 {a missing output file fails} -body {
    crossings::parse [case no_such_output.txt] bands
} -returnCodes error -match glob -result {*cannot read*}

test parse-6 {figures of another bench fail} -body {
    crossings::parse [case crossings_bands.txt] amplitude
} -returnCodes error -match glob -result {*not amplitude*}

# =============================================================================
# Table
# =============================================================================

test table-1 {verdicts on the figures that rows read, misses and failures listed} -body {
    set rows [crossings::rows tests/cases/crossings_rows.toml $root]
    set results [list \
        [dict create job [crossings::job bands ss high 1.98 -40] \
            outcome [crossings::parse [case crossings_bands.txt] bands]] \
        [dict create job [crossings::job startup ff low 1.62 125] failure "no figures"]]
    set table [crossings::table $results $rows]
    set lines [split [dict get $table text] \n]
    list [dict get $table misses] [dict get $table failures] \
        [lsearch -inline -glob $lines "| bands *| fmax_ghz *"] \
        [lsearch -inline -glob $lines "| bands *| fmin_ghz *"] \
        [lsearch -inline -glob $lines "| band_high *"] \
        [lsearch -inline -glob $lines "- startup*"]
} -result [list 1 1 \
    {| bands | ss_high_1v98 | -40 C |  | fmax_ghz | 2.1441 | band_high | at least 2.15 | missed on the schematic |} \
    {| bands | ss_high_1v98 | -40 C |  | fmin_ghz | 1.7012 |  |  |  |} \
    {| band_high | bands | ss_high_1v98 | -40 C |  | 2.1441 GHz | at least 2.15 |} \
    {- startup, ff_low_1v62, 125 C: no figures}]

test table-2 {nothing missed and nothing failed is said so} -body {
    set results [list [dict create job [crossings::job prescaler ff high 1.62 125 {fin 2.3e9}] \
        outcome [dict create figures {ratio 16.0} conditions {} rows {}]]]
    set text [dict get [crossings::table $results {}] text]
    list [string match "*No row was missed.*" $text] [string match "*Every run gave its figures.*" $text] \
        [string match "*| prescaler | ff_high_1v62 | 125 C | fin 2.3e9 | ratio | 16.0 |*" $text]
} -result {1 1 1}

cleanupTests
