# =============================================================================
# figures.test   Bench figures: bands, pushing, tuning, file checks
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools figures.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    figures-test-[pid]]
file mkdir $scratch

# =============================================================================
# Band overlap
# =============================================================================

test overlap-1 {overlap is the lower band's top less the upper band's bottom} -body {
    figures::overlap {0 {2.00e9 2.30e9} 1 {1.90e9 2.10e9}}
} -result 100000000.0

test overlap-2 {the least of several boundaries, in either dict order} -body {
    set a [figures::overlap {0 {2.00e9 2.30e9} 1 {1.90e9 2.05e9} 2 {1.80e9 1.95e9}}]
    set b [figures::overlap {2 {1.80e9 1.95e9} 1 {1.90e9 2.05e9} 0 {2.00e9 2.30e9}}]
    list $a $b
} -result {50000000.0 50000000.0}

test overlap-3 {a gap is negative} -body {
    figures::overlap {0 {2.00e9 2.30e9} 1 {1.80e9 1.95e9}}
} -result -50000000.0

test overlap-4 {bands that are not neighbours fail} -body {
    figures::overlap {0 {2.00e9 2.30e9} 2 {1.80e9 2.05e9}}
} -returnCodes error -match glob -result {*not adjacent*}

test overlap-5 {one band has no overlap} -body {
    figures::overlap {0 {2.00e9 2.30e9}}
} -returnCodes error -match glob -result {*two bands*}

# =============================================================================
# Pushing slope
# =============================================================================

test slope-1 {largest slope, points in any order} -body {
    set points {{1.62 2.000e9} {1.80 2.010e9} {1.71 2.001e9}}
    set a [figures::slope $points]
    set b [figures::slope [lreverse $points]]
    list [format %.1f [expr {$a / 1e6}]] [format %.1f [expr {$b / 1e6}]]
} -result {100.0 100.0}

test slope-2 {a falling frequency counts by its size} -body {
    format %.1f [expr {[figures::slope {{1.62 2.02e9} {1.98 2.00e9}}] / 1e6}]
} -result 55.6

test slope-3 {the steeper of two unequal slopes, in both orders} -body {
    set up   [figures::slope {{1.62 2.000e9} {1.80 2.009e9} {1.98 2.027e9}}]
    set down [figures::slope {{1.62 2.027e9} {1.80 2.018e9} {1.98 2.000e9}}]
    list [format %.1f [expr {$up / 1e6}]] [format %.1f [expr {$down / 1e6}]]
} -result {100.0 100.0}

test slope-4 {two points at one supply fail} -body {
    figures::slope {{1.8 2e9} {1.8 2.1e9}}
} -returnCodes error -match glob -result {*two points at*}

test slope-5 {one point is no slope} -body {
    figures::slope {{1.8 2e9}}
} -returnCodes error -match glob -result {*two supply points*}

# =============================================================================
# VTUNE sweep reversals
# =============================================================================

test reversals-1 {a monotonic rising sweep has none, points in any order} -body {
    set points {{0.3 1.90e9} {0.4 1.93e9} {0.5 1.95e9} {0.6 1.96e9}}
    list [figures::reversals $points] [figures::reversals [lreverse $points]]
} -result {0 0}

test reversals-2 {a monotonic falling sweep has none} -body {
    figures::reversals {{0.3 1.96e9} {0.4 1.95e9} {0.5 1.93e9} {0.6 1.90e9}}
} -result 0

test reversals-3 {a fold counts its steps against the direction, either way} -body {
    set up   [figures::reversals {{0.3 1.90e9} {0.4 1.95e9} {0.5 1.94e9} {0.6 1.93e9} {0.7 1.99e9}}]
    set down [figures::reversals {{0.3 1.99e9} {0.4 1.93e9} {0.5 1.94e9} {0.6 1.95e9} {0.7 1.90e9}}]
    list $up $down
} -result {2 2}

test reversals-4 {a flat step counts} -body {
    figures::reversals {{0.3 1.90e9} {0.4 1.92e9} {0.5 1.92e9} {0.6 1.95e9}}
} -result 1

test reversals-5 {a sweep that ends where it starts fails} -body {
    figures::reversals {{0.3 1.90e9} {0.4 1.92e9} {0.5 1.90e9}}
} -returnCodes error -match glob -result {*ends where it starts*}

test reversals-6 {two points need a third} -body {
    figures::reversals {{0.3 1.90e9} {0.4 1.92e9}}
} -returnCodes error -match glob -result {*three VTUNE points*}

