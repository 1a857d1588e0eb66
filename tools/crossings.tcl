# =============================================================================
# crossings.tcl   Block benches at the crossings of the ranges
# =============================================================================
#
# Usage: tclsh tools/crossings.tcl ?-processes "tt ss ff"? ?-workers 3?
#                                  ?-folder build/crossings? ?-signoff signoff?
#                                  ?-benches "bands amplitude"?
#
# The verdicts in build/crossings/crossings.md are those that signoff sim
# prints for the rows. A run that prints no figure is a failure, and any
# failure ends the script with a non-zero status.

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder build/crossings
    variable include signoff/irivco.toml

    variable passives     {high low}
    variable supplies     {1.62 1.98}
    variable temperatures {-40 125}

    # the prescaler row's input frequencies, one run each
    variable inputs {1.7e9 2.0e9 2.3e9}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# =============================================================================
# Crossings
# =============================================================================

proc crossings::corner_name {process passive vdd} {
    return "${process}_${passive}_[string map {. v} [format %.2f $vdd]]"
}

# Every process with each passive corner and each supply end
proc crossings::corners {processes} {
    variable passives
    variable supplies
    if {![llength $processes]} {
        error "crossings: no process given"
    }
    set corners {}
    foreach process $processes {
        if {$process ni {tt ss ff sf fs}} {
            error "crossings: process is one of tt ss ff sf fs, not \"$process\""
        }
        foreach passive $passives {
            foreach vdd $supplies {
                lappend corners [dict create name [corner_name $process $passive $vdd] \
                    process $process passive $passive vdd $vdd]
            }
        }
    }
    return $corners
}

proc crossings::job {bench process passive vdd temp {point {}}} {
    return [dict create bench $bench corner [corner_name $process $passive $vdd] \
        temp $temp point $point]
}

# Every crossing of the processes at both temperature ends
proc crossings::sweep {bench processes} {
    variable passives
    variable supplies
    variable temperatures
    set jobs {}
    foreach process $processes {
        foreach passive $passives {
            foreach vdd $supplies {
                foreach temp $temperatures {
                    lappend jobs [job $bench $process $passive $vdd $temp]
                }
            }
        }
    }
    return $jobs
}

# Runs in the order of their weight: the bands of tt, ss and ff first, then
# the amplitude at ss and tt, the other blocks at ff, 1.62 V, 125 C, pushing,
# and last the bands of sf and fs and the amplitude at ff.
proc crossings::jobs {processes} {
    variable passives
    variable inputs
    corners $processes
    set main [lmap process {tt ss ff} {expr {$process in $processes ? $process : [continue]}}]
    set other [lmap process $processes {expr {$process ni {tt ss ff} ? $process : [continue]}}]

    set jobs [sweep bands $main]
    lappend jobs {*}[sweep amplitude [lmap process {ss tt} {expr {$process in $processes ? $process : [continue]}}]]

    if {"ff" in $processes} {
        foreach bench {testmode tuneport startup prescaler peakdet stress dcop cv} {
            foreach passive $passives {
                if {$bench eq "prescaler"} {
                    foreach fin $inputs {
                        lappend jobs [job $bench ff $passive 1.62 125 [list fin $fin]]
                    }
                } else {
                    lappend jobs [job $bench ff $passive 1.62 125]
                }
            }
        }
    }

    # pushing sweeps its own supply, so one run at 27 C serves both ends
    foreach process $processes {
        foreach passive $passives {
            lappend jobs [job pushing $process $passive 1.62 27]
        }
    }

    lappend jobs {*}[sweep bands $other]
    if {"ff" in $processes} {
        lappend jobs {*}[sweep amplitude ff]
    }
    return $jobs
}

# The jobs of the named benches only; a name that no job has fails
proc crossings::select {jobs benches} {
    set known [lsort -unique [lmap job $jobs {dict get $job bench}]]
    foreach bench $benches {
        if {$bench ni $known} {
            error "crossings: no crossing runs the bench \"$bench\""
        }
    }
    return [lmap job $jobs {expr {[dict get $job bench] in $benches ? $job : [continue]}}]
}

proc crossings::label {job} {
    set temp [dict get $job temp]
    if {$temp < 0} {
        set degrees [format n%02d [expr {-$temp}]]
    } else {
        set degrees [format %03d $temp]
    }
    set label "[dict get $job bench]_[dict get $job corner]_${degrees}C"
    foreach {name value} [dict get $job point] {
        append label "_$name$value"
    }
    return $label
}

# =============================================================================
# Configuration
# =============================================================================

