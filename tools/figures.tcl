# =============================================================================
# figures.tcl   Bench figures from ngspice wrdata files
# =============================================================================
#
# Run by signoff after each deck as: tclsh tools/figures.tcl BENCH FOLDER
# Prints one "name = value" line a figure. Any missing file or failed
# extraction ends the script with a non-zero status.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval figures {}

# differential tank signal from a file of v(tankp) v(tankn)
proc figures::tank {path} {
    set signals [waveform::read $path]
    if {[llength $signals] != 2} {
        error "figures: $path holds [llength $signals] vectors, not tankp and tankn"
    }
    return [waveform::difference {*}$signals]
}

proc figures::file {folder name} {
    set path [::file join $folder $name]
    if {![::file isfile $path]} {
        error "figures: $path was not written by the deck"
    }
    return $path
}

# =============================================================================
# Band coverage
# =============================================================================

# ranges: dict band -> {low high} in Hz, band 0 highest. Returns the least
# overlap between adjacent bands, in Hz; negative is a gap.
proc figures::overlap {ranges} {
    set bands [lsort -integer [dict keys $ranges]]
    if {[llength $bands] < 2} {
        error "figures: overlap needs two bands or more"
    }
    set least {}
    foreach upper [lrange $bands 0 end-1] lower [lrange $bands 1 end] {
        if {$lower != $upper + 1} {
            error "figures: bands $upper and $lower are not adjacent"
        }
        set value [expr {[lindex [dict get $ranges $lower] 1] - [lindex [dict get $ranges $upper] 0]}]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

proc figures::bands {folder} {
    set ranges {}
    set lows {}
    set highs {}
    foreach band {0 1 2 3} {
        set points {}
        foreach vt {0.3 0.8 1.3} {
            set signal [tank [file $folder bands_b${band}_vt${vt}.txt]]
            set frequency [waveform::frequency $signal]
            lappend points $frequency
            puts [format "band %d, VTUNE %.1f V: %.4f GHz" $band $vt [expr {$frequency / 1e9}]]
        }
        lassign [lsort -real $points] low
        set high [lindex [lsort -real $points] end]
        dict set ranges $band [list $low $high]
        lappend lows band$band $low
        lappend highs band$band $high
    }
    puts [format "out_swing_frac = %.4f" [outputs $folder bands_out_b%d_vt%s.txt {0 1 2 3} {0.3 0.8 1.3}]]
    puts [format "fmin_ghz = %.5f" [expr {[lindex [waveform::worst min $lows] 0] / 1e9}]]
    puts [format "fmax_ghz = %.5f" [expr {[lindex [waveform::worst max $highs] 0] / 1e9}]]
    puts [format "overlap_mhz = %.2f" [expr {[overlap $ranges] / 1e6}]]
}

# bottom band edge read 390 to 400 ns after the kick
proc figures::bands_long {folder} {
    set signal [tank [file $folder bands_long_b3_vt0.3.txt]]
    puts [format "fmin_long_ghz = %.5f" [expr {[waveform::frequency $signal] / 1e9}]]
}

# Smallest peak-to-peak swing of OUTP and OUTN over the runs, as a share of
# the supply under test (SIGNOFF_VDD)
proc figures::outputs {folder pattern bands tunes} {
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![waveform::decimal $env(SIGNOFF_VDD)]
            || $env(SIGNOFF_VDD) <= 0} {
        error "figures: SIGNOFF_VDD is not set to a supply voltage"
    }
    set swings {}
    foreach band $bands {
        foreach vt $tunes {
            set name [format $pattern $band $vt]
            set signals [waveform::read [file $folder $name]]
            if {[llength $signals] != 2} {
                error "figures: $name holds [llength $signals] vectors, not outp and outn"
            }
            lassign $signals outp outn
            lappend swings "outp_b${band}_vt$vt" [expr {2 * [waveform::amplitude $outp]}]
            lappend swings "outn_b${band}_vt$vt" [expr {2 * [waveform::amplitude $outn]}]
        }
    }
    lassign [waveform::worst min $swings] value name
    puts [format "smallest output swing %.3f V at %s" $value $name]
    return [expr {$value / $env(SIGNOFF_VDD)}]
}

# =============================================================================
# Amplitude
# =============================================================================

proc figures::amplitude {folder} {
    set figures {}
    foreach band {0 3} {
        foreach vt {0.3 1.3} {
            set signal [tank [file $folder amplitude_b${band}_vt${vt}.txt]]
            set value [waveform::amplitude $signal]
            puts [format "band %d, VTUNE %.1f V: %.4f V peak" $band $vt $value]
            lappend figures "band${band}_vt${vt}" $value
        }
    }
    lassign [waveform::worst min $figures] value name
    puts "least amplitude at $name"
    puts [format "amp_min_v = %.4f" $value]
}

# =============================================================================
# Start-up
# =============================================================================

proc figures::startup {folder} {
    set figures {}
    foreach case {b3_vt0.3 b0_vt1.3} {
        set signal [tank [file $folder startup_${case}.txt]]
        set value [waveform::startup $signal 0]
        puts [format "%s: %.2f ns" $case [expr {$value * 1e9}]]
        lappend figures $case $value
    }
    lassign [waveform::worst max $figures] value name
    puts [format "t90_ns = %.3f" [expr {$value * 1e9}]]

    # without the 1 mV seed the growth starts from the tank noise alone
    set seeded [dict get $figures b3_vt0.3]
    set noise [waveform::startup [tank [file $folder startup_noseed_b3_vt0.3.txt]] 0]
    puts [format "t90_noseed_ns = %.3f" [expr {$noise * 1e9}]]
    puts [format "seed_effect_ns = %.3f" [expr {abs($noise - $seeded) * 1e9}]]
}

# =============================================================================
# Supply pushing
# =============================================================================

# points: list of {vdd frequency}; returns the largest |df/dvdd| between
# neighbours, in Hz/V
proc figures::slope {points} {
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        error "figures: a slope needs two supply points or more"
    }
    set slopes {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a v0 f0
        lassign $b v1 f1
        if {$v1 == $v0} {
            error "figures: two points at $v0 V"
        }
        lappend slopes "$v0-$v1" [expr {abs(($f1 - $f0) / ($v1 - $v0))}]
    }
    return [lindex [waveform::worst max $slopes] 0]
}