test reversals-7 {two points at one VTUNE fail} -body {
    figures::reversals {{0.3 1.90e9} {0.3 1.92e9} {0.5 1.95e9}}
} -returnCodes error -match glob -result {*two points at VTUNE*}

# =============================================================================
# Missing and garbled runs
# =============================================================================

test file-1 {a file the deck did not write fails} -body {
    figures::bands $scratch
} -returnCodes error -match glob -result {*was not written*}

test file-2 {a tank file needs two vectors} -setup {
    set path [file join $scratch one.txt]
    set channel [open $path w]
    puts $channel "0 0\n1e-9 1\n2e-9 0"
    close $channel
} -body {
    figures::tank $path
} -returnCodes error -match glob -result {*not tankp and tankn*}

test file-3 {the command line refuses an unknown bench} -body {
    exec [info nameofexecutable] [file join $root tools figures.tcl] nokind $scratch
} -returnCodes error -match glob -result {*unknown bench*}

# =============================================================================
# Output swing
# =============================================================================

# outp and outn as 1 GHz sines of the given peak-to-peak swings about 0.9 V,
# in wrdata's columns
proc outputs {name swingp swingn} {
    set channel [open [file join $::scratch $name] w]
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 10e-12}]
        set phase [expr {2 * acos(-1) * 1e9 * $t}]
        puts $channel [format "%g %g %g %g" $t [expr {0.9 + $swingp / 2 * sin($phase)}] \
            $t [expr {0.9 - $swingn / 2 * sin($phase)}]]
    }
    close $channel
}

test outputs-1 {the smaller swing as a share of VDD, in both orders} -setup {
    set ::env(SIGNOFF_VDD) 1.8
    outputs out_b0_vt0.3.txt 1.8 1.44
    outputs out_b1_vt0.3.txt 1.44 1.8
} -body {
    set a [figures::outputs $scratch out_b%d_vt%s.txt {0} {0.3}]
    set b [figures::outputs $scratch out_b%d_vt%s.txt {1} {0.3}]
    list [format %.3f $a] [format %.3f $b]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -output "*" -match glob -result {0.800 0.800}

test outputs-2 {the least over several runs} -setup {
    set ::env(SIGNOFF_VDD) 1.8
    outputs out_b0_vt0.3.txt 1.8 1.62
    outputs out_b1_vt0.3.txt 0.9 1.8
} -body {
    format %.3f [figures::outputs $scratch out_b%d_vt%s.txt {0 1} {0.3}]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -output "*" -match glob -result 0.500

test outputs-3 {a run without the supply voltage fails} -setup {
    unset -nocomplain ::env(SIGNOFF_VDD)
} -body {
    figures::outputs $scratch out_b%d_vt%s.txt {0} {0.3}
} -returnCodes error -match glob -result {*SIGNOFF_VDD*}

# =============================================================================
# Peak detector and test mode
# =============================================================================

# tank as a 2 GHz differential sine of the given peak amplitude about 0.6 V
proc tankfile {name amplitude} {
    set channel [open [file join $::scratch $name] w]
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 5e-12}]
        set half [expr {$amplitude / 2 * sin(2 * acos(-1) * 2e9 * $t)}]
        puts $channel [format "%g %g %g %g" $t [expr {0.6 + $half}] $t [expr {0.6 - $half}]]
    }
    close $channel
}

proc textfile {name text} {
    set channel [open [file join $::scratch $name] w]
    puts $channel $text
    close $channel
}

test peakdet-1 {ATEST read through the transfer against the tank} -setup {
    tankfile peakdet_tank.txt 0.8
    textfile peakdet_atest.txt "0 0.25\n1e-9 0.25"
} -body {
    figures::peakdet $scratch
} -output "*error_pct = 12.594*" -match glob

test testmode-1 {count error against the tank frequency over the window} -setup {
    set channel [open [file join $scratch testmode_tank.txt] w]
    for {set index 0} {$index <= 100000} {incr index} {
        set t [expr {$index * 5e-12}]
        set half [expr {0.5 * sin(2 * acos(-1) * 2e9 * $t)}]
        puts $channel [format "%g %g %g %g" $t [expr {0.6 + $half}] $t [expr {0.6 - $half}]]
    }
    close $channel
    textfile testmode_count.txt "count_bits 41 unknown 0 done 1"
} -body {
    figures::testmode $scratch
} -output "*count_expected = 40.000*count_error = 1.000*" -match glob

test testmode-2 {DONE low at the end fails} -setup {
    textfile testmode_count.txt "count_bits 40 unknown 0 done 0"
} -body {
    figures::testmode $scratch
} -returnCodes error -match glob -result {*DONE is not high*}