# The [[spec]] rows of a configuration and of every file that it includes,
# as a dict of row name to its keys (figure, min, max, unit, samples).
proc crossings::rows {path {root .}} {
    variable number
    if {[catch {open [file join $root $path] r} channel]} {
        error "crossings: cannot read the configuration $path"
    }
    set text [read $channel]
    close $channel

    set rows {}
    set includes {}
    set section {}
    set row {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[\[?\s*([\w.]+)\s*\]\]?} $line -> name]} {
            if {[dict size $row]} {
                set rows [store $rows $row $path]
            }
            set section $name
            set row [expr {$name eq "spec" ? [dict create path $path] : {}}]
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            continue
        }
        if {$section eq "" && $key eq "include"} {
            lappend includes {*}[regexp -all -inline {"[^"]*"} $value]
        } elseif {$section eq "spec" && $key in {name figure min max unit samples}} {
            if {[regexp {^"([^"]*)"} $value -> string]} {
                dict set row $key $string
            } elseif {[regexp {^(\S+)\s*(#.*)?$} $value -> word] && [regexp $number $word]} {
                dict set row $key $word
            } else {
                error "crossings: $path: $key of a row is neither a string nor a number: $value"
            }
        }
    }
    if {[dict size $row]} {
        set rows [store $rows $row $path]
    }

    foreach included $includes {
        dict for {name keys} [rows [string trim $included \"] $root] {
            if {[dict exists $rows $name]} {
                error "crossings: row $name is written twice"
            }
            dict set rows $name $keys
        }
    }
    return $rows
}

proc crossings::store {rows row path} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "crossings: $path holds a row without $key"
        }
    }
    set name [dict get $row name]
    if {[dict exists $rows $name]} {
        error "crossings: row $name is written twice"
    }
    dict unset row name
    dict set rows $name $row
    return $rows
}

# Rows with mismatch samples are left out by --samples 0, so each gets a
# nominal twin with the same figure and limits.
proc crossings::twins {rows} {
    set twins {}
    dict for {name keys} $rows {
        if {![dict exists $keys samples]} {
            continue
        }
        set twin [dict create figure [dict get $keys figure]]
        foreach key {min max unit} {
            if {[dict exists $keys $key]} {
                dict set twin $key [dict get $keys $key]
            }
        }
        dict set twins ${name}_nominal $twin
    }
    return $twins
}

proc crossings::config {corners twins} {
    variable include
    set lines [list \
        "# [string repeat = 77]" \
        "# crossings.toml   Crossings of process, passives and supply" \
        "# [string repeat = 77]" \
        "#" \
        "# Written by tools/crossings.tcl and run outside CI, never signed off." \
        "" \
        "include = \"$include\""]

    lappend lines "" "# [string repeat = 77]" "# Corners" "# [string repeat = 77]"
    foreach corner $corners {
        dict with corner {}
        lappend lines "" "\[\[corner\]\]" \
            [format "%-7s = \"%s\"" name $name] \
            [format "%-7s = \"%s\"" process $process] \
            [format "%-7s = %s" vdd $vdd] \
            [format "%-7s = %s" temp 27] \
            [format "%-7s = \"%s\"" res $passive] \
            [format "%-7s = \"%s\"" cap $passive]
    }

    if {[dict size $twins]} {
        lappend lines "" "# [string repeat = 77]" "# Rows without mismatch" "# [string repeat = 77]"
    }
    dict for {name keys} $twins {
        lappend lines "" "\[\[spec\]\]" [format "%-6s = \"%s\"" name $name] \
            [format "%-6s = \"%s\"" figure [dict get $keys figure]]
        foreach key {min max} {
            if {[dict exists $keys $key]} {
                lappend lines [format "%-6s = %s" $key [dict get $keys $key]]
            }
        }
        if {[dict exists $keys unit]} {
            lappend lines [format "%-6s = \"%s\"" unit [dict get $keys unit]]
        }
        lappend lines [format "%-6s = \"%s\"" about \
            "the limits of row [string range $name 0 end-8], nominal, at the crossings"]
    }
    return "[join $lines \n]\n"
}

# =============================================================================
# Output of signoff sim
# =============================================================================