proc figures::pushing {folder} {
    set points {}
    foreach supply {1.62 1.71 1.80 1.89 1.98} {
        set signal [tank [file $folder pushing_vdd[format %g $supply]_b1_vt0.8.txt]]
        set frequency [waveform::frequency $signal]
        puts [format "VDD %.2f V: %.5f GHz" $supply [expr {$frequency / 1e9}]]
        lappend points [list $supply $frequency]
    }
    puts [format "mhz_per_v = %.3f" [expr {[slope $points] / 1e6}]]
}

# =============================================================================
# VTUNE sweep
# =============================================================================

# points: list of {vtune frequency}, in any order. Returns the number of steps
# between neighbours whose slope has the other sign from the whole sweep's
# (last less first), a flat step counted with them: 0 for a monotonic curve.
proc figures::reversals {points} {
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 3} {
        error "figures: a sweep needs three VTUNE points or more"
    }
    set overall [expr {[lindex $points end 1] - [lindex $points 0 1]}]
    if {$overall == 0} {
        error "figures: the sweep ends where it starts"
    }
    set count 0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[lindex $a 0] == [lindex $b 0]} {
            error "figures: two points at VTUNE [lindex $a 0] V"
        }
        if {([lindex $b 1] - [lindex $a 1]) * $overall <= 0} {
            incr count
        }
    }
    return $count
}

proc figures::sweep {folder} {
    set tunes {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}
    set total 0
    set slopes {}
    foreach band {0 1 2 3} {
        set points {}
        set line [format "band %d:" $band]
        foreach vt $tunes {
            set frequency [waveform::frequency [tank [file $folder sweep_b${band}_vt[format %g $vt].txt]]]
            lappend points [list $vt $frequency]
            append line [format " %.4f" [expr {$frequency / 1e9}]]
        }
        puts "$line GHz at VTUNE $tunes V"
        incr total [reversals $points]
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            lappend slopes "b${band}_[lindex $a 0]" \
                [expr {([lindex $b 1] - [lindex $a 1]) / ([lindex $b 0] - [lindex $a 0])}]
        }
    }
    lassign [waveform::worst min $slopes] low where
    puts [format "kvco_min_mhz_per_v = %.2f" [expr {$low / 1e6}]]
    puts [format "smallest step slope at %s" $where]
    puts [format "kvco_max_mhz_per_v = %.2f" [expr {[lindex [waveform::worst max $slopes] 0] / 1e6}]]
    puts [format "kvco_reversals = %d" $total]
}

