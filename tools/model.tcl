# =============================================================================
# model.tcl   Characterise the VCO, fit and check its model
# =============================================================================
#
# Run by signoff as a command bench, once a corner, from the project's root:
#     tclsh tools/model.tcl
# It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and
# SIGNOFF_TEMP, and prints "name = value" for mid_error_pct,
# amplitude_error_pct and phase_noise_dbc. Any failed simulation, missing
# line or failed fit ends it with a non-zero status.

source [file join [file dirname [info script]] figures.tcl]

namespace eval model {
    # VTUNE points of the characterisation. 0.8 V is left out, because the
    # model is judged there against the transistors.
    variable tunes {-0.2 0.0 0.2 0.3 0.4 0.5 0.6 0.7 0.9 1.0 1.1 1.2 1.3 1.4 1.6 1.8}
    variable mid         0.8
    # the tuning curve's 0.1 V steps, as the tuning bench reads them; the
    # gates' bias noise is taken in the middle of each
    variable steps       {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}
    variable probe       2e9
    variable offset      1e6
    variable boltzmann   1.380649e-23
    variable supply_step 0.05
    variable temp_step   5.0
    variable tail_units  {32 34 36 38}
    # Bands and VTUNE points of the transients that fit the amplitude factor
    # (the VTUNE ends); the same bands scale the model's gain by the
    # transistors' over the model's steepest step
    variable fit_bands   {0 3}
    variable fit_tunes   {0.3 1.3}
}

proc model::fail {message} {
    return -code error -level 2 -errorcode {MODEL} "model: $message"
}

