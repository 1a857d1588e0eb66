# =============================================================================
# plots.tcl   Datasheet plots from sign-off runs
# =============================================================================

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval plots {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/irivco.toml

    variable runs {tt_027C_1v80:27 ss_n40C_1v62:-40 ss_n40C_1v62:125
                   ff_125C_1v98:-40 ff_125C_1v98:125}
    variable bands {0 1 2 3}

    # start-up cases of the bench, both at the typical corner
    variable startup_corner tt_027C_1v80
    variable startup_temp   27
    variable cases          {b3_vt0.3 b0_vt1.3}

    # specification window of the tank frequency, GHz
    variable window {1.85 2.15}

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc plots::fail {message} {
    return -code error -level 2 -errorcode {PLOTS} "plots: $message"
}

proc plots::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plots::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# =============================================================================
# Runs
# =============================================================================

proc plots::degrees {temp} {
    if {$temp < 0} {
        return [format n%02dC [expr {-$temp}]]
    }
    return [format %03dC $temp]
}

# A run is given as CORNER:TEMP. Returns a dict of bench, corner, temp and
# label, the stem of its files in the plot folder.
proc plots::run {bench text} {
    if {![regexp {^([A-Za-z0-9_]+):(-?[0-9]+)$} $text -> corner temp]} {
        fail "a run is CORNER:TEMP, such as ss_n40C_1v62:-40, not \"$text\""
    }
    return [dict create bench $bench corner $corner temp $temp \
        label ${bench}_${corner}_[degrees $temp]]
}

proc plots::runs {bench texts} {
    set runs {}
    set labels {}
    foreach text $texts {
        set run [run $bench $text]
        if {[dict get $run label] in $labels} {
            fail "run $text is given twice"
        }
        lappend labels [dict get $run label]
        lappend runs $run
    }
    if {![llength $runs]} {
        fail "no run given"
    }
    return $runs
}

# Key of a run, such as "ss -40 C"
proc plots::short {run} {
    return "[lindex [split [dict get $run corner] _] 0] [dict get $run temp] C"
}

# =============================================================================
# Stamps
# =============================================================================

# Commit and date of a run. The plots of an earlier run are left out of the
# state of the tree, since redrawing them must not mark the next run changed.
proc plots::stamp {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changes [exec git -C $root status --porcelain -- . ":(exclude)doc/plot_*.png"]
    if {$changes ne ""} {
        append commit +changes
    }
    return [list $commit [clock format [clock seconds] -format %Y-%m-%d]]
}

proc plots::read_stamp {path} {
    set text [string trim [slurp $path]]
    if {![regexp {^commit ([0-9a-f]{7,40}(?:\+changes)?)\ndate ([0-9]{4}-[0-9]{2}-[0-9]{2})$} \
            $text -> commit date]} {
        fail "$path is not a stamp of commit and date"
    }
    return [list $commit $date]
}

# =============================================================================
# Simulation
# =============================================================================

# Runs one bench at one corner and copies the post's log and the named files
# of the run folder into the plot folder, with the stamp of the run. A run
# that ends non-zero fails, a missed row included.
proc plots::simulate {signoff folder run files} {
    variable root
    variable config
    dict with run {}
    set stem [file join $folder $label]
    foreach old [glob -nocomplain $stem.*] {
        file delete $old
    }
    lassign [stamp] commit date

    puts "plots: $bench at $corner, $temp C"
    set command [list $signoff sim $config $bench --corner $corner --at temp=$temp]
    if {[catch {exec {*}$command >& $stem.out} message]} {
        fail "$bench at $corner, $temp C failed ([lindex [split $message \n] end]), log $stem.out"
    }

    # signoff empties the bench's folder first, so it holds this run alone
    set runs [glob -nocomplain -type d [file join $root build signoff irivco.sim.$bench spec $bench *]]
    if {[llength $runs] != 1} {
        fail "$bench at $corner, $temp C left [llength $runs] run folders, not one"
    }
    set source [lindex $runs 0]

    # the titles name the extracted core, so the run must have used it
    if {![regexp -line {^\* vco_core, extracted} [slurp [file join $source cells.spice]]]} {
        fail "$bench at $corner, $temp C did not simulate the extracted core ($source)"
    }

    foreach name [list post.log {*}$files] {
        set path [file join $source $name]
        if {![file isfile $path]} {
            fail "$bench at $corner, $temp C wrote no $name"
        }
        file copy -force $path $stem.$name
    }
    spill $stem.run "commit $commit\ndate $date\n"
    puts "plots: [lindex [split [slurp $stem.out] \n] 0]"
}

# The kept files of a run, which must all be there
proc plots::kept {folder run files} {
    set stem [file join $folder [dict get $run label]]
    foreach name [list run post.log {*}$files] {
        if {![file isfile $stem.$name]} {
            fail "$stem.$name is missing; run without reuse to simulate it"
        }
    }
    return $stem
}

# =============================================================================
# Post logs
# =============================================================================

# Log of the sweep bench's post. Returns a dict of band to a list of
# {vtune frequency} in V and GHz, in the order printed. Lines of figures and
# the note of the smallest step pass; any other line fails.
proc plots::sweep_log {path {bands {0 1 2 3}}} {
    variable number
    set sweep {}
    set tunes {}
    set count 0
    foreach line [split [slurp $path] \n] {
        incr count
        set line [string trim $line]
        if {$line eq ""
                || [regexp {^[a-z_]+ = (\S+)$} $line]
                || [regexp {^smallest step slope at \S+$} $line]} {
            continue
        }
        if {![regexp {^band ([0-9]+): (.*) GHz at VTUNE (.*) V$} $line -> band frequencies at]} {
            fail "$path, line $count: unparsed \"$line\""
        }
        if {[dict exists $sweep $band]} {
            fail "$path: band $band is given twice"
        }
        set frequencies [regexp -all -inline {\S+} $frequencies]
        set at [regexp -all -inline {\S+} $at]
        foreach value [concat $frequencies $at] {
            if {![regexp $number $value]} {
                fail "$path, line $count: \"$value\" is not a number"
            }
        }
        if {[llength $frequencies] != [llength $at] || [llength $at] < 2} {
            fail "$path, line $count: [llength $frequencies] frequencies at [llength $at] VTUNE points"
        }
        if {$tunes eq ""} {
            set tunes $at
        } elseif {$at ne $tunes} {
            fail "$path, line $count: band $band is swept at other VTUNE points"
        }
        dict set sweep $band [lmap vtune $at frequency $frequencies {list $vtune $frequency}]
    }
    foreach band $bands {
        if {![dict exists $sweep $band]} {
            fail "$path has no band $band"
        }
    }
    if {[dict size $sweep] != [llength $bands]} {
        fail "$path holds bands [dict keys $sweep], not $bands"
    }
    return $sweep
}

# Log of the start-up bench's post. Returns a dict of case to t90 in ns.
proc plots::startup_log {path cases} {
    variable number
    set times {}
    set count 0
    foreach line [split [slurp $path] \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [regexp {^[a-z0-9_]+ = (\S+)$} $line]} {
            continue
        }
        if {![regexp {^(\S+): (\S+) ns$} $line -> case value] || ![regexp $number $value]} {
            fail "$path, line $count: unparsed \"$line\""
        }
        dict set times $case $value
    }
    foreach case $cases {
        if {![dict exists $times $case]} {
            fail "$path has no start-up time of $case"
        }
    }
    return $times
}

