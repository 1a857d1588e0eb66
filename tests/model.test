# =============================================================================
# model.test   Model bench: deck copy, parsing, fits and figures
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# =============================================================================
# Copy of the top level
# =============================================================================

set top {.subckt irivco_analog vdd vss iref en vtune
Xind    tankp tankn vss ind_spiral
Xcore   tankp tankn vtune b0 b1 vbp vvar vdd vss vco_core
Xbias   iref en vbp vdd vss vco_bias
Xvarb   en vvar vdd vss vco_varbias
.ends irivco_analog
}

test copy-1 {the tank nodes and the core's supply become ports} -body {
    set copy [model::tank_copy $top]
    list [regexp -line {^\.subckt irivco_analog_tank vdd vss iref en vtune tankp tankn vddcore$} $copy] \
         [regexp -line {^Xcore\s+tankp tankn vtune b0 b1 vbp vvar vddcore vss vco_core$} $copy] \
         [regexp -line {^Xbias\s+iref en vbp vdd vss vco_bias$} $copy] \
         [regexp -line {^Xvarb\s+en vvar vdd vss vco_varbias$} $copy] \
         [regexp -line {^\.ends irivco_analog_tank$} $copy]
} -result {1 1 1 1 1}

test copy-2 {a top level without the core fails} -body {
    model::tank_copy [string map {vco_core vco_other} $top]
} -returnCodes error -match glob -result {*Xcore*}

test copy-3 {a top level of another name fails} -body {
    model::tank_copy [string map {irivco_analog other_top} $top]
} -returnCodes error -match glob -result {*.subckt irivco_analog*}

# =============================================================================
# Parsing
# =============================================================================

# a characterisation log with every line in place
proc sample_log {} {
    set lines {"spiral 3.6 25.9"}
    foreach band {0 1 2 3} {
        foreach vt $model::tunes {
            lappend lines "point $band $vt 0.36 1.08 0.0064 -60.0 -10.0 0.6 0.1"
        }
    }
    lappend lines "supply 1.75 0.362 1.077 0.0063" "supply 1.85 0.363 1.085 0.0064"
    lappend lines "temperature 22 0.364 1.088 0.0064 3.57" "temperature 32 0.362 1.074 0.0064 3.70"
    foreach band {0 1 2 3} {
        lappend lines "noise $band 2e-11"
        foreach vt [model::middles] {
            lappend lines "gatenoise $band $vt 3e-9"
        }
    }
    join $lines \n
}

test parse-1 {every group is read, bands as integers} -body {
    set data [model::parse "ngspice banner\n[sample_log]\nTotal analysis time"]
    list [dict get $data spiral] [llength [dict get $data point]] \
         [lindex [dict get $data point] end 0] [lindex [dict get $data noise] 2 0] \
         [llength [dict get $data gatenoise]] [lindex [dict get $data gatenoise] end]
} -result {{3.6 25.9} 64 3 2 40 {3 1.25 3e-9}}

test parse-2 {a field that is not a number fails} -body {
    model::parse [string map {"supply 1.85 0.363" "supply 1.85 nan"} [sample_log]]
} -returnCodes error -match glob -result {*not a number*}

test parse-3 {a missing point fails} -body {
    set lines [split [sample_log] \n]
    model::parse [join [lreplace $lines 5 5] \n]
} -returnCodes error -match glob -result {*63 point lines*}

test parse-4 {a line with a value short fails} -body {
    model::parse [string map {"spiral 3.6 25.9" "spiral 3.6"} [sample_log]]
} -returnCodes error -match glob -result {*has 1 values*}

test parse-6 {a missing gate noise point fails} -body {
    model::parse [string map {"gatenoise 1 0.75 3e-9" ""} [sample_log]]
} -returnCodes error -match glob -result {*39 gatenoise lines, not 40*}

test parse-5 {a band outside 0 to 3 fails} -body {
    model::parse [string map {"noise 2 " "noise 5 "} [sample_log]]
} -returnCodes error -match glob -result {*band 5*}

# =============================================================================
# Fits
# =============================================================================

test squares-1 {an exact line is recovered} -body {
    lassign [model::least_squares {{1 0 2} {1 1 5} {1 2 8} {1 3 11}}] a b
    list [near $a 2 1e-12] [near $b 3 1e-12]
} -result {1 1}

test squares-2 {dependent columns fail} -body {
    model::least_squares {{1 2 1} {2 4 2} {3 6 3}}
} -returnCodes error -match glob -result {*not independent*}