proc model::number {value what} {
    if {![waveform::decimal $value]} {
        fail "$what \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

# =============================================================================
# Decks
# =============================================================================

# Copy of the analog top level with the tank nodes and the core's supply
# brought out as ports, so that the characterisation can drive the tank and
# read the core's current. The blocks themselves are not touched.
proc model::tank_copy {text} {
    set header {^\.subckt\s+irivco_analog\s+([^\n]*)$}
    if {![regexp -line -- $header $text -> ports]} {
        fail "no .subckt irivco_analog line in the top level"
    }
    if {[regexp -all -line -- {^\.ends\s+irivco_analog\s*$} $text] != 1} {
        fail "no single .ends irivco_analog line in the top level"
    }
    set core {^(Xcore\s+(?:\S+\s+){7})vdd(\s+\S+\s+vco_core\s*)$}
    if {[regexp -all -line -nocase -- $core $text] != 1} {
        fail "no single Xcore instance of vco_core with its supply on vdd"
    }
    regsub -line -nocase -- $core $text {\1vddcore\2} text
    regsub -line -- $header $text ".subckt irivco_analog_tank [string trim $ports] tankp tankn vddcore" text
    regsub -line -- {^\.ends\s+irivco_analog\s*$} $text {.ends irivco_analog_tank} text
    return $text
}

# middle of every step of the tuning curve, as the gate noise is taken there
proc model::middles {} {
    variable steps
    return [lmap low [lrange $steps 0 end-1] high [lrange $steps 1 end] {
        format %.2f [expr {($low + $high) / 2.0}]
    }]
}

# ngspice lines that set BAND to the value of $band
proc model::band_switch {} {
    return {  if $band = 0
    alter vb0 dc = 0
    alter vb1 dc = 0
  end
  if $band = 1
    alter vb0 dc = $supply
    alter vb1 dc = 0
  end
  if $band = 2
    alter vb0 dc = 0
    alter vb1 dc = $supply
  end
  if $band = 3
    alter vb0 dc = $supply
    alter vb1 dc = $supply
  end}
}

proc model::fixture {} {
    return {Vdd     vdd   0     {vdd}
Iref    iref  0     200u
Rref    iref  0     1meg
Vb0     b0x   0     0
Rb0     b0x   b0    1k
Vb1     b1x   0     0
Rb1     b1x   b1    1k
Vtm     tmx   0     0
Rtm     tmx   tm    1k
Ven     enx   0     {vdd}
Ren     enx   en    1k
Vtune   vtx   0     0.8
Rtune   vtx   vtune 1k
Coutp   outp  0     50f
Coutn   outn  0     50f
Cpclk   pclk  0     10f}
}

# Small-signal characterisation of the whole analog macro at its operating
# point: the spiral alone, the tank admittance and the share of the tank
# swing at the varactor gate in each band over VTUNE, the bias and the tail
# current against supply and temperature, and the noise at mid-tune.
proc model::characterise_deck {header netlist copy supply temp} {
    variable tunes
    variable mid
    variable steps
    variable probe
    variable offset
    variable supply_step
    variable temp_step
    set up   [expr {$supply + $supply_step}]
    set down [expr {$supply - $supply_step}]
    set hot  [expr {$temp + $temp_step}]
    set cold [expr {$temp - $temp_step}]
    set bands [band_switch]
    set fixture [fixture]
    set middles [middles]
    return [subst -nocommands {* irivco model characterisation
.include $header
.include $netlist
.include $copy

$fixture
Vcore   vdd   vddc  0
Xdut    vdd 0 iref en vtune b0 b1 tm outp outn atest pclk tankp tankn vddc irivco_analog_tank
Iinj    tankn tankp dc 0 ac 1

* common mode of the varactor gates, which moves the frequency with the
* whole VTUNE gain
Bgates  gates 0     v = (v(xdut.xcore.vgp) + v(xdut.xcore.vgn)) / 2
Rgates  gates 0     1meg

* spiral alone
Vlp     lp    0     dc 0 ac 1
Vln     ln    0     0
Xspiral lp ln 0 ind_spiral

.control
set num_threads=1
let vsupply = @vdd[dc]
set supply = \$&vsupply

ac lin 1 $probe $probe
let zr = real(1 / i(vln))
let zi = imag(1 / i(vln))
echo "spiral \$&zr \$&zi"
destroy all

foreach band 0 1 2 3
$bands
  foreach vt $tunes
    alter vtune dc = \$vt
    op
    let vbias = v(xdut.vvar)
    let vtail = v(xdut.xcore.tail)
    let icore = i(vcore)
    ac lin 1 $probe $probe
    let zr = real(v(tankp) - v(tankn))
    let zi = imag(v(tankp) - v(tankn))
    let rr = real(v(xdut.xcore.vgp) / v(tankp))
    let ri = imag(v(xdut.xcore.vgp) / v(tankp))
    echo "point \$band \$vt \$&op1.vbias \$&op1.vtail \$&op1.icore \$&zr \$&zi \$&rr \$&ri"
    destroy all
  end
end

* supply and temperature, band 0 at mid-tune
alter vb0 dc = 0
alter vb1 dc = 0
alter vtune dc = $mid
foreach step $down $up
  alter vdd dc = \$step
  alter ven dc = \$step
  op
  let vbias = v(xdut.vvar)
  let vtail = v(xdut.xcore.tail)
  let icore = i(vcore)
  echo "supply \$step \$&vbias \$&vtail \$&icore"
  destroy all
end
alter vdd dc = \$supply
alter ven dc = \$supply
foreach step $cold $hot
  option temp = \$step
  op
  let vbias = v(xdut.vvar)
  let vtail = v(xdut.xcore.tail)
  let icore = i(vcore)
  ac lin 1 $probe $probe
  let zr = real(1 / i(vln))
  echo "temperature \$step \$&op1.vbias \$&op1.vtail \$&op1.icore \$&zr"
  destroy all
end
option temp = $temp

* noise across the tank near the carrier at mid-tune, and the gates' common
* mode at the offset in the middle of every 0.1 V step
foreach band 0 1 2 3
$bands
  alter vtune dc = $mid
  noise v(tankp, tankn) iinj lin 1 $probe $probe
  setplot noise1
  let density = inoise_spectrum
  echo "noise \$band \$&density"
  destroy all
  alter vtune ac = 1
  foreach vt $middles
    alter vtune dc = \$vt
    noise v(gates) vtune lin 1 $offset $offset
    setplot noise1
    let density = onoise_spectrum
    echo "gatenoise \$band \$vt \$&density"
    destroy all
  end
  alter vtune ac = 0
end
.endc

.end
}]
}

# Transistor transients of the whole macro in the given bands at the given
# VTUNE points, read once the bias nodes settle (benches/settled_tank.sp)
proc model::transient_deck {header netlist fixture settled bands tunes name} {
    return [subst -nocommands {* irivco model: settled transients
.include $header
.include $netlist
.include $fixture

Ven     enx   0     {vdd}

* settled start from the presets of settled_tank.sp, as in the amplitude
* bench
.control
set bands = ( $bands )
set tunes = ( $tunes )
set name = $name
.endc

.include $settled

.end
}]
}

# ngspice's notes (gmin stepping and the like) go to stderr unbuffered and
# would land inside the echoed lines, so the two streams are kept apart and
# both are searched for errors. Returns the standard output.
proc model::spice {deck log} {
    set notes [file rootname $log].err
    if {[catch {exec ngspice -b $deck > $log 2> $notes} message]} {
        fail "ngspice failed on [file tail $deck] (see [file tail $log]): [lindex [split $message \n] 0]"
    }
    foreach path [list $log $notes] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[regexp -line -nocase {^.*(fatal|error|doAnalyses|timestep too small|non-existent).*$} $text line]} {
            fail "ngspice reported \"[string trim $line]\" on [file tail $deck]"
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# =============================================================================
# Reading the characterisation
# =============================================================================

# Returns a dict: spiral {resistance reactance}, points {band vtune bias tail
# current zr zi rr ri ...}, supply and temperature {step bias tail current
# ...}, noise {band tank ...} and gatenoise {band vtune density ...}.
proc model::parse {text} {
    variable tunes
    set fields {spiral 2 point 9 supply 4 temperature 5 noise 2 gatenoise 3}
    set result [dict create spiral {} point {} supply {} temperature {} noise {} gatenoise {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set tag [lindex $words 0]
        if {![dict exists $fields $tag]} {
            continue
        }
        set values [lrange $words 1 end]
        if {[llength $values] != [dict get $fields $tag]} {
            fail "\"$line\" has [llength $values] values, not [dict get $fields $tag]"
        }
        set numbers {}
        foreach value $values {
            lappend numbers [number $value "the $tag line's value"]
        }
        if {$tag in {point noise gatenoise}} {
            set band [lindex $numbers 0]
            if {$band ni {0.0 1.0 2.0 3.0}} {
                fail "\"$line\" names band $band"
            }
            lset numbers 0 [expr {int($band)}]
        }
        dict lappend result $tag $numbers
    }
    set expected [dict create spiral 1 point [expr {4 * [llength $tunes]}] \
                      supply 2 temperature 2 noise 4 gatenoise [expr {4 * [llength [middles]]}]]
    dict for {tag count} $expected {
        if {[llength [dict get $result $tag]] != $count} {
            fail "[llength [dict get $result $tag]] $tag lines, not $count"
        }
    }
    dict set result spiral [lindex [dict get $result spiral] 0]
    return $result
}

# =============================================================================
# Fitting
# =============================================================================

# Least squares: rows is a list of {a1 a2 ... an b}. Returns {x1 ... xn}.
proc model::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    if {$n < 1 || [llength $rows] < $n} {
        fail "least squares with [llength $rows] rows and $n unknowns"
    }
    # normal equations
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            set m($i,$j) $sum
        }
    }
    # Gauss-Jordan with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$k)) < 1e-300} {
            fail "least squares: the unknowns are not independent"
        }
        if {$pivot != $k} {
            for {set j 0} {$j <= $n} {incr j} {
                set swap $m($k,$j)
                set m($k,$j) $m($pivot,$j)
                set m($pivot,$j) $swap
            }
        }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $k} {
                continue
            }
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $n} {incr i} {
        lappend solution [expr {$m($i,$n) / $m($i,$i)}]
    }
    return $solution
}