test testmode-3 {unknown COUNT bits fail} -setup {
    textfile testmode_count.txt "count_bits 40 unknown 3 done 1"
} -body {
    figures::testmode $scratch
} -returnCodes error -match glob -result {*3 bits of COUNT are unknown*}

test testmode-4 {a garbled count file fails} -setup {
    textfile testmode_count.txt "count_bits forty unknown 0 done 1"
} -body {
    figures::testmode $scratch
} -returnCodes error -match glob -result {*not a number*}

# =============================================================================
# Tuning port
# =============================================================================

test share-1 {share of a rising step} -body {
    figures::share 2.00e9 2.02e9 2.015e9
} -result 75.0

test share-2 {share of a falling step keeps its sign} -body {
    list [figures::share 2.02e9 2.00e9 2.005e9] [figures::share 2.00e9 2.02e9 1.995e9]
} -result {75.0 -25.0}

test share-3 {a step that does not move the frequency fails} -body {
    figures::share 2.00e9 2.00e9 2.00e9
} -returnCodes error -match glob -result {*moved the frequency*}

# 200 MHz/V with 10 nV/rtHz on each gate, uncorrelated: the sum has 200e-18,
# a gain of 100 MHz/V gives 2 Hz^2/Hz, and 2 / (2 * 1e12) is -120 dBc/Hz.
test tuneport-1 {a missing step file fails} -setup {
    file delete -force [file join $scratch tuneport]
    file mkdir [file join $scratch tuneport]
} -body {
    figures::tuneport [file join $scratch tuneport]
} -returnCodes error -match glob -result {*not written*}

# tank as a differential sine of 0.8 V peak at the given frequency
proc tonefile {folder name frequency} {
    set channel [open [file join $folder $name] w]
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 2e-12}]
        set half [expr {0.4 * sin(2 * acos(-1) * $frequency * $t)}]
        puts $channel [format "%.12g %.12g %.12g %.12g" $t [expr {0.6 + $half}] $t [expr {0.6 - $half}]]
    }
    close $channel
}

# a .noise density at one frequency, as wrdata writes it
proc densityfile {folder name density {frequency 1e6}} {
    set channel [open [file join $folder $name] w]
    puts $channel [format " %g\t%g" $frequency $density]
    close $channel
}

# A sweep of one band whose steps rise by the given MHz each, with 10 nV/rtHz
# on the gates in the middle of every step
proc tuning_case {folder band rises} {
    file delete -force $folder
    file mkdir $folder
    set frequency 2.0e9
    set tunes {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}
    foreach vt $tunes rise [list 0 {*}$rises] {
        set frequency [expr {$frequency + $rise * 1e6}]
        tonefile $folder tuning_b${band}_vt[format %g $vt].txt $frequency
    }
    foreach vt {0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25} {
        densityfile $folder tuning_noise_vt$vt.txt 10e-9
    }
}

test biasdbc-1 {200 MHz/V times 10 nV/rtHz is 2 Hz/rtHz, -117 dBc/Hz at 1 MHz} -body {
    format %.2f [figures::bias_dbc 200e6 10e-9 1e6]
} -result -116.99

test biasdbc-2 {a tenfold offset is 20 dB lower, a doubled gain 6 dB higher} -body {
    set base [figures::bias_dbc 200e6 10e-9 1e6]
    list [format %.2f [expr {[figures::bias_dbc 200e6 10e-9 1e7] - $base}]] \
        [format %.2f [expr {[figures::bias_dbc 400e6 10e-9 1e6] - $base}]]
} -result {-20.00 6.02}

test biasdbc-3 {a garbled density fails} -body {
    figures::bias_dbc 200e6 nan 1e6
} -returnCodes error -match glob -result {*not a number*}

test density-1 {a density at another frequency fails} -setup {
    file mkdir [file join $scratch density]
    densityfile [file join $scratch density] other.txt 10e-9 1e5
} -body {
    figures::density [file join $scratch density other.txt] 1e6
} -returnCodes error -match glob -result {*not 1e+06 Hz*}

test density-2 {a sweep of several frequencies fails} -setup {
    file mkdir [file join $scratch density]
    set channel [open [file join $scratch density sweep.txt] w]
    puts $channel "1e5 1e-8\n1e6 1e-8"
    close $channel
} -body {
    figures::density [file join $scratch density sweep.txt] 1e6
} -returnCodes error -match glob -result {*not one line*}