# Reads the output of one run of one bench at one point. Returns a dict:
# figures (name value ...), conditions (name value ...) and rows, a list of
# dicts of name, status, value, unit and limit.
proc crossings::parse {path bench} {
    variable number
    if {[catch {open $path r} channel]} {
        error "crossings: cannot read the run's output $path"
    }
    set text [read $channel]
    close $channel

    set figures {}
    set conditions {}
    set rows {}
    set seen 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [string match "Not a sign-off. *" $line]} {
            continue
        }
        if {[string match "SIGNOFF ERROR*" $line]} {
            error "crossings: $path: $line"
        }

        # row verdicts
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> name status detail]} {
            if {![regexp {^(\S+)(?: (.*?))? \(([^()]*)\) at (\S.*)$} $detail -> value unit limit]
                    || ![regexp $number $value]} {
                error "crossings: $path: row $name has no value and limit: \"$detail\""
            }
            lappend rows [dict create name $name status $status value $value \
                unit $unit limit $limit]
            continue
        }

        # figures of the bench
        if {![regexp {^(\S+) (\S+)((?: [^ :=]+=[^ :]+)*): (.*)$} $line -> name corner where summary]} {
            error "crossings: $path: unparsed line \"$line\""
        }
        if {$name ne $bench} {
            error "crossings: $path: figures of bench $name, not $bench"
        }
        if {$seen} {
            error "crossings: $path: two lines of figures"
        }
        set seen 1
        foreach condition [regexp -all -inline {\S+} $where] {
            lassign [split $condition =] key value
            dict set conditions $key $value
        }
        foreach pair [split $summary ,] {
            set pair [string trim $pair]
            if {![regexp {^(\w+)=(\S+)$} $pair -> figure value] || ![regexp $number $value]} {
                error "crossings: $path: no figures: \"$summary\""
            }
            dict set figures $figure $value
        }
    }
    if {!$seen} {
        error "crossings: $path printed no figures"
    }
    return [dict create figures $figures conditions $conditions rows $rows]
}

# =============================================================================
# Table
# =============================================================================

proc crossings::degrees {temp} {
    return "[format %g $temp] C"
}

proc crossings::point {job} {
    return [join [lmap {name value} [dict get $job point] {string cat $name " " $value}] ", "]
}

# results: list of dicts of job and either outcome (from parse) or failure.
# rows: dict of row name to keys, from crossings::rows and twins.
proc crossings::table {results rows} {
    set lines {}
    set misses {}
    set failures {}
    lappend lines \
        "| Bench | Crossing | Temperature | Point | Figure | Value | Row | Limit | Verdict |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach result $results {
        set job [dict get $result job]
        dict with job {}
        set where [list $bench $corner [degrees $temp] [point $job]]
        if {[dict exists $result failure]} {
            lappend lines "| [join $where { | }] | | failed | | | |"
            lappend failures "[join [lrange $where 0 1] {, }], [lindex $where 2][expr {$point eq {} ? {} : ", [lindex $where 3]"}]: [dict get $result failure]"
            continue
        }
        set outcome [dict get $result outcome]
        set printed {}
        foreach row [dict get $outcome rows] {
            dict set printed [dict get $row name] $row
        }
        dict for {figure value} [dict get $outcome figures] {
            set names {}
            set limits {}
            set verdicts {}
            dict for {name keys} $rows {
                if {[dict get $keys figure] ne "$bench.$figure" || ![dict exists $printed $name]} {
                    continue
                }
                set row [dict get $printed $name]
                lappend names $name
                lappend limits [dict get $row limit]
                lappend verdicts [dict get $row status]
                if {[string match missed* [dict get $row status]]} {
                    lappend misses [list $name $bench $corner [degrees $temp] [point $job] \
                        [string trim "[dict get $row value] [dict get $row unit]"] [dict get $row limit]]
                }
            }
            lappend lines "| [join $where { | }] | $figure | $value | [join $names {, }] | [join $limits {; }] | [join $verdicts {, }] |"
        }
    }

    lappend lines "" "## Misses" ""
    if {![llength $misses]} {
        lappend lines "No row was missed."
    } else {
        lappend lines "| Row | Bench | Crossing | Temperature | Point | Figure | Limit |" "|---|---|---|---|---|---|---|"
        foreach miss $misses {
            lappend lines "| [join $miss { | }] |"
        }
    }
    lappend lines "" "## Failed runs" ""
    if {![llength $failures]} {
        lappend lines "Every run gave its figures."
    } else {
        foreach failure $failures {
            lappend lines "- $failure"
        }
    }
    return [dict create text "[join $lines \n]\n" misses [llength $misses] failures [llength $failures]]
}

# =============================================================================
# Worker pool
# =============================================================================

# Each run is one bench at one corner and one point, with -j 1, so that it
# holds exactly one ngspice and the pool bounds the simulations.
proc crossings::command {signoff config job out} {
    set command [list $signoff sim $config [dict get $job bench] \
        --corner [dict get $job corner] --at temp=[dict get $job temp]]
    foreach {name value} [dict get $job point] {
        lappend command --at $name=$value
    }
    lappend command --samples 0 -j 1 --out $out
    return $command
}