# Gate C against gate-to-well voltage x:
#     C = minimum + span (1 + tanh((x - middle) / width)) / 2 + slope x
# middle and width by a grid search, the rest by least squares at each.
# points: list of {x c}. Returns a dict of the five and the rms error.
proc model::fit_gate {points} {
    if {[llength $points] < 6} {
        fail "a C-V fit needs six points or more"
    }
    set best {}
    set xs [lmap point $points {lindex $point 0}]
    set low  [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low <= 0} {
        fail "the C-V points span no voltage"
    }
    # coarse grid, then a finer one about the best
    set grid [list $low $high 0.02 [expr {($high - $low) / 2.0}] 40 40]
    foreach pass {0 1} {
        lassign $grid from to width_low width_high steps_middle steps_width
        for {set i 0} {$i <= $steps_middle} {incr i} {
            set middle [expr {$from + ($to - $from) * $i / double($steps_middle)}]
            for {set j 0} {$j <= $steps_width} {incr j} {
                set width [expr {$width_low + ($width_high - $width_low) * $j / double($steps_width)}]
                set rows [lmap point $points {
                    lassign $point x c
                    list 1.0 [expr {(1.0 + tanh(($x - $middle) / $width)) / 2.0}] $x $c
                }]
                if {[catch {least_squares $rows} solution]} {
                    continue
                }
                lassign $solution minimum span slope
                set error 0.0
                foreach row $rows {
                    lassign $row one shape x c
                    set error [expr {$error + ($minimum + $span * $shape + $slope * $x - $c)**2}]
                }
                set error [expr {sqrt($error / [llength $rows])}]
                if {$best eq {} || $error < [dict get $best rms]} {
                    set best [dict create minimum $minimum span $span slope $slope \
                                  middle $middle width $width rms $error]
                }
            }
        }
        if {$best eq {}} {
            fail "no C-V fit"
        }
        set middle [dict get $best middle]
        set width  [dict get $best width]
        set stride [expr {($high - $low) / 40.0}]
        set grid [list [expr {$middle - $stride}] [expr {$middle + $stride}] \
                      [expr {max(0.005, $width * 0.8)}] [expr {$width * 1.2}] 40 40]
    }
    return $best
}