test tuning-1 {steepest step first: gain, ratio and its noise} -setup {
    set ::env(SIGNOFF_BAND) 0
    tuning_case [file join $scratch tn0] 0 {30 20 20 20 20 20 20 20 20 10}
} -body {
    figures::tuning [file join $scratch tn0]
} -output "*kvco_max_mhz_per_v = 300.00*kvco_min_mhz_per_v = 100.00*kvco_spread = 3.000*step 0.3-0.4 V*bias_noise_dbc = -113.47*" -match glob

test tuning-2 {steepest step last, the same figures} -setup {
    set ::env(SIGNOFF_BAND) 1
    tuning_case [file join $scratch tn1] 1 {10 20 20 20 20 20 20 20 20 30}
} -body {
    figures::tuning [file join $scratch tn1]
} -output "*kvco_max_mhz_per_v = 300.00*kvco_spread = 3.000*step 1.2-1.3 V*bias_noise_dbc = -113.47*" -match glob

test tuning-3 {bands 2 and 3 print no bias noise and need no noise runs} -setup {
    set ::env(SIGNOFF_BAND) 3
    tuning_case [file join $scratch tn3] 3 {20 20 20 20 20 20 20 20 20 20}
    foreach path [glob [file join $scratch tn3 tuning_noise_*]] {
        file delete $path
    }
} -body {
    figures::tuning [file join $scratch tn3]
} -output {^(?!.*bias_noise).*kvco_spread = 1\.000.*$} -match regexp

test tuning-4 {a step that falls leaves the ratio undefined and fails} -setup {
    set ::env(SIGNOFF_BAND) 2
    tuning_case [file join $scratch tn4] 2 {20 20 20 -5 20 20 20 20 20 20}
} -body {
    figures::tuning [file join $scratch tn4]
} -returnCodes error -match glob -result {*0.6-0.7 V does not rise*}

test tuning-5 {a band that is not set fails} -setup {
    unset -nocomplain ::env(SIGNOFF_BAND)
} -body {
    figures::tuning [file join $scratch tn0]
} -returnCodes error -match glob -result {*SIGNOFF_BAND*}

test tuning-6 {a band out of range fails} -setup {
    set ::env(SIGNOFF_BAND) 4
} -body {
    figures::tuning [file join $scratch tn0]
} -returnCodes error -match glob -result {*SIGNOFF_BAND*}

test tuning-7 {a missing noise run in band 0 fails} -setup {
    set ::env(SIGNOFF_BAND) 0
    tuning_case [file join $scratch tn7] 0 {30 20 20 20 20 20 20 20 20 10}
    file delete [file join $scratch tn7 tuning_noise_vt0.75.txt]
} -body {
    figures::tuning [file join $scratch tn7]
} -returnCodes error -match glob -result {*tuning_noise_vt0.75.txt*}

test tuning-8 {a missing VTUNE point fails} -setup {
    set ::env(SIGNOFF_BAND) 0
    tuning_case [file join $scratch tn8] 0 {30 20 20 20 20 20 20 20 20 10}
    file delete [file join $scratch tn8 tuning_b0_vt1.txt]
} -body {
    figures::tuning [file join $scratch tn8]
} -returnCodes error -match glob -result {*tuning_b0_vt1.txt was not written*}

file delete -force $scratch
# =============================================================================
# Long reading of the bottom band edge
# =============================================================================

test bands-long-1 {the long reading prints the bottom edge's frequency} -setup {
    file delete -force [file join $scratch long]
    file mkdir [file join $scratch long]
    tonefile [file join $scratch long] bands_long_b3_vt0.3.txt 1.8e9
} -body {
    figures::bands_long [file join $scratch long]
} -match glob -output "fmin_long_ghz = 1.8000*"

test bands-long-2 {a missing long run fails} -setup {
    file delete -force [file join $scratch long]
    file mkdir [file join $scratch long]
} -body {
    figures::bands_long [file join $scratch long]
} -returnCodes error -match glob -result {*not written*}

# ngspice names the files of a sweep by its VTUNE as it prints it, 1 for 1.0
test sweep-1 {every band of the sweep is read, VTUNE 1.0 V from the file of 1} -setup {
    file delete -force [file join $scratch sweep]
    file mkdir [file join $scratch sweep]
    foreach band {0 1 2 3} {
        foreach vt {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3} {
            tonefile [file join $scratch sweep] sweep_b${band}_vt$vt.txt \
                [expr {2.0e9 - $band * 1e8 + $vt * 1e8}]
        }
    }
} -body {
    figures::sweep [file join $scratch sweep]
} -match glob -output "band 0: 2.0300 2.0400*"

cleanupTests