proc crossings::start {index} {
    variable state
    set job [lindex $state(jobs) $index]
    set label [label $job]
    set log [file join $state(runs) $label.log]
    set command [command $state(signoff) $state(config) $job [file join $state(runs) $label]]
    incr state(active)
    if {[catch {open |[list {*}$command 2>@1] r} channel]} {
        after idle [list crossings::record $index $log "crossings: cannot start signoff: $channel"]
        return
    }
    fconfigure $channel -blocking 0
    set state(output,$index) ""
    fileevent $channel readable [list crossings::collect $index $channel $log]
}

proc crossings::collect {index channel log} {
    variable state
    append state(output,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set file [open $log w]
    puts -nonewline $file $state(output,$index)
    close $file
    unset state(output,$index)
    record $index $log
}

# The exit status of signoff sim is not read, since a missed row also ends
# it non-zero. Only the printed figures decide whether a run failed.
proc crossings::record {index log {failure {}}} {
    variable state
    set job [lindex $state(jobs) $index]
    if {$failure eq "" && [catch {parse $log [dict get $job bench]} failure] == 0} {
        set outcome $failure
        set result [dict create job $job outcome $outcome]
        set word [join [lmap {name value} [dict get $outcome figures] {string cat $name = $value}] ", "]
    } else {
        if {[string first $log $failure] < 0} {
            append failure " (log $log)"
        }
        set result [dict create job $job failure $failure]
        set word "failed: $failure"
    }
    dict set state(results) $index $result
    incr state(done)
    puts [format "\[%d/%d\] %s: %s" $state(done) [llength $state(jobs)] [label $job] $word]

    incr state(active) -1
    if {$state(next) < [llength $state(jobs)]} {
        start $state(next)
        incr state(next)
    } elseif {!$state(active)} {
        set state(finished) 1
    }
}

proc crossings::pool {jobs workers signoff config runs} {
    variable state
    array unset state
    array set state [list jobs $jobs signoff $signoff config $config runs $runs \
        active 0 done 0 next 0 results {} finished 0]
    if {![llength $jobs]} {
        return {}
    }
    while {$state(next) < [llength $jobs] && $state(active) < $workers} {
        start $state(next)
        incr state(next)
    }
    vwait ::crossings::state(finished)
    return [lmap index [lsort -integer [dict keys $state(results)]] {dict get $state(results) $index}]
}

# =============================================================================
# Command line
# =============================================================================

proc crossings::arguments {arguments} {
    variable folder
    set options [dict create processes {tt ss ff} workers 3 signoff signoff folder $folder benches {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option ni {-processes -workers -folder -signoff -benches}} {
            error "crossings: unknown option \"$option\""
        }
        if {![llength $arguments]} {
            error "crossings: option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options [string range $option 1 end] $value
    }
    set workers [dict get $options workers]
    if {![string is integer -strict $workers] || $workers < 1 || $workers > 3} {
        error "crossings: workers is 1 to 3, not \"$workers\""
    }
    return $options
}

proc crossings::main {arguments} {
    variable root
    variable include
    set options [arguments $arguments]
    set folder [dict get $options folder]
    cd $root

    set corners [corners [dict get $options processes]]
    set jobs [jobs [dict get $options processes]]
    if {[llength [dict get $options benches]]} {
        set jobs [select $jobs [dict get $options benches]]
    }
    set rows [rows $include]
    set twins [twins $rows]
    set rows [dict merge $rows $twins]

    set runs [file join $folder runs]
    file delete -force $runs
    file mkdir $runs
    set config [file join $folder crossings.toml]
    set file [open $config w]
    puts -nonewline $file [config $corners $twins]
    close $file

    set commit [exec git rev-parse --short HEAD]
    set changed [expr {[exec git status --porcelain --untracked-files=no -- spice benches signoff tools] ne ""}]
    puts "crossings: [llength $jobs] runs at commit $commit, [dict get $options workers] at once"
    set results [pool $jobs [dict get $options workers] [dict get $options signoff] $config $runs]

    set table [table $results $rows]
    set heading [list "# Crossings of the specification's ranges" "" \
        "Commit $commit[expr {$changed ? " with local changes to spice, benches, signoff or tools" : ""}],\
        processes [dict get $options processes], [llength $jobs] runs of `signoff sim`,\
        one bench at one corner and one temperature each. Rows are judged by\
        signoff. Crossings are named process, passives (res and cap) and supply." ""]
    set file [open [file join $folder crossings.md] w]
    puts -nonewline $file "[join $heading \n]\n[dict get $table text]"
    close $file

    puts "crossings: [llength $results] runs, [dict get $table failures] failed,\
        [dict get $table misses] rows missed; table in [file join $folder crossings.md]"
    if {[dict get $table failures]} {
        error "crossings: [dict get $table failures] runs gave no figures"
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