# Complex arithmetic on {re im}
proc model::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br**2 + $bi**2}]
    if {$d == 0} {
        fail "division by a zero complex number"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc model::reciprocal {a} {
    return [divide {1.0 0.0} $a]
}

# Parameters of the model from the parsed characterisation, as a dict of the
# model's parameter names.
proc model::fit {data supply temp} {
    variable probe
    variable tail_units
    set omega [expr {2 * acos(-1) * $probe}]

    # spiral: series branch alone
    lassign [dict get $data spiral] resistance reactance
    if {$reactance <= 0 || $resistance <= 0} {
        fail "the spiral's impedance $resistance + j$reactance is not a lossy inductor"
    }
    set spiral_admittance [reciprocal [list $resistance $reactance]]
    set inductance [expr {$reactance / $omega}]

    # capacitance a side and gate share at each point
    set rows {}
    set gate_points {}
    foreach point [dict get $data point] {
        lassign $point band vtune bias tail current zr zi rr ri
        set total [reciprocal [list $zr $zi]]
        set rest_imag [expr {[lindex $total 1] - [lindex $spiral_admittance 1]}]
        set side [expr {2.0 * $rest_imag / $omega}]
        set row [lrepeat 4 0.0]
        lset row $band 1.0
        lappend rows [list {*}$row [expr {1.0 - $rr}] $side]
        lappend gate_points [list $band $vtune $bias $rr $ri]
        dict set tails $band $tail
        dict set currents $band $current
        dict lappend biases $band $bias
    }
    lassign [least_squares $rows] rest0 rest1 rest2 rest3 block
    if {$block <= 0} {
        fail "the fitted block capacitance is $block F"
    }

    # bank: three parameters from the four bands' rest
    set bank [least_squares [list \
        [list 1.0 0.0 0.0 $rest0] [list 1.0 1.0 0.0 $rest1] \
        [list 1.0 0.0 1.0 $rest2] [list 1.0 1.0 1.0 $rest3]]]
    lassign $bank rest lsb msb

    # gate node: Y = Yblock (1/r - 1), r the gate share of the tank swing
    set cv {}
    set quality {}
    foreach point $gate_points {
        lassign $point band vtune bias rr ri
        lassign [reciprocal [list $rr $ri]] inverse_real inverse_imag
        set block_admittance [list 0.0 [expr {$omega * $block}]]
        set gate_real [expr {-[lindex $block_admittance 1] * $inverse_imag}]
        set gate_imag [expr {[lindex $block_admittance 1] * ($inverse_real - 1.0)}]
        set capacitance [expr {$gate_imag / $omega}]
        if {$capacitance <= 0 || $gate_real <= 0} {
            fail "band $band at VTUNE $vtune V gives a gate node of $capacitance F and $gate_real S"
        }
        lappend cv [list [expr {$bias - $vtune}] $capacitance]
        lappend quality [list 1.0 [expr {$bias - $vtune}] [expr {$omega * $capacitance / $gate_real}]]
    }
    set gate [fit_gate $cv]
    lassign [least_squares $quality] quality_zero quality_slope

    # bias, tail and headroom at the corner, and their slopes
    set bias [expr {[tcl::mathop::+ {*}[dict get $biases 0]] / [llength [dict get $biases 0]]}]
    lassign [dict get $data supply] down up
    lassign [dict get $data temperature] cold hot
    set bias_per_v [expr {([lindex $up 1] - [lindex $down 1]) / ([lindex $up 0] - [lindex $down 0])}]
    set bias_per_k [expr {([lindex $hot 1] - [lindex $cold 1]) / ([lindex $hot 0] - [lindex $cold 0])}]
    set resistance_per_k [expr {([lindex $hot 4] - [lindex $cold 4]) / ([lindex $hot 0] - [lindex $cold 0]) / $resistance}]

    # The core's supply feeds the tail and the replica, one tail unit.
    set units [lindex $tail_units 0]
    set current [expr {[dict get $currents 0] * $units / ($units + 1.0)}]
    set mean_current [expr {([lindex $up 3] + [lindex $down 3]) / 2.0}]
    set current_per_v [expr {([lindex $up 3] - [lindex $down 3]) / ([lindex $up 0] - [lindex $down 0]) / $mean_current}]
    set mean_current [expr {([lindex $hot 3] + [lindex $cold 3]) / 2.0}]
    set current_per_k [expr {([lindex $hot 3] - [lindex $cold 3]) / ([lindex $hot 0] - [lindex $cold 0]) / $mean_current}]

    # the tank swings between VSS and the tail node at most
    set headroom [dict get $tails 0]
    set headroom_per_v [expr {([lindex $up 2] - [lindex $down 2]) / ([lindex $up 0] - [lindex $down 0])}]

    return [dict create \
        VDD_REF_V      $supply \
        TEMP_REF_C     $temp \
        L_H            $inductance \
        RS_OHM         $resistance \
        RS_PER_K       $resistance_per_k \
        C_REST_F       $rest \
        C_LSB_F        $lsb \
        C_MSB_F        $msb \
        C_BLOCK_F      $block \
        C_GATE_MIN_F   [dict get $gate minimum] \
        C_GATE_SPAN_F  [dict get $gate span] \
        C_GATE_SLOPE_F [dict get $gate slope] \
        V_MID_V        [dict get $gate middle] \
        V_WIDTH_V      [dict get $gate width] \
        V_BIAS_V       $bias \
        V_BIAS_PER_V   $bias_per_v \
        V_BIAS_PER_K   $bias_per_k \
        I_TAIL_A       $current \
        I_TAIL_PER_V   $current_per_v \
        I_TAIL_PER_K   $current_per_k \
        TAIL_UNITS     [expr {double($units)}] \
        Q_GATE         $quality_zero \
        Q_GATE_PER_V   $quality_slope \
        A_MAX_V        $headroom \
        A_MAX_PER_V    $headroom_per_v]
}

# =============================================================================
# The model in Icarus
# =============================================================================

# Compiles the model's bench with the fitted parameters and returns a dict
# band -> {frequency_hz pclk_hz amplitude_v q rp_ohm}.
proc model::simulate {root folder parameters supply temp} {
    variable mid
    set overrides [list -Pmodel_tb.VDD_V=$supply -Pmodel_tb.TEMP_C=$temp -Pmodel_tb.VTUNE_MID_V=$mid]
    set lines [list "module model_parameters;"]
    dict for {name value} $parameters {
        lappend lines [format "    defparam model_tb.vco.%s = %.9e;" $name $value]
    }
    lappend lines "endmodule"
    set fitted [file join $folder model_parameters.sv]
    write_text $fitted "[join $lines \n]\n"
    set image [file join $folder model_tb.vvp]
    set sources [list [file join $root benches model_tb.sv] [file join $root model irivco_vco.sv] $fitted]
    set log [file join $folder model_icarus.log]
    if {[catch {exec iverilog -g2012 -Wall -s model_tb -s model_parameters -o $image {*}$overrides {*}$sources >& $log} message]} {
        fail "iverilog failed on the model's bench (see [file tail $log])"
    }
    if {[catch {exec vvp -n $image >& $log} message]} {
        fail "vvp failed on the model's bench (see [file tail $log])"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [list [read_model $text] [read_fit $text] [read_steps $text]]
}

# The model's tuning curve: a dict band -> list of {vtune frequency}
proc model::read_steps {text} {
    variable steps
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "step"} {
            continue
        }
        if {[llength $words] != 7 || [lindex $words 1] ne "band" || [lindex $words 3] ne "vtune"
                || [lindex $words 5] ne "frequency_hz"} {
            fail "model line \"$line\" is not a step of the tuning curve"
        }
        set band [lindex $words 2]
        if {$band ni {0 1 2 3}} {
            fail "model line \"$line\" names band $band"
        }
        dict lappend result $band [list [number [lindex $words 4] "a step's VTUNE"] \
                                       [number [lindex $words 6] "a step's frequency"]]
    }
    foreach band {0 1 2 3} {
        if {![dict exists $result $band] || [llength [dict get $result $band]] != [llength $steps]} {
            fail "the model's bench gave no whole tuning curve in band $band"
        }
    }
    return $result
}