# =============================================================================
# Kvco
# =============================================================================

# points: list of {vtune frequency} in V and GHz, in any order. Returns the
# slope between neighbours in MHz/V at each midpoint, as {vtune slope}.
proc plots::kvco {points} {
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        fail "Kvco needs two VTUNE points or more"
    }
    set slopes {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a v0 f0
        lassign $b v1 f1
        if {$v1 == $v0} {
            fail "two points at VTUNE $v0 V"
        }
        lappend slopes [list [format %.3g [expr {($v0 + $v1) / 2.0}]] \
            [expr {1000.0 * ($f1 - $f0) / ($v1 - $v0)}]]
    }
    return $slopes
}

# =============================================================================
# Tables
# =============================================================================

# sweeps: list of {run sweep}. Writes tuning.csv and kvco.csv and one data
# file a run for each, with a gnuplot index a band.
proc plots::tables {folder sweeps} {
    set tuning [list "band,corner,temp_c,vtune_v,frequency_ghz"]
    set kvco [list "band,corner,temp_c,vtune_mid_v,kvco_mhz_per_v"]
    foreach pair $sweeps {
        lassign $pair run sweep
        set corner [dict get $run corner]
        set temp [dict get $run temp]
        set tuning_data {}
        set kvco_data {}
        foreach band [lsort -integer [dict keys $sweep]] {
            set points [dict get $sweep $band]
            lappend tuning_data "# band $band" {*}[lmap point $points {join $point " "}] "" ""
            lappend kvco_data "# band $band"
            foreach point $points {
                lappend tuning [join [list $band $corner $temp {*}$point] ,]
            }
            foreach slope [kvco $points] {
                lassign $slope vtune value
                lappend kvco [format "%d,%s,%s,%s,%.0f" $band $corner $temp $vtune $value]
                lappend kvco_data [format "%s %.0f" $vtune $value]
            }
            lappend kvco_data "" ""
        }
        spill [file join $folder tuning_[dict get $run label].dat] "[join $tuning_data \n]\n"
        spill [file join $folder kvco_[dict get $run label].dat] "[join $kvco_data \n]\n"
    }
    spill [file join $folder tuning.csv] "[join $tuning \n]\n"
    spill [file join $folder kvco.csv] "[join $kvco \n]\n"
}

