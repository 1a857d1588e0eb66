# =============================================================================
# plots.test   Post logs, Kvco and tables of the datasheet plots
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools plots.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    plots-test-[pid]]
file mkdir $scratch

proc slopes {points} {
    return [lmap slope [plots::kvco $points] {
        list [lindex $slope 0] [format %.1f [lindex $slope 1]]
    }]
}

# =============================================================================
# Sweep log
# =============================================================================

test sweep-1 {four bands of eleven points among the figure lines} -body {
    set sweep [plots::sweep_log [case plots_sweep.txt]]
    list [dict keys $sweep] [llength [dict get $sweep 2]] \
        [lindex [dict get $sweep 2] 0] [lindex [dict get $sweep 2] end]
} -result {{0 1 2 3} 11 {0.3 1.8500} {1.3 2.1000}}

test sweep-2 {a garbled frequency fails} -body {
    plots::sweep_log [case plots_garbled.txt]
} -returnCodes error -match glob -result {*line 2: "1.93OO" is not a number*}

test sweep-3 {a band line cut short fails} -body {
    plots::sweep_log [case plots_cut.txt]
} -returnCodes error -match glob -result {*line 3: unparsed*}

test sweep-4 {a missing band fails} -body {
    plots::sweep_log [case plots_no_band.txt]
} -returnCodes error -match glob -result {*has no band 3*}

test sweep-5 {a missing log fails} -body {
    plots::sweep_log [case plots_none.txt]
} -returnCodes error -match glob -result {*cannot read*}

test sweep-6 {a band given twice fails} -setup {
    set path [file join $scratch twice.txt]
    set channel [open $path w]
    puts $channel [plots::slurp [case plots_sweep.txt]]
    puts $channel [lindex [split [plots::slurp [case plots_sweep.txt]] \n] 0]
    close $channel
} -body {
    plots::sweep_log $path
} -returnCodes error -match glob -result {*band 0 is given twice*}

test sweep-7 {fewer frequencies than VTUNE points fail} -setup {
    set path [file join $scratch short.txt]
    set channel [open $path w]
    puts $channel "band 0: 1.9 2.0 GHz at VTUNE 0.3 0.4 0.5 V"
    close $channel
} -body {
    plots::sweep_log $path {0}
} -returnCodes error -match glob -result {*2 frequencies at 3 VTUNE points*}

# =============================================================================
# Kvco
# =============================================================================

test kvco-1 {slopes of the typed sweep at the midpoints} -body {
    slopes [dict get [plots::sweep_log [case plots_sweep.txt]] 0]
} -result {{0.35 600.0} {0.45 500.0} {0.55 400.0} {0.65 300.0} {0.75 200.0}\
           {0.85 150.0} {0.95 100.0} {1.05 80.0} {1.15 60.0} {1.25 40.0}}

test kvco-2 {a fold gives a negative slope} -body {
    lrange [slopes [dict get [plots::sweep_log [case plots_sweep.txt]] 3]] 0 2
} -result {{0.35 300.0} {0.45 -50.0} {0.55 250.0}}

test kvco-3 {points in any order} -body {
    slopes {{0.5 2.0} {0.3 1.9} {0.4 1.96}}
} -result {{0.35 600.0} {0.45 400.0}}

test kvco-4 {one point is no slope} -body {
    plots::kvco {{0.3 1.9}}
} -returnCodes error -match glob -result {*two VTUNE points*}

test kvco-5 {two points at one VTUNE fail} -body {
    plots::kvco {{0.3 1.9} {0.3 1.95}}
} -returnCodes error -match glob -result {*two points at VTUNE 0.3*}

# =============================================================================
# Tables
# =============================================================================

