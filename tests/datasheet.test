# =============================================================================
# datasheet.test   Datasheet tables: limits, worst values, Kvco
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools datasheet.tcl]
set cases [file join $root tests cases]

proc case {name} {
    datasheet::read_file [file join $::cases $name]
}

# =============================================================================
# Limits and values
# =============================================================================

test specs-1 {rows with their limits, stretch and unit} -body {
    set rows [datasheet::specs [case datasheet_limits.toml]]
    list [llength $rows] [dict get [lindex $rows 0] min] [dict get [lindex $rows 1] stretch] \
         [dict exists [lindex $rows 2] unit] [dict get [lindex $rows 2] max]
} -result {3 50 1 0 16.05}

test specs-2 {a row without a limit fails} -body {
    datasheet::specs "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\n"
} -returnCodes error -match glob -result {*no limit*}

test specs-3 {a limit that is not a number fails} -body {
    datasheet::specs "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nmin = \"fifty\"\n"
} -returnCodes error -match glob -result {*not a number*}

test values-1 {values gather by row and corner} -body {
    set values [datasheet::values [case datasheet_values.csv]]
    list [dict get $values gain tt] [dict get $values gain ss] [dict get $values ratio tt]
} -result {{55.5 52.25} 51.0 {16.0 16.125}}

test values-2 {a garbled value fails} -body {
    datasheet::values "row,where,value,unit,netlist\ngain,tt_027C_1v80,high,dB,schematic"
} -returnCodes error -match glob -result {*no number*}

test values-3 {a file of another kind fails} -body {
    datasheet::values "name,value\ngain,50"
} -returnCodes error -match glob -result {*header*}

# =============================================================================
# Worst values
# =============================================================================

test worst-1 {a lower limit takes the least, in either order} -body {
    set spec {name gain min 50}
    list [datasheet::worst $spec {55.5 52.25}] [datasheet::worst $spec {52.25 55.5}]
} -result {52.25 52.25}

test worst-2 {an upper limit takes the greatest, in either order} -body {
    set spec {name noise max -110}
    list [datasheet::worst $spec {-118.0 -116.0}] [datasheet::worst $spec {-116.0 -118.0}]
} -result {-116.0 -116.0}

test worst-3 {both limits give the range} -body {
    datasheet::worst {name ratio min 15.95 max 16.05} {16.125 16.0}
} -result {16.0 16.125}

test table-1 {every corner's worst, a dash where a row has none} -body {
    set table [datasheet::characteristics [datasheet::specs [case datasheet_limits.toml]] \
                   [datasheet::values [case datasheet_values.csv]]]
    list [regexp {\| gain +\| at least 50 +\| 52\.25 +\| 51\.00 +\| 60\.00 +\|} $table] \
         [regexp {\| noise +\| at most -110 +\| -118\.0 +\| -116\.0 +\| - +\|.*stretch} $table] \
         [regexp {\| ratio .*\| 16\.00 to 16\.12 +\|} $table]
} -result {1 1 1}

test table-2 {a row with no value fails} -body {
    datasheet::characteristics [datasheet::specs [case datasheet_limits.toml]] \
        [datasheet::values "row,where,value,unit,netlist\ngain,tt_027C_1v80,55,dB,schematic"]
} -returnCodes error -match glob -result {*noise has no value*}

test table-3 {a value of no row fails} -body {
    datasheet::characteristics [lrange [datasheet::specs [case datasheet_limits.toml]] 0 1] \
        [datasheet::values [case datasheet_values.csv]]
} -returnCodes error -match glob -result {*ratio, which no limits file has*}

# =============================================================================
# Kvco
# =============================================================================

test kvco-1 {slope between two points in MHz/V} -body {
    set bands [datasheet::sweep [case datasheet_sweep.log]]
    list [format %.1f [datasheet::kvco [dict get $bands 0] 0.3 0.4]] \
         [format %.1f [datasheet::kvco [dict get $bands 3] 0.4 0.5]]
} -result {500.0 100.0}

test kvco-2 {a sweep with a band missing fails} -body {
    datasheet::sweep [join [lrange [split [case datasheet_sweep.log] \n] 1 end] \n]
} -returnCodes error -match glob -result {*3 bands*}

test kvco-3 {a point that is not a number fails} -body {
    datasheet::sweep [string map {"1.94" "1.9x"} [case datasheet_sweep.log]]
} -returnCodes error -match glob -result {*not a number*}

test kvco-name-1 {corner and temperature from the log's name} -body {
    list [datasheet::sweep_name build/plots/sweep_ss_n40C_1v62_n40C.post.log] \
         [datasheet::sweep_name sweep_ff_125C_1v98_125C.post.log] \
         [datasheet::sweep_name sweep_tt_027C_1v80_027C.post.log]
} -result {{ss_n40C_1v62 -40} {ff_125C_1v98 125} {tt_027C_1v80 27}}

test kvco-name-2 {a log of another name fails} -body {
    datasheet::sweep_name build/plots/sweep.log
} -returnCodes error -match glob -result {*not named*}

test kvco-4 {a point outside the sweep fails} -body {
    datasheet::kvco {{0.3 2.0} {0.4 2.05}} 0.3 0.9
} -returnCodes error -match glob -result {*no point*}

# =============================================================================
# README summary
# =============================================================================

test summary-1 {the worst over every corner, with where it was found} -body {
    set datasheet::places {}
    datasheet::values [case datasheet_values.csv]
    set table [datasheet::summary [datasheet::specs [case datasheet_limits.toml]]]
    list [regexp {\| gain \| at least 50 dB \| 51\.00 dB \| ss_n40C_1v62 temp=-40 \|} $table] \
         [regexp {\| noise \| at most -110 dBc/Hz \| -116\.0 dBc/Hz \| ss_n40C_1v62 \|} $table]
} -result {1 1}

test splice-1 {the table replaces what stands between the markers} -body {
    datasheet::splice "top\n<!-- results begin: generated by tools/datasheet.tcl -->\nold\n<!-- results end -->\ntail" NEW
} -result "top\n<!-- results begin: generated by tools/datasheet.tcl -->\nNEW\n<!-- results end -->\ntail"

test splice-2 {a README without the markers fails} -body {
    datasheet::splice "top\ntail" NEW
} -returnCodes error -match glob -result {*no results markers*}

test source-1 {each bench's figure names what was simulated} -body {
    lmap figure {bands.fmin_ghz varbias_level.vvar_v bias.settle_pct core.amp_min_v model.mid_error_pct} {
        datasheet::source $figure
    }
} -result {{extracted blocks} {extracted varactor bias alone} {extracted bias block alone} {extracted core alone} {model, fitted at the corner}}

cleanupTests