# Least and greatest of each bin of the given width, in time order, so that
# a long oscillation keeps its envelope with few points.
proc plots::decimate {signal width from to} {
    lassign $signal times values
    set points {}
    set bin {}
    foreach t $times v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        set index [expr {int(($t - $from) / $width)}]
        if {$bin ne "" && $index != $bin} {
            lappend points {*}[order $low $high]
            set bin {}
        }
        if {$bin eq ""} {
            set bin $index
            set low [list $t $v]
            set high [list $t $v]
        } elseif {$v < [lindex $low 1]} {
            set low [list $t $v]
        } elseif {$v > [lindex $high 1]} {
            set high [list $t $v]
        }
    }
    if {$bin ne ""} {
        lappend points {*}[order $low $high]
    }
    if {[llength $points] < 2} {
        fail "no samples between $from and $to s"
    }
    return $points
}

proc plots::order {low high} {
    if {$low eq $high} {
        return [list $low]
    }
    return [lsort -real -index 0 [list $low $high]]
}

# =============================================================================
# Captions
# =============================================================================

proc plots::series {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# "tt_027C_1v80 at 27 C, ss_n40C_1v62 at -40 and 125 C"
proc plots::corners {runs} {
    set temps {}
    foreach run $runs {
        dict lappend temps [dict get $run corner] [dict get $run temp]
    }
    return [join [lmap {corner list} $temps {string cat "$corner at " [series $list] " C"}] ", "]
}

# stamps: list of {commit date}, one a run
# Runs of one day are named by their commits and the day once, so that the
# caption fits the plot's width.
proc plots::caption {bench runs stamps} {
    set stamps [lsort -unique $stamps]
    set word [expr {[llength $stamps] > 1 ? "runs" : "run"}]
    set days [lsort -unique [lmap stamp $stamps {lindex $stamp 1}]]
    if {[llength $days] == 1} {
        set commits [lmap stamp $stamps {lindex $stamp 0}]
        return "$bench bench, extracted core, $word [join $commits {, }] of [lindex $days 0]"
    }
    return "$bench bench, extracted core, $word [join [lmap stamp $stamps {join $stamp " "}] {, }]"
}

# =============================================================================
# Gnuplot
# =============================================================================

proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# Colour by process and dash by temperature, hot dashed
proc plots::style {run} {
    set colours {tt #000000 ss #1f4fbf ff #c0392b sf #2e8b57 fs #8e44ad}
    set process [lindex [split [dict get $run corner] _] 0]
    set colour [expr {[dict exists $colours $process] ? [dict get $colours $process] : "#7f7f7f"}]
    set dash [expr {[dict get $run temp] > 27 ? 2 : 1}]
    return "lc rgb \"$colour\" dt $dash lw 1.5 pt 7 ps 0.35"
}

proc plots::header {png title caption} {
    return [list \
        "set terminal pngcairo size 640,420 font \"DejaVu Sans,8\" noenhanced" \
        "set output [quote $png]" \
        "set multiplot title [quote "$title\n$caption"] font \",9\"" \
        "set grid lc rgb \"#dddddd\""]
}

# Four panels, a band each, and a strip below them for the key. place: the
# corner of the panels left free by the curves, for the band's name. lines:
# levels drawn in every panel, each {value style title}.
proc plots::panels {png title caption ylabel range runs prefix place lines} {
    variable bands
    set script [header $png $title $caption]
    lappend script \
        "set xrange \[0.25:1.35\]" \
        "set xtics 0.3, 0.2, 1.3" \
        "set yrange \[[join $range :]\]" \
        "set label 101 [quote $ylabel] at screen 0.025, 0.51 center rotate by 90" \
        "set label 102 \"VTUNE (V)\" at screen 0.55, 0.1 center" \
        "unset key"
    set position [dict get {top-left {0.03, 0.88 left} top-right {0.97, 0.88 right}} $place]

    # panel edges in screen units
    set columns {{0.09 0.525} {0.545 0.98}}
    set rows    {{0.53 0.85} {0.17 0.49}}
    foreach band $bands {
        lassign [lindex $columns [expr {$band % 2}]] left right
        lassign [lindex $rows [expr {$band / 2}]] bottom top
        lappend script "" "# band $band" \
            "set lmargin at screen $left" "set rmargin at screen $right" \
            "set bmargin at screen $bottom" "set tmargin at screen $top" \
            "set label 1 \"band $band\" at graph $position front" \
            "set format x [expr {$band / 2 ? {"%g"} : {""}}]" \
            "set format y [expr {$band % 2 ? {""} : {"%g"}}]"
        set elements {}
        foreach line $lines {
            lassign $line value style
            lappend elements "$value with lines $style notitle"
        }
        foreach run $runs {
            lappend elements "[quote ${prefix}_[dict get $run label].dat] index $band\
                using 1:2 with linespoints [style $run] notitle"
        }
        lappend script "plot [join $elements ", \\\n     "]"
        if {$band == [lindex $bands 0]} {
            lappend script "unset label 101" "unset label 102"
        }
    }

    # the key's strip holds the same styles on lines outside its range
    lappend script "" "# key" \
        "set lmargin at screen 0.02" "set rmargin at screen 0.98" \
        "set bmargin at screen 0" "set tmargin at screen 0.06" \
        "unset label 1" "unset border" "unset tics" "unset grid" \
        "set xrange \[0:1\]" "set yrange \[0:1\]"
    set elements {}
    foreach run $runs {
        lappend elements "2 with linespoints [style $run] title [quote [short $run]]"
    }
    foreach line $lines {
        lassign $line value style name
        if {$name ne ""} {
            lappend elements "2 with lines $style title [quote $name]"
        }
    }
    lappend script "set key center center horizontal maxcols [llength $elements] width -3 Left reverse samplen 2.5" \
        "plot [join $elements ", \\\n     "]" "" "unset multiplot"
    return "[join $script \n]\n"
}

# Range of the values, widened by a twentieth and rounded outward to the
# step. The margin alone never takes the range below zero.
proc plots::range {values step} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set margin [expr {($high - $low) / 20.0}]
    set bottom [expr {$step * floor(($low - $margin) / $step)}]
    if {$low >= 0 && $bottom < 0} {
        set bottom 0
    }
    return [list [format %.6g $bottom] [format %.6g [expr {$step * ceil(($high + $margin) / $step)}]]]
}

proc plots::startup_script {png caption cases times} {
    set script [header $png "Differential tank voltage at start-up" $caption]
    lappend script \
        "set xrange \[0:200\]" \
        "set ytics 0.5" \
        "set label 101 \"v(tankp) - v(tankn) (V)\" at screen 0.025, 0.49 center rotate by 90" \
        "set label 102 \"time from EN rising (ns)\" at screen 0.535, 0.035 center" \
        "unset key"
    set rows {{0.52 0.8} {0.12 0.4}}
    foreach case $cases row $rows {
        lassign $row bottom top
        if {![regexp {^b([0-9]+)_vt(\S+)$} $case -> band vtune]} {
            fail "start-up case $case is not named bBAND_vtVTUNE"
        }
        set t90 [dict get $times $case]
        lappend script "" "# $case" \
            "set lmargin at screen 0.1" "set rmargin at screen 0.97" \
            "set bmargin at screen $bottom" "set tmargin at screen $top" \
            "set title [quote "band $band, VTUNE $vtune V, t90 $t90 ns"] offset 0, -0.5" \
            "set arrow 1 from $t90, graph 0 to $t90, graph 1 nohead front dt 2 lw 1.2 lc rgb \"#c0392b\"" \
            "set label 1 \"t90\" at $t90, graph 0.85 offset -0.5, 0 right front tc rgb \"#c0392b\"" \
            "plot [quote startup_$case.dat] using 1:2 with lines lc rgb \"#1f4fbf\" lw 0.8"
        if {$case eq [lindex $cases 0]} {
            lappend script "unset label 101" "unset label 102"
        }
    }
    lappend script "" "unset multiplot"
    return "[join $script \n]\n"
}

# Runs a script in the plot folder. Gnuplot's warnings go to stderr, so any
# output there fails the plot as well as a non-zero status.
proc plots::draw {gnuplot folder name script png} {
    set path [file join $folder $name.gp]
    spill $path $script
    file delete $png
    set here [pwd]
    cd $folder
    set status [catch {exec $gnuplot $name.gp} message]
    cd $here
    if {$status} {
        file delete $png
        fail "gnuplot $path failed: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot $path wrote no $png"
    }
    puts "plots: wrote $png"
}

# =============================================================================
# Main
# =============================================================================

proc plots::arguments {arguments} {
    variable runs
    set options [dict create runs $runs reuse 0 folder build/plots doc doc \
        signoff signoff gnuplot gnuplot]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $key]} {
            fail "unknown option \"$option\", expected one of\
                  [join [lmap key [dict keys $options] {string cat - $key}] {, }]"
        }
        if {![llength $arguments]} {
            fail "option $option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {[dict get $options reuse] ni {0 1}} {
        fail "reuse is 0 or 1, not \"[dict get $options reuse]\""
    }
    return $options
}