test tables-1 {rows of both tables and a gnuplot block a band} -setup {
    set run [plots::run sweep ss_n40C_1v62:-40]
    set sweep [plots::sweep_log [case plots_sweep.txt]]
} -body {
    plots::tables $scratch [list [list $run $sweep]]
    set tuning [split [string trim [plots::slurp [file join $scratch tuning.csv]]] \n]
    set kvco [split [string trim [plots::slurp [file join $scratch kvco.csv]]] \n]
    set data [plots::slurp [file join $scratch kvco_sweep_ss_n40C_1v62_n40C.dat]]
    list [llength $tuning] [lindex $tuning 1] [llength $kvco] [lindex $kvco 32] \
        [regexp -all {# band} $data]
} -result {45 0,ss_n40C_1v62,-40,0.3,1.9000 41 3,ss_n40C_1v62,-40,0.45,-50 4}

# =============================================================================
# Start-up log and waveform
# =============================================================================

test startup-1 {t90 of both cases} -body {
    plots::startup_log [case plots_startup.txt] {b3_vt0.3 b0_vt1.3}
} -result {b3_vt0.3 14.14 b0_vt1.3 11.58}

test startup-2 {a case the log lacks fails} -body {
    plots::startup_log [case plots_startup.txt] {b3_vt0.3 b1_vt0.8}
} -returnCodes error -match glob -result {*no start-up time of b1_vt0.8*}

test startup-3 {a garbled time fails} -setup {
    set path [file join $scratch startup.txt]
    set channel [open $path w]
    puts $channel "b3_vt0.3: nan ns"
    close $channel
} -body {
    plots::startup_log $path {b3_vt0.3}
} -returnCodes error -match glob -result {*line 1: unparsed*}

test decimate-1 {least and greatest of each bin, in time order} -body {
    plots::decimate {{0 1 2 3 4 5 6 7} {0 3 -1 2 5 4 -2 1}} 4 0 7
} -result {{1 3} {2 -1} {4 5} {6 -2}}

test decimate-2 {nothing in the window fails} -body {
    plots::decimate {{0 1 2} {0 1 0}} 1 5 6
} -returnCodes error -match glob -result {*no samples*}

# =============================================================================
# Runs, stamps and captions
# =============================================================================

test run-1 {label of a cold run} -body {
    dict get [plots::run sweep ff_125C_1v98:-40] label
} -result sweep_ff_125C_1v98_n40C

test run-2 {a run without its temperature fails} -body {
    plots::runs sweep {tt_027C_1v80}
} -returnCodes error -match glob -result {*CORNER:TEMP*}

test run-3 {a run given twice fails} -body {
    plots::runs sweep {tt_027C_1v80:27 tt_027C_1v80:27}
} -returnCodes error -match glob -result {*given twice*}

test kept-1 {reuse without the kept log fails} -body {
    plots::kept $scratch [plots::run sweep ss_n40C_1v62:125] {}
} -returnCodes error -match glob -result {*sweep_ss_n40C_1v62_125C.run is missing*}

test stamp-1 {a garbled stamp fails} -setup {
    set path [file join $scratch garbled.run]
    set channel [open $path w]
    puts $channel "commit f526383\ndate yesterday"
    close $channel
} -body {
    plots::read_stamp $path
} -returnCodes error -match glob -result {*not a stamp*}

test caption-1 {corners with their temperatures, one stamp} -body {
    set runs [plots::runs sweep {tt_027C_1v80:27 ss_n40C_1v62:-40 ss_n40C_1v62:125}]
    list [plots::corners $runs] \
        [plots::caption sweep $runs {{f526383 2026-12-25} {f526383 2026-12-25}}]
} -result {{tt_027C_1v80 at 27 C, ss_n40C_1v62 at -40 and 125 C}\
           {sweep bench, extracted core, run f526383 of 2026-12-25}}

test caption-2 {runs of two commits are both named} -body {
    plots::caption sweep {} {{f526383 2026-12-25} {a1b2c3d+changes 2026-12-26}}
} -result {sweep bench, extracted core, runs a1b2c3d+changes 2026-12-26, f526383 2026-12-25}

test caption-3 {runs of one day name the day once} -body {
    plots::caption sweep {} {{f526383 2026-12-25} {a1b2c3d+changes 2026-12-25}}
} -result {sweep bench, extracted core, runs a1b2c3d+changes, f526383 of 2026-12-25}

test arguments-1 {an unknown option fails} -body {
    plots::arguments {-corner tt}
} -returnCodes error -match glob -result {*unknown option "-corner"*}

file delete -force $scratch
cleanupTests