# =============================================================================
# Peak detector
# =============================================================================

# Transfer of the drawn peak_detector, fitted at tt on its own testbench:
# differential peak amplitude = 3.721 V(ATEST) - 0.0295 V
proc figures::peakdet {folder} {
    set signal [tank [file $folder peakdet_tank.txt]]
    set amplitude [waveform::amplitude $signal]
    set atest [waveform::read [file $folder peakdet_atest.txt]]
    if {[llength $atest] != 1} {
        error "figures: peakdet_atest.txt holds [llength $atest] vectors, not one"
    }
    lassign [lindex $atest 0] times values
    set pin [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set reading [expr {3.721 * $pin - 0.0295}]
    puts [format "tank %.4f V peak, ATEST %.4f V, read as %.4f V" $amplitude $pin $reading]
    puts [format "error_pct = %.3f" [expr {100.0 * abs($reading - $amplitude) / $amplitude}]]
}

# =============================================================================
# Test mode
# =============================================================================

# Window of the bench: 16 periods of its 50 MHz REFCLK
proc figures::testmode {folder} {
    set channel [open [file $folder testmode_count.txt] r]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^count_bits (\S+) unknown (\S+) done (\S+)$} $text -> count unknown done]} {
        error "figures: testmode_count.txt is garbled: \"$text\""
    }
    foreach {name value} [list count $count unknown $unknown done $done] {
        if {![waveform::decimal $value]} {
            error "figures: $name \"$value\" is not a number"
        }
    }
    if {$done != 1} {
        error "figures: DONE is not high at the end of the run"
    }
    if {$unknown != 0} {
        error "figures: $unknown bits of COUNT are unknown"
    }

    # the gate opens about three REFCLK periods after START at 60 ns
    set signal [tank [file $folder testmode_tank.txt]]
    set frequency [waveform::frequency $signal -from 120e-9 -to 440e-9]
    set window [expr {16 / 50e6}]
    set expected [expr {$frequency * $window / 16}]
    puts [format "tank frequency %.5f GHz" [expr {$frequency / 1e9}]]
    puts [format "count = %d" [expr {round($count)}]]
    puts [format "count_expected = %.3f" $expected]
    puts [format "count_error = %.3f" [expr {abs(round($count) - $expected)}]]
}

# =============================================================================
# Tuning port
# =============================================================================

# Share of the final frequency step reached, in percent, from the frequencies
# before the step, long after it and at the time of interest
proc figures::share {before after reached} {
    set step [expr {$after - $before}]
    if {abs($step) < 1e-5 * abs($before)} {
        error "figures: the VTUNE step moved the frequency by [format %.3g $step] Hz only"
    }
    return [expr {100.0 * ($reached - $before) / $step}]
}

proc figures::tuneport {folder} {
    set signal [tank [file $folder tuneport_step.txt]]
    foreach {name from to} {before 234e-9 250e-9 reached 442e-9 458e-9 final 734e-9 750e-9} {
        set $name [waveform::frequency $signal -from $from -to $to]
        puts [format "%s: %.5f GHz" $name [expr {[set $name] / 1e9}]]
    }
    set gain [expr {($final - $before) / 0.1}]
    puts [format "kvco_mhz_per_v = %.2f" [expr {$gain / 1e6}]]
    puts [format "settle_pct = %.2f" [share $before $final $reached]]
}

# =============================================================================
# Tuning curve and bias noise
# =============================================================================

# points: list of {vtune frequency}, in any order. Returns the steps between
# neighbours as a list of {from to slope}, slope in Hz/V.
proc figures::steps {points} {
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        error "figures: a step needs two VTUNE points"
    }
    set steps {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a v0 f0
        lassign $b v1 f1
        if {$v1 == $v0} {
            error "figures: two points at VTUNE $v0 V"
        }
        lappend steps [list $v0 $v1 [expr {($f1 - $f0) / ($v1 - $v0)}]]
    }
    return $steps
}

# Phase noise at the offset, in dBc/Hz, of a bias noise density (V/rtHz)
# that moves the frequency with the gain (Hz/V): the frequency noise over
# the offset, halved into one sideband.
proc figures::bias_dbc {gain density offset} {
    foreach value [list $gain $density $offset] {
        if {![waveform::decimal $value]} {
            error "figures: \"$value\" is not a number"
        }
    }
    if {$offset <= 0} {
        error "figures: the offset must be positive"
    }
    if {$gain == 0 || $density <= 0} {
        error "figures: no gain or no noise, so no phase noise"
    }
    return [expr {10 * log10(($gain * $density)**2 / (2.0 * $offset**2))}]
}