proc plots::main {arguments} {
    variable root
    variable bands
    variable cases
    variable window
    variable startup_corner
    variable startup_temp
    set options [arguments $arguments]
    dict with options {}
    cd $root
    file mkdir $folder
    set folder [file normalize $folder]
    set doc [file normalize $doc]

    set sweeps [runs sweep $runs]
    set startup [run startup $startup_corner:$startup_temp]
    set waves [lmap case $cases {string cat startup_$case.txt}]

    # simulations, one after another
    if {!$reuse} {
        foreach run $sweeps {
            simulate $signoff $folder $run {}
        }
        simulate $signoff $folder $startup $waves
    }

    # A failed step must not leave plots of this run beside those of an
    # earlier one, so all outputs go first.
    set pngs [lmap name {tuning kvco startup} {file join $doc plot_$name.png}]
    lassign $pngs tuning_png kvco_png startup_png
    file delete {*}$pngs [file join $folder tuning.csv] [file join $folder kvco.csv]

    # sweep logs
    set data {}
    set stamps {}
    set values [list {*}$window]
    foreach run $sweeps {
        set stem [kept $folder $run {}]
        set sweep [sweep_log $stem.post.log $bands]
        lappend data [list $run $sweep]
        lappend stamps [read_stamp $stem.run]
        dict for {band points} $sweep {
            lappend values {*}[lmap point $points {lindex $point 1}]
        }
    }
    tables $folder $data
    set slopes {}
    foreach pair $data {
        dict for {band points} [lindex $pair 1] {
            lappend slopes {*}[lmap slope [kvco $points] {lindex $slope 1}]
        }
    }
    set caption "[corners $sweeps]\n[caption sweep $sweeps $stamps]"

    # tuning and Kvco
    set grey "lc rgb \"#7f7f7f\" dt 3 lw 1.2"
    set limits [list [list [lindex $window 0] $grey "spec window"] [list [lindex $window 1] $grey ""]]
    draw $gnuplot $folder tuning \
        [panels $tuning_png "Tank frequency against VTUNE" $caption \
            "tank frequency (GHz)" [range $values 0.05] $sweeps tuning top-left $limits] \
        $tuning_png
    draw $gnuplot $folder kvco \
        [panels $kvco_png "Kvco, slope between neighbouring VTUNE points" $caption \
            "Kvco (MHz/V)" [range [list 0 {*}$slopes] 50] $sweeps kvco top-right {}] \
        $kvco_png

    # start-up
    set stem [kept $folder $startup $waves]
    set times [startup_log $stem.post.log $cases]
    foreach case $cases {
        set signal [figures::tank $stem.startup_$case.txt]
        set points [decimate $signal 0.2e-9 0 200e-9]
        spill [file join $folder startup_$case.dat] \
            "[join [lmap point $points {format "%.4f %.5f" [expr {[lindex $point 0] * 1e9}] [lindex $point 1]}] \n]\n"
    }
    set caption "[corners [list $startup]]\n[caption startup [list $startup] [list [read_stamp $stem.run]]]"
    draw $gnuplot $folder startup [startup_script $startup_png $caption $cases $times] $startup_png
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
