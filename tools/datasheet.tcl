# =============================================================================
# datasheet.tcl   Datasheet tables from sign-off values
# =============================================================================
#
# Usage: tclsh tools/datasheet.tcl -run TEXT -out FILE.rst
#            -limits "TOML ..." -values "CSV ..."
#            ?-sweeps "LOG ..." -kvco FILE.rst ?-sweep-run TEXT?? ?-readme README.md?
# Writes the electrical characteristics (every [[spec]] row of the limits
# files with its worst value at each corner) and, from the sweep logs that
# make plots keeps in build/plots, the Kvco table. Any row without a value,
# any value of no row and any unreadable line is an error. With -readme, the
# summary table between the README's results markers is replaced.

namespace eval datasheet {
    variable corners {tt ss ff}

    # row -> list of {value where}, over every values file read
    variable places {}
}

proc datasheet::fail {message} {
    return -code error -level 2 -errorcode {DATASHEET} "datasheet: $message"
}

proc datasheet::read_file {path} {
    if {![file isfile $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# =============================================================================
# Limits
# =============================================================================

# The [[spec]] tables of TOML text, in order: a list of dicts with name,
# figure, unit, about and min and max where given, stretch 1 or 0. Only the
# plain "key = value" lines of those tables are read.
proc datasheet::specs {text} {
    set rows {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> table]} {
            if {$current ne {}} {
                lappend rows $current
            }
            set current [expr {$table eq "spec" ? [dict create stretch 0] : {}}]
            continue
        }
        if {$current eq {} || ![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$key in {name figure unit about}} {
            if {![regexp {^"(.*)"$} $value -> value]} {
                fail "the $key of a row is not a string: $line"
            }
            dict set current $key $value
        } elseif {$key in {min max}} {
            if {![string is double -strict $value]} {
                fail "the $key of a row is not a number: $line"
            }
            dict set current $key $value
        } elseif {$key eq "stretch"} {
            dict set current stretch [expr {$value eq "true"}]
        }
    }
    if {$current ne {}} {
        lappend rows $current
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                fail "a \[\[spec\]\] table has no $key"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            fail "row [dict get $row name] has no limit"
        }
    }
    return $rows
}

# =============================================================================
# Values
# =============================================================================

# values.csv of a run: dict row -> corner -> list of values
proc datasheet::values {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "values file with the header \"[lindex $lines 0]\""
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "values line \"$line\" has [llength $fields] fields"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            fail "values line \"$line\" has no number"
        }
        if {![regexp {^(tt|ss|ff)_} $where -> corner]} {
            fail "values line \"$line\" names no corner"
        }
        set list {}
        if {[dict exists $result $row $corner]} {
            set list [dict get $result $row $corner]
        }
        dict set result $row $corner [linsert $list end $value]
        variable places
        dict lappend places $row [list $value $where]
    }
    return $result
}

# worst of a row's values against its limit; with both limits, the range
proc datasheet::worst {spec values} {
    if {![llength $values]} {
        fail "row [dict get $spec name] has no value"
    }
    set low  [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return [list $low $high]
    }
    if {[dict exists $spec min]} {
        return [list $low]
    }
    return [list $high]
}

proc datasheet::number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} {
        return 0
    }
    if {$magnitude >= 100} {
        return [format %.1f $value]
    }
    if {$magnitude >= 10} {
        return [format %.2f $value]
    }
    if {$magnitude >= 1} {
        return [format %.3f $value]
    }
    return [format %.4f $value]
}

proc datasheet::limit {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    return [join $parts ", "]
}

# where a figure comes from, by its bench
proc datasheet::source {figure} {
    switch -glob -- $figure {
        model.*     { return "model, fitted at the corner" }
        logic.*     { return "RTL, Icarus" }
        flow.*      { return "routed counter, OpenSTA" }
        core.*      { return "extracted core alone" }
        bias.*      { return "extracted bias block alone" }
        varbias_*   { return "extracted varactor bias alone" }
        buffer.*    { return "extracted buffer alone" }
        detect.*    { return "extracted detector alone" }
        divide.*    { return "extracted prescaler alone" }
        tankload.*  { return "extraction of the block" }
        prescaler.* { return "extracted buffer and prescaler" }
        default     { return "extracted blocks" }
    }
}