# The model's amplitude at the fit points: a dict "band vtune" -> volts
proc model::read_fit {text} {
    variable fit_tunes
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "fit"} {
            continue
        }
        if {[llength $words] != 7 || [lindex $words 1] ne "band" || [lindex $words 3] ne "vtune"
                || [lindex $words 5] ne "amplitude_v"} {
            fail "model line \"$line\" is not a fit point"
        }
        set band [lindex $words 2]
        set vtune [format %.1f [number [lindex $words 4] "a fit point's VTUNE"]]
        dict set result "$band $vtune" [number [lindex $words 6] "a fit point's amplitude"]
    }
    if {[dict size $result] != 4 * [llength $fit_tunes]} {
        fail "the model's bench gave [dict size $result] fit points, not [expr {4 * [llength $fit_tunes]}]"
    }
    return $result
}

# Ratio of the transistors' amplitude to the model's at the fit points, the
# mean over them. Both are dicts "band vtune" -> volts.
proc model::amplitude_factor {transistors model} {
    if {![dict size $transistors]} {
        fail "no transistor amplitudes to fit"
    }
    set sum 0.0
    dict for {point measured} $transistors {
        if {![dict exists $model $point]} {
            fail "the model has no fit point $point"
        }
        set predicted [dict get $model $point]
        if {$predicted <= 0 || $measured <= 0} {
            fail "fit point $point has amplitudes $measured and $predicted V"
        }
        set sum [expr {$sum + $measured / $predicted}]
    }
    return [expr {$sum / [dict size $transistors]}]
}