test gate-1 {a tanh C-V with a slope is recovered} -body {
    set points {}
    foreach x {-1.4 -1.2 -1.0 -0.9 -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0.0 0.1 0.2 0.4 0.6} {
        lappend points [list $x [expr {4e-12 + 3e-12 * (1 + tanh(($x + 0.2) / 0.25)) / 2 + 0.5e-12 * $x}]]
    }
    set fit [model::fit_gate $points]
    list [near [dict get $fit middle] -0.2 0.01] [near [dict get $fit width] 0.25 0.01] \
         [near [dict get $fit span] 3e-12 0.05e-12] [expr {[dict get $fit rms] < 5e-15}]
} -result {1 1 1 1}

test gate-2 {too few points fail} -body {
    model::fit_gate {{0 1e-12} {0.1 2e-12} {0.2 3e-12}}
} -returnCodes error -match glob -result {*six points*}

# =============================================================================
# The model's output
# =============================================================================

set model_output {VCD info: nothing
band 0 frequency_hz 2.1e+09 pclk_hz 2.1e+09 amplitude_v 0.9 q 4.2 rp_ohm 110.0
band 1 frequency_hz 2.0e+09 pclk_hz 2.0e+09 amplitude_v 0.9 q 4.2 rp_ohm 110.0
band 2 frequency_hz 1.9e+09 pclk_hz 1.9e+09 amplitude_v 0.9 q 4.2 rp_ohm 110.0
band 3 frequency_hz 1.8e+09 pclk_hz 1.8e+09 amplitude_v 0.9 q 4.2 rp_ohm 110.0}

test read-1 {four bands are read} -body {
    set model [model::read_model $model_output]
    list [dict size $model] [dict get $model 2 pclk_hz] [dict get $model 3 rp_ohm]
} -result {4 1900000000.0 110.0}

test read-2 {a missing band fails} -body {
    model::read_model [join [lrange [split $model_output \n] 0 3] \n]
} -returnCodes error -match glob -result {*3 bands*}

test read-3 {a value under the wrong name fails} -body {
    model::read_model [string map {"band 1 frequency_hz" "band 1 frequency_mhz"} $model_output]
} -returnCodes error -match glob -result {*frequency_mhz*}

# a tuning curve of every band, 20 MHz a step, in the model bench's lines
proc step_output {} {
    set lines {}
    foreach band {0 1 2 3} {
        foreach vt $model::steps {
            lappend lines [format "step band %d vtune %.3f frequency_hz %.9e" $band $vt \
                [expr {2.0e9 - 0.1e9 * $band + 0.2e9 * $vt}]]
        }
    }
    join $lines \n
}

test steps-1 {every band's curve is read in order} -body {
    set curves [model::read_steps "[step_output]\nband 0 frequency_hz 2.1e9"]
    list [dict size $curves] [llength [dict get $curves 2]] [lindex [dict get $curves 3] end]
} -result {4 11 {1.3 1960000000.0}}

test steps-2 {a band with a step missing fails} -body {
    model::read_steps [join [lrange [split [step_output] \n] 0 end-1] \n]
} -returnCodes error -match glob -result {*no whole tuning curve in band 3*}

test steps-3 {a garbled step line fails} -body {
    model::read_steps [string map {"band 1 vtune 0.500 frequency_hz" "band 1 vtune 0.500 frequency"} [step_output]]
} -returnCodes error -match glob -result {*not a step*}

test middles-1 {the gate noise sits in the middle of every step} -body {
    model::middles
} -result {0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25}

# =============================================================================
# Figures
# =============================================================================

test error-1 {the worst band, in either order} -body {
    set a [model::largest_error {0 2.02e9 1 1.97e9} {0 2.0e9 1 2.0e9}]
    set b [model::largest_error {1 1.97e9 0 2.02e9} {1 2.0e9 0 2.0e9}]
    list [near $a 1.5 1e-9] [near $b 1.5 1e-9]
} -result {1 1}

test error-2 {a band that the model lacks fails} -body {
    model::largest_error {0 2.0e9} {0 2.0e9 1 1.9e9}
} -returnCodes error -match glob -result {*no band 1*}

test error-3 {a zero transistor figure fails} -body {
    model::largest_error {0 2.0e9} {0 0}
} -returnCodes error -match glob -result {*figure of 0*}

test error-4 {amplitudes: the worst band, model low in one and high in the other} -body {
    set a [model::largest_error {0 0.83 3 0.89} {0 1.0 3 0.85}]
    set b [model::largest_error {3 0.89 0 0.83} {3 0.85 0 1.0}]
    list [near $a 17.0 1e-9] [near $b 17.0 1e-9]
} -result {1 1}

# 2 F k T / P (1 + (f / 2 Q df)^2) with P = A^2 / 2 Rp, typed from the formula
test leeson-1 {a known case} -body {
    near [model::leeson 2e9 5 100 1.0 2.0 27 1e6] -128.774 0.01
} -result 1