# =============================================================================
# Tables
# =============================================================================

# RST grid table from a header and rows, each a list of cells
proc datasheet::grid {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule "+"
    set double "+"
    foreach width $widths {
        append rule [string repeat - [expr {$width + 2}]] +
        append double [string repeat = [expr {$width + 2}]] +
    }
    set lines [list $rule [line $header $widths] $double]
    foreach row $rows {
        lappend lines [line $row $widths] $rule
    }
    return [join $lines \n]
}

proc datasheet::line {cells widths} {
    set text "|"
    foreach cell $cells width $widths {
        append text " " [format "%-*s" $width $cell] " |"
    }
    return $text
}

proc datasheet::characteristics {specs values} {
    variable corners
    set rows {}
    set seen {}
    foreach spec $specs {
        set name [dict get $spec name]
        lappend seen $name
        if {![dict exists $values $name]} {
            fail "row $name has no value in the runs"
        }
        set cells [list $name [limit $spec]]
        foreach corner $corners {
            if {[dict exists $values $name $corner]} {
                set worst [worst $spec [dict get $values $name $corner]]
                lappend cells [join [lmap value $worst {number $value}] " to "]
            } else {
                lappend cells "-"
            }
        }
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set note [source [dict get $spec figure]]
        if {[dict get $spec stretch]} {
            append note ", stretch"
        }
        lappend cells $unit $note
        lappend rows $cells
    }
    foreach name [dict keys $values] {
        if {$name ni $seen} {
            fail "the runs hold values of $name, which no limits file has"
        }
    }
    return [grid {Row Limit tt ss ff Unit Source} $rows]
}

# =============================================================================
# Kvco
# =============================================================================

# post log of the sweep bench: dict band -> list of {vtune frequency_ghz}
proc datasheet::sweep {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^band ([0-3]): (.*) GHz at VTUNE (.*) V$} $line -> band frequencies tunes]} {
            continue
        }
        if {[llength $frequencies] != [llength $tunes] || [llength $tunes] < 3} {
            fail "sweep line \"$line\" pairs [llength $frequencies] frequencies with [llength $tunes] points"
        }
        set points {}
        foreach frequency $frequencies tune $tunes {
            if {![string is double -strict $frequency] || ![string is double -strict $tune]} {
                fail "sweep line \"$line\" holds a field that is not a number"
            }
            lappend points [list $tune $frequency]
        }
        dict set result $band $points
    }
    if {[dict size $result] != 4} {
        fail "the sweep log holds [dict size $result] bands, not 4"
    }
    return $result
}

# slope in MHz/V between the points that bracket the tune, from a sweep's
# points of one band
proc datasheet::kvco {points from to} {
    set low {}
    set high {}
    foreach point $points {
        lassign $point tune frequency
        if {abs($tune - $from) < 1e-6} {
            set low $frequency
        }
        if {abs($tune - $to) < 1e-6} {
            set high $frequency
        }
    }
    if {$low eq {} || $high eq {}} {
        fail "the sweep has no point at $from or $to V"
    }
    return [expr {($high - $low) * 1e3 / ($to - $from)}]
}

# corner and temperature of a sweep log kept by make plots, named as
# sweep_tt_027C_1v80_027C.post.log or sweep_ss_n40C_1v62_n40C.post.log
proc datasheet::sweep_name {path} {
    set pattern {^sweep_((?:tt|ss|ff)_n?[0-9]+C_[0-9]v[0-9]+)_(n?)([0-9]+)C\.post\.log$}
    if {![regexp $pattern [file tail $path] -> corner sign temp]} {
        fail "sweep log [file tail $path] is not named sweep_CORNER_TEMPC.post.log"
    }
    set temp [scan $temp %d]
    return [list $corner [expr {$sign eq "n" ? -$temp : $temp}]]
}