# The model's frequency at one point of its tuning curves, a dict band ->
# list of {vtune Hz}
proc model::curve_point {curves band vtune} {
    if {[dict exists $curves $band]} {
        foreach step [dict get $curves $band] {
            lassign $step tune frequency
            if {abs($tune - $vtune) < 1e-6} {
                return $frequency
            }
        }
    }
    fail "the model's tuning curve has no point at band $band, VTUNE $vtune V"
}

# Tank capacitance a side that the transistors carry over the model's, the
# mean over the fit points: 2/L (1/w_transistors^2 - 1/w_model^2), the two
# sides in series. transistors: dict "band vtune" -> Hz.
proc model::swing_capacitance {transistors curves inductance} {
    if {![dict size $transistors]} {
        fail "no transistor frequencies to fit the swing's capacitance"
    }
    set sum 0.0
    dict for {point measured} $transistors {
        set predicted [curve_point $curves {*}$point]
        if {$predicted <= 0 || $measured <= 0} {
            fail "fit point $point has frequencies $measured and $predicted Hz"
        }
        set sum [expr {$sum + 2.0 / $inductance / (2.0 * acos(-1))**2
                       * (1.0 / $measured**2 - 1.0 / $predicted**2)}]
    }
    return [expr {$sum / [dict size $transistors]}]
}

# rms of the model's relative frequency error at the fit points once the
# capacitance a side is added to its tank
proc model::swing_error {transistors curves inductance capacitance} {
    set pi [expr {acos(-1)}]
    set sum 0.0
    dict for {point measured} $transistors {
        set predicted [curve_point $curves {*}$point]
        set side [expr {2.0 / ($inductance * (2.0 * $pi * $predicted)**2) + $capacitance}]
        set corrected [expr {1.0 / (2.0 * $pi * sqrt($inductance * $side / 2.0))}]
        set sum [expr {$sum + ($corrected / $measured - 1.0)**2}]
    }
    return [expr {sqrt($sum / [dict size $transistors])}]
}

# Gate swing factor and tank capacitance that fit the model's tuning curves
# to the transistors at the fit points: a grid of factors, then a finer one
# about the best, the capacitance in closed form at each. Returns the factor,
# the capacitance, the rms error and the model's curves with both.
proc model::swing_fit {root folder parameters supply temp transistors} {
    set inductance [dict get $parameters L_H]
    set factors [lmap step {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} {expr {0.6 + 0.2 * $step}}]
    set best {}
    foreach pass {coarse fine} {
        foreach factor $factors {
            dict set parameters K_SWING $factor
            dict set parameters C_SWING_F 0.0
            set curves [lindex [simulate $root $folder $parameters $supply $temp] 2]
            set capacitance [swing_capacitance $transistors $curves $inductance]
            set error [swing_error $transistors $curves $inductance $capacitance]
            if {$best eq {} || $error < [lindex $best 2]} {
                set best [list $factor $capacitance $error]
            }
        }
        set centre [lindex $best 0]
        set factors {}
        foreach step {-5 -4 -3 -2 -1 0 1 2 3 4 5} {
            if {$centre + 0.04 * $step > 0} {
                lappend factors [expr {$centre + 0.04 * $step}]
            }
        }
    }
    lassign $best factor capacitance error
    dict set parameters K_SWING $factor
    dict set parameters C_SWING_F $capacitance
    set curves [lindex [simulate $root $folder $parameters $supply $temp] 2]
    return [list $factor $capacitance $error $curves]
}

proc model::read_model {text} {
    set names {frequency_hz pclk_hz amplitude_v q rp_ohm}
    set result [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "band"} {
            continue
        }
        if {[llength $words] != 12} {
            fail "model line \"$line\" is not a band and five named values"
        }
        set band [lindex $words 1]
        if {$band ni {0 1 2 3} || [dict exists $result $band]} {
            fail "model line \"$line\" has a band that is unknown or repeated"
        }
        set values [dict create]
        foreach {name value} [lrange $words 2 end] expected $names {
            if {$name ne $expected} {
                fail "model line \"$line\" has $name where $expected belongs"
            }
            dict set values $name [number $value "the model's $name"]
        }
        dict set result $band $values
    }
    if {[dict size $result] != 4} {
        fail "the model's bench gave [dict size $result] bands, not 4"
    }
    return $result
}

# =============================================================================
# Figures
# =============================================================================