# Density of a .noise run at one frequency, which must be the offset: one
# wrdata line of frequency and density
proc figures::density {path offset} {
    set channel [open $path r]
    set lines [lsearch -all -inline -not [split [string trim [read $channel]] \n] {}]
    close $channel
    if {[llength $lines] != 1 || [llength [lindex $lines 0]] != 2} {
        error "figures: $path is not one line of frequency and density"
    }
    lassign [lindex $lines 0] frequency density
    foreach value [list $frequency $density] {
        if {![waveform::decimal $value]} {
            error "figures: $path holds \"$value\", not a number"
        }
    }
    if {abs($frequency - $offset) > 1e-6 * $offset} {
        error "figures: $path is at [format %g $frequency] Hz, not [format %g $offset] Hz"
    }
    return $density
}

# The band under test comes from the run's parameter band (SIGNOFF_BAND).
# ngspice writes a VTUNE of 1.0 V from a list as 1, hence the %g in names.
# Every step's gain is printed with the largest, the least and their ratio;
# in bands 0 and 1 each step's gain times the gates' common-mode noise in
# its middle gives the bias noise at 1 MHz (an estimate from .noise).
proc figures::tuning {folder} {
    global env
    if {![info exists env(SIGNOFF_BAND)] || ![waveform::decimal $env(SIGNOFF_BAND)]
            || $env(SIGNOFF_BAND) != round($env(SIGNOFF_BAND))
            || round($env(SIGNOFF_BAND)) ni {0 1 2 3}} {
        error "figures: SIGNOFF_BAND is not set to a band from 0 to 3"
    }
    set band [expr {round($env(SIGNOFF_BAND))}]
    set tunes {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}

    set points {}
    set line [format "band %d:" $band]
    foreach vt $tunes {
        set frequency [waveform::frequency [tank [file $folder tuning_b${band}_vt[format %g $vt].txt]]]
        lappend points [list $vt $frequency]
        append line [format " %.4f" [expr {$frequency / 1e9}]]
    }
    puts "$line GHz at VTUNE $tunes V"

    set slopes {}
    set noise {}
    foreach step [steps $points] {
        lassign $step from to slope
        set name [format "%.1f-%.1f" $from $to]
        lappend slopes $name $slope
        set text [format "step %s V: %.1f MHz/V" $name [expr {$slope / 1e6}]]
        if {$band < 2} {
            set middle [format %.2f [expr {($from + $to) / 2.0}]]
            set density [density [file $folder tuning_noise_vt$middle.txt] 1e6]
            set value [bias_dbc $slope $density 1e6]
            lappend noise $name $value
            append text [format ", gates %.3f nV/rtHz, %.2f dBc/Hz" [expr {$density * 1e9}] $value]
        }
        puts $text
    }

    lassign [waveform::worst max $slopes] largest steepest
    lassign [waveform::worst min $slopes] least flattest
    if {$least <= 0} {
        error "figures: the step $flattest V does not rise, so the gain ratio is undefined"
    }
    puts "steepest step $steepest V, flattest $flattest V"
    puts [format "kvco_max_mhz_per_v = %.2f" [expr {$largest / 1e6}]]
    puts [format "kvco_min_mhz_per_v = %.2f" [expr {$least / 1e6}]]
    puts [format "kvco_spread = %.3f" [expr {$largest / $least}]]
    if {$band < 2} {
        lassign [waveform::worst max $noise] value where
        puts "largest bias noise in step $where V"
        puts [format "bias_noise_dbc = %.2f" $value]
    }
}

# =============================================================================
# Entry
# =============================================================================

if {[info exists argv0] && [::file tail $argv0] eq [::file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/figures.tcl bands|amplitude|startup|pushing|sweep|peakdet|testmode|tuneport|tuning FOLDER"
        exit 2
    }
    lassign $argv bench folder
    if {$bench ni {bands bands_long amplitude startup pushing sweep peakdet testmode tuneport tuning}} {
        puts stderr "figures: unknown bench \"$bench\""
        exit 2
    }
    if {[catch {figures::$bench $folder} message]} {
        puts stderr $message
        exit 1
    }
}