test leeson-2 {twice the amplitude is 6 dB lower} -body {
    near [expr {[model::leeson 2e9 5 100 1.0 2.0 27 1e6] - [model::leeson 2e9 5 100 2.0 2.0 27 1e6]}] 6.0206 0.001
} -result 1

test leeson-3 {a zero noise factor fails} -body {
    model::leeson 2e9 5 100 1.0 0 27 1e6
} -returnCodes error -match glob -result {*positive*}

# =============================================================================
# Amplitude factor
# =============================================================================

set fit_output "band 0 frequency_hz 2.1e9
fit band 0 vtune 0.300 amplitude_v 0.80000
fit band 0 vtune 1.300 amplitude_v 1.00000
fit band 1 vtune 0.300 amplitude_v 0.82000
fit band 1 vtune 1.300 amplitude_v 1.01000
fit band 2 vtune 0.300 amplitude_v 0.84000
fit band 2 vtune 1.300 amplitude_v 1.02000
fit band 3 vtune 0.300 amplitude_v 0.86000
fit band 3 vtune 1.300 amplitude_v 1.03000"

test fit-1 {fit points by band and VTUNE} -body {
    set points [model::read_fit $fit_output]
    list [dict size $points] [dict get $points "3 1.3"] [dict get $points "0 0.3"]
} -result {8 1.03 0.8}

test fit-2 {a missing fit point fails} -body {
    model::read_fit [join [lrange [split $fit_output \n] 0 end-1] \n]
} -returnCodes error -match glob -result {*7 fit points, not 8*}

test fit-3 {a garbled fit line fails} -body {
    model::read_fit [string map {"vtune 1.300 amplitude_v 1.03000" "vtune 1.300 amplitude 1.03000"} $fit_output]
} -returnCodes error -match glob -result {*not a fit point*}

test factor-1 {the mean ratio, transistors over model, in either order} -body {
    set a [model::amplitude_factor {"0 0.3" 0.96 "3 1.3" 1.236} {"0 0.3" 0.8 "3 1.3" 1.03}]
    set b [model::amplitude_factor {"3 1.3" 1.236 "0 0.3" 0.96} {"3 1.3" 1.03 "0 0.3" 0.8}]
    list [near $a 1.2 1e-9] [near $b 1.2 1e-9]
} -result {1 1}

test factor-2 {a point the model lacks fails} -body {
    model::amplitude_factor {"1 0.3" 0.9} {"0 0.3" 0.8}
} -returnCodes error -match glob -result {*no fit point 1 0.3*}

test factor-3 {a zero amplitude fails} -body {
    model::amplitude_factor {"0 0.3" 0.0} {"0 0.3" 0.8}
} -returnCodes error -match glob -result {*amplitudes 0.0 and 0.8*}

# A tank of 2 nH with 1 pF a side (0.5 pF in series) rings at 5.033 GHz,
# and 1 pF more a side lowers it to 3.559 GHz.
test swing-1 {the capacitance a side that the transistors carry over the model} -body {
    set pi [expr {acos(-1)}]
    set model [expr {1.0 / (2 * $pi * sqrt(2e-9 * 0.5e-12))}]
    set measured [expr {1.0 / (2 * $pi * sqrt(2e-9 * 1.0e-12))}]
    set curves [dict create 0 [list [list 0.3 $model] [list 1.3 $model]]]
    set value [model::swing_capacitance [dict create "0 0.3" $measured "0 1.3" $measured] $curves 2e-9]
    near [expr {$value / 1e-12}] 1.0 1e-9
} -result 1

test swing-2 {a fit point off the model's curve fails} -body {
    model::swing_capacitance {"0 0.35" 2e9} {0 {{0.3 2e9} {1.3 2.2e9}}} 2e-9
} -returnCodes error -match glob -result {*no point at band 0, VTUNE 0.35*}

test swing-3 {a zero frequency fails} -body {
    model::swing_capacitance {"0 0.3" 0.0} {0 {{0.3 2e9}}} 2e-9
} -returnCodes error -match glob -result {*frequencies 0.0 and 2e9*}

test swing-4 {the capacitance that fits leaves no error} -body {
    set pi [expr {acos(-1)}]
    set model [expr {1.0 / (2 * $pi * sqrt(2e-9 * 0.5e-12))}]
    set measured [expr {1.0 / (2 * $pi * sqrt(2e-9 * 1.0e-12))}]
    set curves [dict create 0 [list [list 0.3 $model]]]
    list [near [model::swing_error [dict create "0 0.3" $measured] $curves 2e-9 1e-12] 0.0 1e-9] \
         [expr {[model::swing_error [dict create "0 0.3" $measured] $curves 2e-9 0.0] > 0.3}]
} -result {1 1}

cleanupTests