# Largest error in percent of the model's figures against the transistors'.
# Both are dicts band -> value, such as frequencies or amplitudes.
proc model::largest_error {model transistors} {
    if {![dict size $transistors]} {
        fail "no transistor frequencies"
    }
    set worst {}
    dict for {band reference} $transistors {
        if {![dict exists $model $band]} {
            fail "the model has no band $band"
        }
        if {$reference <= 0} {
            fail "band $band has a transistor figure of $reference"
        }
        set error [expr {abs([dict get $model $band] / $reference - 1.0) * 100.0}]
        if {$worst eq {} || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Leeson's estimate in dBc/Hz at the offset, for a tank of loaded Q and
# parallel resistance rp (ohm, differential) with a differential peak
# amplitude, and a noise factor: the tank's total noise current over that of
# its loss alone.
proc model::leeson {frequency q rp amplitude factor temp offset} {
    variable boltzmann
    foreach value [list $frequency $q $rp $amplitude $factor $offset] {
        if {$value <= 0} {
            fail "Leeson's estimate needs positive values, not $value"
        }
    }
    set kelvin [expr {$temp + 273.15}]
    set power [expr {$amplitude**2 / (2.0 * $rp)}]
    set spread [expr {1.0 + ($frequency / (2.0 * $q * $offset))**2}]
    return [expr {10.0 * log10(2.0 * $factor * $boltzmann * $kelvin / $power * $spread)}]
}

# =============================================================================
# Bench
# =============================================================================

proc model::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::main {} {
    global env
    variable offset
    variable boltzmann
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set; the bench runs under signoff"
        }
    }
    set root   [file dirname [file dirname [file normalize [info script]]]]
    set folder $env(SIGNOFF_DIR)
    set supply [number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set temp   [number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    set env(ROOT) $root

    # ngspice writes its data files in the working folder
    cd $folder

    # characterisation
    set copy [file join $folder irivco_analog_tank.sp]
    write_text $copy [tank_copy [read_text [file join $root spice irivco_analog.sp]]]
    set deck [file join $folder model_characterise.sp]
    write_text $deck [characterise_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $copy $supply $temp]
    set data [parse [spice $deck [file join $folder model_characterise.log]]]
    set parameters [fit $data $supply $temp]

    # the model's own tuning curve, unscaled, and its steepest step in each
    # band of the fit
    variable fit_bands
    variable fit_tunes
    variable mid
    dict set parameters K_SWING 1.0
    dict set parameters C_SWING_F 0.0
    dict set parameters K_AMPLITUDE 1.0
    lassign [simulate $root $folder $parameters $supply $temp] - predicted curves
    set steepest [dict create]
    foreach band $fit_bands {
        set ranked [lsort -real -decreasing -index 2 [figures::steps [dict get $curves $band]]]
        dict set steepest $band [lindex $ranked 0]
    }

    # amplitude factor and gain scale from settled transients at the VTUNE
    # ends and at both ends of those steps
    set points $fit_tunes
    dict for {band step} $steepest {
        lappend points {*}[lrange $step 0 1]
    }
    set points [lsort -real -unique [lmap point $points {format %g $point}]]
    set fixture [file join $root benches macro_fixture.sp]
    set settled [file join $root benches settled_tank.sp]
    set deck [file join $folder model_fit.sp]
    write_text $deck [transient_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $fixture $settled \
                          $fit_bands $points model_fit]
    spice $deck [file join $folder model_fit.log]
    set swings_fit [dict create]
    set tones_fit [dict create]
    set measured_gains [dict create]
    foreach band $fit_bands {
        set tones [dict create]
        foreach vtune $points {
            set path [file join $folder [format "model_fit_b%d_vt%s.txt" $band $vtune]]
            if {![file isfile $path]} {
                fail "the fit deck wrote no [file tail $path]"
            }
            set signal [figures::tank $path]
            set tone [waveform::frequency $signal]
            dict set tones [format %.1f $vtune] $tone
            if {[format %.1f $vtune] in [lmap tune $fit_tunes {format %.1f $tune}]} {
                dict set swings_fit "$band [format %.1f $vtune]" [waveform::amplitude $signal]
                dict set tones_fit "$band [format %.1f $vtune]" $tone
            }
        }
        lassign [dict get $steepest $band] low high gain
        set measured [expr {([dict get $tones [format %.1f $high]] - [dict get $tones [format %.1f $low]]) \
                            / ($high - $low)}]
        dict set measured_gains $band $measured
        puts [format "band %d: steepest model step %.1f to %.1f V, %.0f MHz/V, transistors %.0f MHz/V" \
                  $band $low $high [expr {$gain / 1e6}] [expr {$measured / 1e6}]]
    }

    # gate swing factor and capacitance under the swing, then the gain scale
    # and the amplitude factor on the model that carries them
    lassign [swing_fit $root $folder $parameters $supply $temp $tones_fit] \
        swing_factor swing_capacitance swing_error curves
    dict set parameters K_SWING $swing_factor
    dict set parameters C_SWING_F $swing_capacitance
    puts [format "gate swing factor %.2f and %.4g F a side under the swing, rms error %.3f%% at %s" \
              $swing_factor $swing_capacitance [expr {100.0 * $swing_error}] [dict keys $tones_fit]]
    set ratios {}
    foreach band $fit_bands {
        lassign [dict get $steepest $band] low high
        set gain [expr {([curve_point $curves $band $high] - [curve_point $curves $band $low]) / ($high - $low)}]
        lappend ratios [expr {[dict get $measured_gains $band] / $gain}]
    }
    set gain_scale [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    puts [format "gain of the transistors over the fitted model's: %s, scale %.4f" $ratios $gain_scale]
    lassign [simulate $root $folder $parameters $supply $temp] - predicted
    set amplitude_scale [amplitude_factor $swings_fit [dict filter $predicted script {point value} {
        expr {[lindex $point 0] in $fit_bands}
    }]]
    dict set parameters K_AMPLITUDE $amplitude_scale
    puts [format "amplitude factor %.4f from %s" $amplitude_scale $swings_fit]

    set channel [open [file join $folder model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel [format "%-16s %.6e" $name $value]
    }
    close $channel

    # model
    set model [lindex [simulate $root $folder $parameters $supply $temp] 0]

    # transistors at mid-tune, which no fit uses
    set deck [file join $folder model_transient.sp]
    write_text $deck [transient_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $fixture $settled \
                          {0 1 2 3} $mid model_tran]
    spice $deck [file join $folder model_transient.log]
    set transistors [dict create]
    set frequencies [dict create]
    set swings [dict create]
    set amplitudes [dict create]
    foreach band {0 1 2 3} {
        set path [file join $folder [format "model_tran_b%d_vt%s.txt" $band $mid]]
        if {![file isfile $path]} {
            fail "the transient deck wrote no [file tail $path]"
        }
        set signal [figures::tank $path]
        dict set transistors $band [waveform::frequency $signal]
        dict set swings $band [waveform::amplitude $signal]
        dict set frequencies $band [dict get $model $band pclk_hz]
        dict set amplitudes $band [dict get $model $band amplitude_v]
    }

    # phase noise, Leeson's estimate with the gates' bias noise added: the
    # worst step of the model's scaled gain times the gates' noise in its
    # middle, as the tuning bench takes it
    set gates [dict create]
    foreach line [dict get $data gatenoise] {
        lassign $line band vtune density
        dict set gates "$band [format %.2f $vtune]" $density
    }
    set worst {}
    foreach noise [dict get $data noise] {
        lassign $noise band tank
        set values [dict get $model $band]
        set rp [dict get $values rp_ohm]
        set factor [expr {$tank**2 * $rp / (4.0 * $boltzmann * ($temp + 273.15))}]
        set tank_dbc [leeson [dict get $values pclk_hz] [dict get $values q] $rp \
                          [dict get $values amplitude_v] $factor $temp $offset]
        set bias_dbc {}
        foreach step [figures::steps [dict get $curves $band]] {
            lassign $step low high gain
            set key "$band [format %.2f [expr {($low + $high) / 2.0}]]"
            if {![dict exists $gates $key]} {
                fail "no gate noise at band $band, VTUNE [lindex $key 1] V"
            }
            set value [figures::bias_dbc [expr {$gain_scale * $gain}] [dict get $gates $key] $offset]
            if {$bias_dbc eq {} || $value > $bias_dbc} {
                set bias_dbc $value
                set where [format "%.1f to %.1f V, %.0f MHz/V scaled" $low $high \
                               [expr {$gain_scale * $gain / 1e6}]]
            }
        }
        set total [expr {10.0 * log10(10**($tank_dbc / 10.0) + 10**($bias_dbc / 10.0))}]
        puts [format "band %d: model %.5f GHz, transistors %.5f GHz, amplitude %.3f V against %.3f V, Q %.2f, noise factor %.2f, tank %.1f and bias %.1f dBc/Hz at the step %s (estimate)" \
                  $band [expr {[dict get $values pclk_hz] / 1e9}] \
                  [expr {[dict get $transistors $band] / 1e9}] \
                  [dict get $values amplitude_v] [dict get $swings $band] \
                  [dict get $values q] $factor $tank_dbc $bias_dbc $where]
        if {$worst eq {} || $total > $worst} {
            set worst $total
        }
    }

    puts [format "mid_error_pct = %.3f" [largest_error $frequencies $transistors]]
    puts [format "amplitude_error_pct = %.3f" [largest_error $amplitudes $swings]]
    puts [format "phase_noise_dbc = %.2f" $worst]
}

if {[info exists argv0] && [::file tail $argv0] eq [::file tail [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
