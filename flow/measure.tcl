# =============================================================================
# measure.tcl   Routed slack and violations of freq_counter
# =============================================================================

# Run by flow/run.sh in OpenROAD, once for each Liberty corner and once for
# the layout. Prints "name = value" lines.

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "measure: $name is not set"
    }
    return $::env($name)
}

proc need_file {path} {
    if {![file isfile $path]} {
        error "measure: $path is missing"
    }
    return $path
}

set results [need FLOW_RESULTS]
set part    [need FLOW_PART]

# =============================================================================
# Timing at one corner
# =============================================================================

# The SPEF is the flow's own OpenRCX extraction of the routed 6_final.odb.
# Each corner is a session of its own with its one Liberty, so that no
# latency or derate mixes the two.
proc timing {results sdc} {
    foreach path [need FLOW_LIBS] {
        read_liberty [need_file $path]
    }
    read_db [need_file [file join $results 6_final.odb]]
    read_sdc [need_file $sdc]
    set_propagated_clock [all_clocks]
    read_spef [need_file [file join $results 6_final.spef]]

    # The figures are defined with a 5% derate, whatever the SDC holds
    set_timing_derate -early 0.95
    set_timing_derate -late  1.05

    foreach {name sense} {setup_slack_ns max hold_slack_ns min} {
        set slack [sta::worst_slack -$sense]

        # An unconstrained design reports an infinite slack
        if {![string is double -strict $slack] || abs($slack) > 1000} {
            error "measure: no $sense path is timed (worst slack $slack)"
        }
        puts [format "%s = %.4f" $name $slack]
    }
}

# =============================================================================
# Layout
# =============================================================================

# Detailed routing leaves its violations as markers of the category DRC in
# the database. A database without the category was never routed.
proc layout {results} {
    read_db [need_file [file join $results 6_final.odb]]
    set block [ord::get_db_block]
    set routed {}
    foreach category [$block getMarkerCategories] {
        if {[$category getName] eq "DRC"} {
            set routed $category
        }
    }
    if {$routed eq ""} {
        error "measure: 6_final.odb has no record of detailed routing"
    }
    puts [format "route_violations = %d" [$routed getMarkerCount]]
    puts [format "antenna_violations = %d" [check_antennas]]
}

# =============================================================================
# Entry
# =============================================================================

switch -- $part {
    slow - fast {timing $results [need FLOW_SDC]}
    layout      {layout $results}
    default     {error "measure: unknown part \"$part\""}
}