proc datasheet::kvco_table {logs} {
    set rows {}
    foreach log $logs {
        lassign [sweep_name $log] corner temp
        set bands [sweep [read_file $log]]
        dict for {band points} $bands {
            set slopes {}
            foreach {from to} {0.3 0.4 0.7 0.9 1.2 1.3} {
                lappend slopes [format %.0f [kvco $points $from $to]]
            }
            set all {}
            foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
                lappend all [expr {([lindex $b 1] - [lindex $a 1]) * 1e3 / ([lindex $b 0] - [lindex $a 0])}]
            }
            set ratio [expr {[tcl::mathfunc::max {*}$all] / [tcl::mathfunc::min {*}$all]}]
            lappend rows [list $corner "$temp C" $band {*}$slopes [format %.1f $ratio]]
        }
    }
    return [grid {Corner Temperature Band "0.3 to 0.4 V" "0.7 to 0.9 V" "1.2 to 1.3 V" "Largest to least"} $rows]
}

# Markdown summary for the README: each row's worst value over every corner,
# with where it was found
proc datasheet::summary {specs} {
    variable places
    set lines [list "| Row | Limit | Worst | Where | Source |" "|---|---|---|---|---|"]
    foreach spec $specs {
        set name [dict get $spec name]
        if {![dict exists $places $name]} {
            fail "row $name has no value in the runs"
        }
        set pairs [dict get $places $name]
        set values [lmap pair $pairs {lindex $pair 0}]
        set worst [worst $spec $values]
        set where {}
        foreach pair $pairs {
            if {[lindex $pair 0] == [lindex $worst end] && $where eq {}} {
                set where [lindex $pair 1]
            }
        }
        # benches that no transistor corner bears on
        if {[string match {logic.*} [dict get $spec figure]] || [string match {flow.*} [dict get $spec figure]]} {
            set where "no corner"
        }
        set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
        set note [source [dict get $spec figure]]
        if {[dict get $spec stretch]} {
            append note ", stretch"
        }
        set figure [join [lmap value $worst {number $value}] " to "]
        lappend lines "| $name | [limit $spec]$unit | $figure$unit | $where | $note |"
    }
    return [join $lines \n]
}

# replaces the lines between the README's two markers
proc datasheet::splice {text table} {
    set begin {<!-- results begin: generated by tools/datasheet.tcl -->}
    set end   {<!-- results end -->}
    set first [string first $begin $text]
    set last  [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "the README has no results markers"
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$table\n[string range $text $last end]"
}

# =============================================================================
# Main
# =============================================================================

proc datasheet::main {arguments} {
    set options [dict create -run "" -out "" -limits "" -values "" -sweeps "" -kvco "" \
                     -sweep-run "the sweep runs of make plots" -readme ""]
    if {[llength $arguments] % 2} {
        fail "options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            fail "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {-run -out -limits -values} {
        if {[dict get $options $key] eq ""} {
            fail "$key is required"
        }
    }
    if {([dict get $options -sweeps] eq "") != ([dict get $options -kvco] eq "")} {
        fail "-sweeps and -kvco go together"
    }
    set specs {}
    foreach path [dict get $options -limits] {
        lappend specs {*}[specs [read_file $path]]
    }
    set raw {}
    foreach path [dict get $options -values] {
        set raw [dict merge $raw [values [read_file $path]]]
    }
    set banner ".. Generated by tools/datasheet.tcl from [dict get $options -run]; do not edit.\n\n"
    write [dict get $options -out] "$banner[characteristics $specs $raw]\n"
    if {[dict get $options -sweeps] ne ""} {
        set header ".. Generated by tools/datasheet.tcl from [dict get $options -sweep-run]; do not edit.\n\n"
        write [dict get $options -kvco] "$header[kvco_table [dict get $options -sweeps]]\n"
    }
    if {[dict get $options -readme] ne ""} {
        set path [dict get $options -readme]
        write $path [splice [read_file $path] "[summary $specs]\n\nFrom [dict get $options -run]."]
    }
}

proc datasheet::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
