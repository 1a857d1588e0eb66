# =============================================================================
# vco_core.tcl   Magic layout of the irivco VCO core
# =============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl
# Writes build/layout/vco_core.gds. Coordinates are in um, with x = 0 on the
# axis between the tankp half (x < 0) and the tankn half (x > 0).

# =============================================================================
# Device sizes (spice/vco_core.sp)
# =============================================================================

# MOSFETs: total width, length and fingers of one schematic instance
set size(pair_n)    {w 240   l 0.15 nf 48}
set size(pair_p)    {w 300   l 0.15 nf 60}
set size(tail)      {w 800   l 0.5  nf 160}
set size(tail_b0)   {w 100   l 0.5  nf 20}
set size(tail_b1)   {w 200   l 0.5  nf 40}
set size(diode)     {w 50    l 0.5  nf 10}
set size(switch_b0) {w 262.5 l 0.15 nf 35}
set size(switch_b1) {w 525   l 0.15 nf 70}
set size(pulldown)  {w 4     l 0.15 nf 1}
set size(tg_n)      {w 2     l 0.15 nf 1}
set size(tg_p)      {w 2     l 0.15 nf 1}
set size(tail_off)  {w 1     l 0.15 nf 1}
set size(inv_p)     {w 1     l 0.15 nf 1}
set size(inv_n)     {w 0.42  l 0.15 nf 1}

# Varactors a side, one section for each length, with the total width and
# fingers of its instances
set size(varactor)  {
    short {w 1410 l 0.25 nf 470}
    long  {w 190  l 0.45 nf 63}
}

# MIM capacitors (w x l in um, each at most 30 x 30) and units a side
set size(coupling)    {w 28    l 28}
set size(block)       {w 30    l 30}
set size(block_units) 13
set size(block_last)  {w 23.24 l 23.24}
set size(fixed)       {w 17.7  l 17.7}
set size(bank)        {w 19.17 l 19.17}
set size(bank_lsb)    1
set size(bank_msb)    2

# res_high_po: width and length in um
set size(gate_res)    {w 0.69 l 8}
set size(divider)     {w 0.35 l 50}
set size(bank_bias)   {w 0.35 l 60}
set size(var_feed)    {w 2.85 l 4.9}

# =============================================================================
# Arrangement
# =============================================================================

# pair segments a row, two rows in a checkerboard
set arrange(pair_n)    4
set arrange(pair_p)    6
# tail segments a row, fingers a segment
set arrange(tail_cols) 6
set arrange(tail_nf)   10
# varactor fingers a row in each section, tiles a side, and source and
# drain contact length in percent of the finger: short contacts couple less
# to the gates
set arrange(var_cols)    {short 10 long 9}
set arrange(var_tiles)   4
set arrange(var_contact) 15
# bank switch segments, mirrored about the axis; an odd band 0 count puts
# one segment on the axis
set arrange(switch_b0) 1
set arrange(switch_b1) 2

source layout/draw.tcl

# =============================================================================
# Cross-coupled pair
# =============================================================================

# Two rows of segments in a checkerboard, so that device A (drain on the
# tankp side) and device B share one centroid, with a dummy at each row end.
# nets: source, drain and gate of A and of B, and the well or substrate net.
# The tank bars are inside, no nearer the axis than inner_min, and the gate
# bars outside, or the source bars where the gates are the tank nodes.
# Returns the block's outline and the x of its bars.
proc pair_block {type sizes segments nets y0 inner_min {tail_bars {}}} {
    dict with sizes {}
    set finger [expr {double($w) / $nf}]
    set per_segment [expr {$nf / $segments}]
    set seg [mos $type $finger $l $per_segment]
    set dummy [mos $type $finger $l 2]
    lassign $nets source drain_a drain_b gate_a gate_b bulk
    set pad [dict get $seg pad_y]

    # segment and dummy centres in a row
    set span [- [lindex [dict get $seg strips] end] [lindex [dict get $seg strips] 0]]
    set step [+ $span 1.0]
    set centres {}
    for {set i 0} {$i < $segments} {incr i} {
        lappend centres [expr {($i - ($segments - 1) / 2.0) * $step}]
    }
    set dummy_span [- [lindex [dict get $dummy strips] end] [lindex [dict get $dummy strips] 0]]
    set dummy_x [+ [lindex $centres end] [/ $span 2.0] 1.0 [/ $dummy_span 2.0]]
    set edge [+ $dummy_x [/ [dict get $dummy width] 2.0]]

    # bar columns beyond the dummies
    set inner0 [max [+ $edge 0.6] $inner_min]
    set inner1 [+ $inner0 2.0]
    set outer0 [+ $inner1 0.6]
    set outer1 [+ $outer0 1.0]
    set bus_end $outer1
    set ring_x [+ $bus_end 1.2]

    # rows and channels from the bottom up
    set channel 1.96
    set row_pitch [+ [* 2 $pad] $channel]
    set y_row0 [+ $y0 2.93 $pad]
    set rows [list $y_row0 [+ $y_row0 $row_pitch]]

    foreach y $rows r {0 1} {
        # row buses over the diffusion
        set bus_a [expr {$r == 0 ? $y + 1.6 : $y - 1.6}]
        set bus_b [expr {$r == 0 ? $y - 1.6 : $y + 1.6}]
        set source_x1 [expr {$source eq $bulk ? $ring_x + 0.3 : $bus_end}]
        rect m2 -$source_x1 [- $y 0.5] $source_x1 [+ $y 0.5]
        rect m2 -$bus_end [- $bus_a 0.5] $bus_end [+ $bus_a 0.5]
        rect m2 -$bus_end [- $bus_b 0.5] $bus_end [+ $bus_b 0.5]

        set i -1
        foreach x $centres {
            incr i
            set device [expr {($i + $r) % 2 == 0 ? "a" : "b"}]
            place [dict get $seg def] $x $y
            for {set k 0} {$k <= $per_segment} {incr k} {
                if {$k % 2 == 0} {
                    strip_via $seg $x $k $y
                } else {
                    strip_via $seg $x $k [set bus_$device]
                }
            }
            set top [gate_strap $seg $x $y top]
            set bottom [gate_strap $seg $x $y bottom]

            # risers into the channel buses: the lower bus of a channel takes
            # the gate of A, the upper one the gate of B
            set up_x [- $x 1.0]
            set down_x [+ $x 1.0]
            set above [expr {$device eq "a" ? $top + 0.63 : $top + 1.33}]
            set below [expr {$device eq "a" ? $bottom - 1.33 : $bottom - 0.63}]
            rect m1 [- $up_x 0.13] $top [+ $up_x 0.13] [+ $above 0.16]
            via via1 $up_x $above 0 0 v h
            rect m1 [- $down_x 0.13] [- $below 0.16] [+ $down_x 0.13] $bottom
            via via1 $down_x $below 0 0 v h
        }

        # dummies: every terminal on the bulk net through one m1 plate
        foreach side {-1 1} {
            set x [* $side $dummy_x]
            place [dict get $dummy def] $x $y
            set half_x [/ [dict get $dummy width] 2.0]
            set half_y [+ $pad 0.13]
            rect m1 [- $x $half_x] [- $y $half_y] [+ $x $half_x] [+ $y $half_y]
            rect m1 [* $side $ring_x] [- $y 0.3] $x [+ $y 0.3]
        }
    }

    # channel buses: below row 0, between the rows, above row 1
    set bottom0 [- [lindex $rows 0] $pad]
    set top0 [+ [lindex $rows 0] $pad]
    set top1 [+ [lindex $rows 1] $pad]
    set gate_buses [list \
        a [- $bottom0 1.33] b [- $bottom0 0.63] \
        a [+ $top0 0.63]    b [+ $top0 1.33] \
        a [+ $top1 0.63]    b [+ $top1 1.33]]
    foreach {net y} $gate_buses {
        rect m2 -$bus_end [- $y 0.2] $bus_end [+ $y 0.2]
    }

    set y_low [- $bottom0 1.33 0.2 0.6]
    set y_high [+ $top1 1.33 0.2 0.6]

    # bars: the tank inside, then the gates or the sources
    rect m3 -$inner1 $y_low -$inner0 $y_high
    rect m3 $inner0 $y_low $inner1 $y_high
    set middle [/ [+ $inner0 $inner1] 2.0]
    foreach y $rows r {0 1} {
        set bus_a [expr {$r == 0 ? $y + 1.6 : $y - 1.6}]
        set bus_b [expr {$r == 0 ? $y - 1.6 : $y + 1.6}]
        via via2 -$middle $bus_a 1.8 0.8
        via via2 $middle $bus_b 1.8 0.8
    }
    set outside [/ [+ $outer0 $outer1] 2.0]
    set gate_middle [expr {$gate_a eq $drain_b ? $middle : $outside}]
    rect m3 -$outer1 $y_low -$outer0 $y_high
    rect m3 $outer0 $y_low $outer1 $y_high
    # the gate of B is on the A side, since B's gate is driven from A's drain
    foreach {net y} $gate_buses {
        if {$net eq "b"} {
            via via2 -$gate_middle $y 0.8 0.28
        } else {
            via via2 $gate_middle $y 0.8 0.28
        }
    }

    # source to the outer bars and the ring, or to the tail bars
    foreach y $rows {
        if {$source eq $bulk} {
            via via1 -$ring_x $y 0.26 0.8
            via via1 $ring_x $y 0.26 0.8
            via via2 -$outside $y 0.8 0.8
            via via2 $outside $y 0.8 0.8
        }
    }
    foreach x $tail_bars {
        foreach y $rows {
            via via2 $x $y 0.6 0.8
        }
    }

    ring [expr {$bulk eq "vss" ? "p" : "n"}] -$ring_x [- $y_low 0.3] $ring_x [+ $y_high 0.3]
    return [dict create x0 [- -$ring_x 0.5] x1 [+ $ring_x 0.5] y0 [- $y_low 0.8] \
        y1 [+ $y_high 0.8] inner [list $inner0 $inner1] outer [list $outer0 $outer1] \
        rows $rows y_low $y_low y_high $y_high]
}

# =============================================================================
# Tail array
# =============================================================================

# Segments of one gate net each, mirrored about the axis. The band segments
# are spread over the rows. The mirror diode takes the two slots beside the
# axis in the middle row, half its fingers in each, with its drains on a
# piece of that row's tail bus joined to the vbp bus. Every row's vdd bus
# rises at supply_taps to the met4 supply plate. Returns the block outline
# and its bars.
proc tail_block {y0 tail_bars supply_taps} {
    global size arrange
    set columns $arrange(tail_cols)
    set per_segment $arrange(tail_nf)
    set finger [expr {double([dict get $size(tail) w]) / [dict get $size(tail) nf]}]
    set l [dict get $size(tail) l]
    set counts [list \
        vbp   [expr {2 * [dict get $size(tail) nf] / $per_segment}] \
        gate0 [expr {[dict get $size(tail_b0) nf] / $per_segment}] \
        gate1 [expr {[dict get $size(tail_b1) nf] / $per_segment}] \
        diode 2]
    set total [+ {*}[dict values $counts]]
    dict for {net count} $counts {
        if {$count % 2 != 0 || $columns % 2 != 0} {
            error "tail: $count $net segments cannot be mirrored in rows of $columns"
        }
    }
    set rows [expr {($total + $columns - 1) / $columns}]
    set half [/ $columns 2]

    # Slots left over in a full array are dummies, at the outer ends of the
    # top row. The band segments go first, one mirrored pair at a time,
    # spread over the rows.
    array set slot {}
    set spare [expr {($rows * $columns - $total) / 2}]
    for {set c 0} {$c < $spare} {incr c} {
        set slot([- $rows 1],$c) dummy
    }
    set centre_row [expr {$rows / 2}]
    set slot($centre_row,[- $half 1]) diode
    foreach net {gate1 gate0} {
        set pairs [/ [dict get $counts $net] 2]
        for {set i 0} {$i < $pairs} {incr i} {
            set first [expr {int(($i + 0.5) * $rows / $pairs)}]
            set placed 0
            for {set j 0} {$j < $rows && !$placed} {incr j} {
                set r [expr {($first + $j) % $rows}]
                foreach c [lsort -unique [list 1 [- $half 1] 0]] {
                    if {![info exists slot($r,$c)]} {
                        set slot($r,$c) $net
                        set placed 1
                        break
                    }
                }
            }
        }
    }
    set main 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $half} {incr c} {
            if {![info exists slot($r,$c)]} {
                set slot($r,$c) vbp
                incr main 2
            }
        }
    }
    if {$main != [dict get $counts vbp]} {
        error "tail: $main vbp segments placed for [dict get $counts vbp]"
    }

    set seg [mos sky130_fd_pr__pfet_01v8 $finger $l $per_segment]
    set dummy [mos sky130_fd_pr__pfet_01v8 $finger $l 2]
    set diode_nf [expr {[dict get $size(diode) nf] / 2}]
    set diode [mos sky130_fd_pr__pfet_01v8 $finger $l $diode_nf]
    set pad [dict get $seg pad_y]
    set span [- [lindex [dict get $seg strips] end] [lindex [dict get $seg strips] 0]]
    set step [+ $span 1.0]
    set diode_span [- [lindex [dict get $diode strips] end] [lindex [dict get $diode strips] 0]]
    set diode_x [expr {$step / 2.0 + $diode_span / 2.0 + 0.3}]
    set cut_x [+ $diode_x 0.6]
    set dummy_span [- [lindex [dict get $dummy strips] end] [lindex [dict get $dummy strips] 0]]
    set dummy_x [expr {($half - 0.5) * $step + $span / 2.0 + 1.0 + $dummy_span / 2.0}]
    set edge [+ $dummy_x [/ [dict get $dummy width] 2.0]]
    set inner0 [+ $edge 0.6]
    set inner1 [+ $inner0 1.0]
    set outer0 [+ $inner1 0.6]
    set outer1 [+ $outer0 1.0]
    set ring_x [+ $outer1 1.2]

    set pitch [+ [* 2 $pad] 2.45]
    set y_first [+ $y0 1.3 $pad]
    set buses {vbp 0.63 gate0 1.33 gate1 2.03}
    for {set r 0} {$r < $rows} {incr r} {
        set y [+ $y_first [* $r $pitch]]
        set vdd_bus [- $y 1.3]
        set tail_bus [+ $y 1.3]
        rect m2 [- -$ring_x 0.3] [- $vdd_bus 0.8] [+ $ring_x 0.3] [+ $vdd_bus 0.8]
        via via1 -$ring_x $vdd_bus 0.26 1.2
        via via1 $ring_x $vdd_bus 0.26 1.2
        if {$r == $centre_row} {
            # diode drains up to the vbp bus on the axis; the tail bars
            # over the diode skip this row
            rect m2 -$outer1 [- $tail_bus 0.8] -$cut_x [+ $tail_bus 0.8]
            rect m2 $cut_x [- $tail_bus 0.8] $outer1 [+ $tail_bus 0.8]
            rect m2 -$diode_x [- $tail_bus 0.8] $diode_x [+ $tail_bus 0.8]
            rect m2 -0.5 $tail_bus 0.5 [+ $y $pad [dict get $buses vbp] 0.2]
        } else {
            rect m2 -$outer1 [- $tail_bus 0.8] $outer1 [+ $tail_bus 0.8]
        }
        foreach x $supply_taps {
            stack 2 4 [- $x 0.3] [- $vdd_bus 0.6] [+ $x 0.3] [+ $vdd_bus 0.6]
        }
        foreach x $tail_bars {
            if {$r != $centre_row || abs($x) > $cut_x + 0.4} {
                via via2 $x $tail_bus 0.6 1.2
            }
        }

        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {($c - ($columns - 1) / 2.0) * $step}]
            set net $slot($r,[min $c [- $columns 1 $c]])
            if {$net eq "diode"} {
                place [dict get $diode def] $x $y
                for {set k 0} {$k <= $diode_nf} {incr k} {
                    strip_via $diode $x $k [expr {$k % 2 == 0 ? $vdd_bus : $tail_bus}]
                }
                set top [gate_strap $diode $x $y top]
                set bus [+ $top [dict get $buses vbp]]
                rect m1 [- $x 0.13] $top [+ $x 0.13] [+ $bus 0.16]
                via via1 $x $bus 0 0 v h
                continue
            }
            place [dict get $seg def] $x $y
            if {$net eq "dummy"} {
                # every strip on vdd, the gate strap joined to the first one
                for {set k 0} {$k <= $per_segment} {incr k} {
                    strip_via $seg $x $k $vdd_bus
                }
                set first [+ $x [lindex [dict get $seg strips] 0]]
                set top [gate_strap $seg $x $y top [list [- $first 0.13] $first]]
                rect m1 [- $first 0.13] $y [+ $first 0.13] $top
                continue
            }
            for {set k 0} {$k <= $per_segment} {incr k} {
                strip_via $seg $x $k [expr {$k % 2 == 0 ? $vdd_bus : $tail_bus}]
            }
            set top [gate_strap $seg $x $y top]
            set riser [expr {$x - $step / 4.0}]
            set bus [+ $top [dict get $buses $net]]
            rect m1 [- $riser 0.13] $top [+ $riser 0.13] [+ $bus 0.16]
            via via1 $riser $bus 0 0 v h
        }
        foreach {net offset} $buses {
            set bus [+ $y $pad $offset]
            rect m2 -$outer1 [- $bus 0.2] $outer1 [+ $bus 0.2]
        }
        tap_row n -$ring_x $ring_x [+ $y $pad 1.0]

        foreach side {-1 1} {
            set x [* $side $dummy_x]
            place [dict get $dummy def] $x $y
            set half_x [/ [dict get $dummy width] 2.0]
            set half_y [+ $pad 0.13]
            rect m1 [- $x $half_x] [- $y $half_y] [+ $x $half_x] [+ $y $half_y]
            rect m1 [* $side $ring_x] [- $y 0.3] $x [+ $y 0.3]
        }
    }

    # gate bars: vbp inside on both sides, gate0 outside on the tankp side,
    # gate1 outside on the tankn side
    set y_low [- $y_first $pad 0.2]
    set y_high [expr {$y_first + ($rows - 1) * $pitch + $pad + 2.03 + 0.6}]
    rect m3 -$inner1 $y_low -$inner0 $y_high
    rect m3 $inner0 $y_low $inner1 $y_high
    rect m3 -$outer1 $y_low -$outer0 $y_high
    rect m3 $outer0 $y_low $outer1 $y_high
    set middle [/ [+ $inner0 $inner1] 2.0]
    set outside [/ [+ $outer0 $outer1] 2.0]
    for {set r 0} {$r < $rows} {incr r} {
        set base [+ $y_first [* $r $pitch] $pad]
        via via2 -$middle [+ $base 0.63] 0.8 0.28
        via via2 $middle [+ $base 0.63] 0.8 0.28
        via via2 -$outside [+ $base 1.33] 0.8 0.28
        via via2 $outside [+ $base 2.03] 0.8 0.28
    }

    # vdd bars over the ring sides
    foreach side {-1 1} {
        set x [* $side $ring_x]
        rect m3 [- $x 0.5] [- $y_low 0.5] [+ $x 0.5] [+ $y_high 0.3]
        for {set r 0} {$r < $rows} {incr r} {
            via via2 $x [expr {$y_first + $r * $pitch - 1.3}] 0.6 1.2
        }
    }

    ring n -$ring_x [- $y_low 0.5] $ring_x [+ $y_high 0.3]
    return [dict create x0 [- -$ring_x 0.5] x1 [+ $ring_x 0.5] y0 [- $y_low 1.0] \
        y1 [+ $y_high 0.8] inner [list $inner0 $inner1] outer [list $outer0 $outer1] \
        y_low $y_low y_high $y_high ring_x $ring_x]
}

# =============================================================================
# Varactors
# =============================================================================

# Each varactor section with its finger width and length, fingers a row,
# rows of each tile, the row pitch, which comes from the generator as the
# finger pitch does, and the height of its lowest gate row above the block's
# foot. The sections stack upwards in the order of size(varactor), 1.2 um
# apart, since each has its own row pitch. Varactor fingers have short
# source and drain contacts.
proc varactor_sections {} {
    global size arrange
    set tiles $arrange(var_tiles)
    set cover $arrange(var_contact)
    set sections {}
    set y 3.2
    foreach {name sizes} $size(varactor) {
        dict with sizes {}
        set columns [dict get $arrange(var_cols) $name]
        if {$nf % $columns != 0} {
            error "varactors: $nf $name fingers do not fill rows of $columns"
        }
        set total_rows [/ $nf $columns]
        set rows {}
        for {set t 0} {$t < $tiles} {incr t} {
            lappend rows [expr {$total_rows / $tiles + ($t < $total_rows % $tiles ? 1 : 0)}]
        }
        set finger [expr {double($w) / $nf}]
        set shape [list w $finger l $l nf $columns poverlap 1 guard 0 \
            diffcov $cover viasrc $cover viadrn $cover]
        lassign [generate sky130_fd_pr__pfet_01v8 [concat $shape m 2]] - - two
        lassign [generate sky130_fd_pr__pfet_01v8 [concat $shape m 3]] - - three
        set dy [- $three $two]
        set tallest [max {*}$rows]
        lappend sections [dict create finger $finger l $l columns $columns rows $rows \
            tallest $tallest dy $dy bottom $y]
        set y [+ $y [* $tallest $dy] 1.2]
    }
    return $sections
}

# Block MIM units in rows of two from y_first up, an odd last unit alone.
# Each row is {bottom unit ...}, a unit {w l}, and the row pitch follows its
# tallest unit. Returns the rows and the top of the highest plate.
proc block_rows {y_first} {
    global size
    set units [lrepeat $size(block_units) $size(block)]
    lappend units $size(block_last)
    set rows {}
    set y $y_first
    set top $y_first
    for {set n 0} {$n < [llength $units]} {incr n 2} {
        set row [lrange $units $n [+ $n 1]]
        set tallest 0
        foreach unit $row {
            set tallest [max $tallest [dict get $unit l]]
        }
        lappend rows [list $y {*}$row]
        set top [+ $y $tallest 0.4]
        set y [+ $top 4.0]
    }
    return [list $rows $top]
}

# height of a varactor block over its foot
proc varactor_height {} {
    set sections [varactor_sections]
    set last [lindex $sections end]
    set y_top [+ [dict get $last bottom] [* [dict get $last tallest] [dict get $last dy]]]
    lassign [block_rows [+ [dict get [lindex $sections 0] bottom] 1.0]] - mim_top
    return [max [+ $y_top 2.8] [+ $mim_top 3.4]]
}

# Every varactor finger of one side, section over section, each as tiles of
# its fingers a row by some rows, with an n-tap column on each side of a tile
# so that no p+ diffusion is more than 15 um from a well tap, and the block
# MIM units in two columns over them. A tile stands in a slot as wide as the
# widest tile of that slot, so the tap columns run through all sections.
# side is -1 for the tankp half, 1 for tankn; x_inner is the |x| of the
# block's inner edge. The gate rows run out in m2 to the nearest of three m3
# bars of the gate node (both ends and the gap between the MIM columns),
# which also carry the MIMs' bottom plates; via2 keeps clear of the MIMs
# themselves. Sources and drains leave in m2 to vss bars at both ends, the
# well taps down to an m2 vtune bar.
proc varactor_block {side x_inner y0} {
    global size arrange
    set tiles $arrange(var_tiles)
    set cover $arrange(var_contact)
    set contact [list diffcov $cover viasrc $cover viadrn $cover]
    set sections [varactor_sections]

    # tiles of every section and the width of every slot
    set slots [lrepeat $tiles 0.0]
    set cells {}
    foreach section $sections {
        dict with section {}
        set section_cells {}
        foreach count_rows $rows t [lsearch -all $rows *] {
            set tile [mos sky130_fd_pr__pfet_01v8 $finger $l $columns \
                [list m $count_rows poverlap 1 {*}$contact]]
            set span [- [lindex [dict get $tile strips] end] [lindex [dict get $tile strips] 0]]
            lset slots $t [max [lindex $slots $t] $span]
            lappend section_cells $tile
        }
        lappend cells $section_cells
    }

    # The gate bars at both ends must stay 2.3 um outside the two MIM
    # columns, so narrow tiles are spread apart at the tap columns.
    set widest [max [dict get $size(block) w] [dict get $size(block_last) w]]
    set plate_x [+ $widest 1.86]
    set pitch_x [+ $plate_x 2.0]
    set needed [* 2 [+ $pitch_x 2.0]]
    set drawn [+ [+ {*}$slots] [* 2.4 [- $tiles 1]]]
    set spread [expr {$tiles > 1 ? max(0.0, ($needed - $drawn) / ($tiles - 1)) : 0.0}]
    set spread [expr {ceil($spread / 0.01) * 0.01}]

    # across, from the inner edge out: vss bar, ring, well, taps and slots
    set vss_in [list $x_inner [+ $x_inner 2.0]]
    set ring_in [+ $x_inner 3.0]
    set well_in [+ $x_inner 4.0]
    set taps [list [+ $well_in 0.6]]
    set centres {}
    foreach slot $slots {
        set gap [expr {[llength $centres] == 0 ? 0.0 : $spread / 2.0}]
        set xc [+ [lindex $taps end] 1.2 $gap [/ $slot 2.0]]
        lappend centres $xc
        set gap [expr {[llength $centres] == $tiles ? 0.0 : $spread / 2.0}]
        lappend taps [+ $xc [/ $slot 2.0] 1.2 $gap]
    }
    set well_out [+ [lindex $taps end] 0.6]
    set ring_out [+ $well_out 1.0]
    set vss_out [list [+ $ring_out 1.0] [+ $ring_out 3.0]]

    # up, from the bottom: ring, well, vtune bar, sections, well, ring
    set last [lindex $sections end]
    set ring_low [+ $y0 0.5]
    set well_low [+ $y0 1.5]
    set y_vtune [+ $y0 2.3]
    set y_bottom [+ $y0 [dict get [lindex $sections 0] bottom]]
    set y_top [+ $y0 [dict get $last bottom] [* [dict get $last tallest] [dict get $last dy]]]
    set well_high [+ $y_top 1.0]
    set ring_high [+ $y_top 2.0]

    # tiles, bottom-aligned in each section so that their rows line up
    set gate_spans {}
    foreach section $sections section_cells $cells {
        dict with section {}
        set base [+ $y0 $bottom]

        # Under L 0.26 the generator alternates the poly contacts between the
        # finger ends and shares none between rows, so the m1 of a gate row
        # covers the contacts of the rows on both sides.
        set strap [expr {$l < 0.26 ? ($dy - $finger) / 2.0 - 0.2 : 0.13}]
        set spans {}
        foreach tile $section_cells count_rows $rows xc $centres {
            set x [* $side $xc]
            place [dict get $tile def] $x [+ $base [/ [* $count_rows $dy] 2.0]]
            set gates [dict get $tile gates]
            set half [dict get $tile pad_half]
            set span_gates [expr {abs([lindex $gates end] - [lindex $gates 0]) / 2.0 + $half}]
            lappend spans [- $xc $span_gates] [+ $xc $span_gates]

            # gate rows: m1 over the contacts, via1 every third finger
            for {set g 0} {$g <= $count_rows} {incr g} {
                set y [+ $base [* $g $dy]]
                rect m1 [- $x $span_gates] [- $y $strap] [+ $x $span_gates] [+ $y $strap]
                for {set k 1} {$k < $columns} {incr k 3} {
                    via via1 [+ $x [lindex $gates $k]] $y 0 0 h h
                }
            }

            # sources and drains: every strip to the vss strap of its row
            for {set r 0} {$r < $count_rows} {incr r} {
                set y [expr {$base + ($r + 0.5) * $dy}]
                foreach strip [dict get $tile strips] {
                    via via1 [+ $x $strip] $y 0 0 v h
                }
            }
        }
        lappend gate_spans $spans

        # m2 straps: source and drain rows, no wider than their vias since
        # they cross every gate, out to the vss bars
        for {set r 0} {$r < $tallest} {incr r} {
            set y [expr {$base + ($r + 0.5) * $dy}]
            rect m2 [* $side [lindex $vss_in 0]] [- $y 0.2] [* $side [lindex $vss_out 1]] [+ $y 0.2]
            foreach bar [list $vss_in $vss_out] {
                via via2 [* $side [/ [+ {*}$bar] 2.0]] $y 1.6 0.28
            }
            via via1 [* $side $ring_in] $y 0.26 0.26
            via via1 [* $side $ring_out] $y 0.26 0.26
        }
    }
    set first_gate [min {*}[lmap spans $gate_spans {lindex $spans 0}]]
    set last_gate [max {*}[lmap spans $gate_spans {lindex $spans end}]]

    # Block MIM units in two columns from the foot of the tiles up, through
    # any further rows above the well. A narrower unit keeps its plate
    # against the gap between the columns, and an odd last unit sits alone
    # on the centre line of the block.
    set mid_x [expr {($first_gate + $last_gate) / 2.0}]
    set mim_x0 [- $mid_x $pitch_x]
    set mim_x1 [+ $mid_x $pitch_x]
    set mim_y0 [+ $y_bottom 1.0]
    lassign [block_rows $mim_y0] mim_rows mim_y1
    set bars [list [+ $first_gate 0.6] $mid_x [- $last_gate 0.6]]
    set gap_top $mim_y0
    set straps {}
    foreach row $mim_rows {
        set units [lassign $row row_y]
        if {[llength $units] == 1} {
            set unit [lindex $units 0]
            dict with unit {}
            set gap_top [+ $row_y [/ [+ $l 0.4] 2.0]]
            mim $w $l [* $side $mid_x] $gap_top [expr {$side > 0}]
            continue
        }
        set tops {}
        foreach unit $units direction {-1 1} {
            dict with unit {}
            set half_x [/ [+ $w 1.86] 2.0]
            set xc [+ $mid_x [* $direction [+ 1.0 $half_x]]]
            set yc [+ $row_y [/ [+ $l 0.4] 2.0]]
            mim $w $l [* $side $xc] $yc [expr {$side > 0}]
            lappend tops [+ $row_y $l 0.4]
            if {$yc <= $y_top} {
                lappend straps $direction [+ $xc [* $direction [- $half_x 0.5]]] $yc
            }
        }
        set gap_top [min {*}$tops]
    }

    # gate node bars: both ends of the tiles and the gap between the MIM
    # columns, joined to the plates in m3; the via2 are all clear of the MIMs
    foreach section $sections spans $gate_spans {
        dict with section {}
        set base [+ $y0 $bottom]

        # Gate rows in m2 stop at the nearest bar, not across the tap gaps,
        # to keep the gate node off the well.
        foreach {a b} $spans {
            set centre [/ [+ $a $b] 2.0]
            set nearest [lindex $bars 0]
            foreach bar $bars {
                if {abs($bar - $centre) < abs($nearest - $centre)} {
                    set nearest $bar
                }
            }
            set x0 [min $a [- $nearest 0.3]]
            set x1 [max $b [+ $nearest 0.3]]
            for {set g 0} {$g <= $tallest} {incr g} {
                set y [+ $base [* $g $dy]]
                rect m2 [* $side $x0] [- $y 0.2] [* $side $x1] [+ $y 0.2]
            }
        }
        foreach bar $bars {
            for {set g 0} {$g <= $tallest} {incr g} {
                via via2 [* $side $bar] [+ $base [* $g $dy]] 0.28 0.28
            }
        }
    }
    foreach bar $bars {
        set x [* $side $bar]
        rect m3 [- $x 0.3] [- $y_bottom 0.3] [+ $x 0.3] [+ $y_top 0.3]
    }
    rect m3 [* $side [- $mid_x 1.0]] $mim_y0 [* $side [+ $mid_x 1.0]] $gap_top
    foreach {direction edge yc} $straps {
        set bar [lindex $bars [expr {$direction < 0 ? 0 : 2}]]
        rect m3 [* $side $bar] [- $yc 1.0] [* $side $edge] [+ $yc 1.0]
    }

    # vss bars, up past the well beside any stacked MIM row
    foreach bar [list $vss_in $vss_out] {
        rect m3 [* $side [lindex $bar 0]] $y0 [* $side [lindex $bar 1]] [max [+ $ring_high 0.2] $mim_y1]
    }

    # well, taps and the vtune bar
    rect nwell [* $side $well_in] $well_low [* $side $well_out] $well_high
    rect m2 [* $side [- [lindex $taps 0] 0.3]] [- $y_vtune 0.3] \
        [* $side [+ [lindex $taps end] 0.3]] [+ $y_vtune 0.3]
    foreach tap $taps {
        tap_column n [* $side $tap] [- $y_vtune 0.3] [+ $y_top 0.3]
        via via1 [* $side $tap] $y_vtune 0.26 0.26 v h
    }
    ring p [* $side $ring_in] $ring_low [* $side $ring_out] $ring_high

    return [dict create x_inner $x_inner x_outer [+ [lindex $vss_out 1] 0.5] \
        y0 $y0 y1 [max [+ $ring_high 0.8] [+ $mim_y1 3.4]] vss_in $vss_in vss_out $vss_out \
        y_vtune $y_vtune taps $taps ring_high $ring_high gate_bars $bars \
        mim [list $mim_x0 $mim_y0 $mim_x1 [+ $mim_y1 2.4]] y_bottom $y_bottom]
}

# =============================================================================
# Small devices
# =============================================================================

# A row of single-finger devices with the gate contact on top only, so that
# both strips leave downwards in m1 to m2 tracks under the row and the gate
# upwards to m2 tracks over it. devices: {type size drain gate source}, all
# of the row's well kind; a size of nf fingers becomes nf devices side by
# side. The lowest track is at y_base and all run from x_left to x_right.
# Returns a dict NET/below or NET/above -> y of the track, and the row's own
# width and its top track.
proc small_row {devices x_left x_right y_base} {
    global size
    set single {}
    foreach device $devices {
        lassign $device type key drain gate source
        for {set k 0} {$k < [dict get $size($key) nf]} {incr k} {
            lappend single $device
        }
    }
    set devices $single
    set below {}
    set above {}
    foreach device $devices {
        lassign $device type key drain gate source
        foreach net [list $drain $source] {
            if {$net ni $below} {lappend below $net}
        }
        if {$gate ni $above} {lappend above $gate}
    }

    set cells {}
    set width 0
    foreach device $devices {
        lassign $device type key
        dict with size($key) {}
        set cell [mos $type [expr {double($w) / $nf}] $l 1 {topc 1 botc 0}]
        lappend cells $cell
        set width [+ $width [dict get $cell width] 2.0]
    }

    set tallest 0
    set top 0
    foreach cell $cells {
        set tallest [max $tallest [dict get $cell w]]
        set top [max $top [dict get $cell pad_y]]
    }
    set y [expr {$y_base + 0.7 * ([llength $below] - 1) + 1.0 + $tallest / 2.0}]
    set tracks {}
    foreach net $below {
        dict set tracks $net/below [expr {$y - $tallest / 2.0 - 1.0 - 0.7 * [lsearch $below $net]}]
    }
    foreach net $above {
        dict set tracks $net/above [expr {$y + $top + 1.0 + 0.7 * [lsearch $above $net]}]
    }
    dict for {net track} $tracks {
        rect m2 $x_left [- $track 0.2] $x_right [+ $track 0.2]
    }

    set x [expr {($x_left + $x_right - $width) / 2.0 + 1.0}]
    foreach device $devices cell $cells {
        lassign $device type key drain gate source
        set x [+ $x [/ [dict get $cell width] 2.0]]
        place [dict get $cell def] $x [- $y [dict get $cell shift]]
        set half_w [/ [dict get $cell w] 2.0]
        foreach k {0 1} net [list $drain $source] {
            set strip [+ $x [lindex [dict get $cell strips] $k]]
            set track [dict get $tracks $net/below]
            rect m1 [- $strip 0.13] [- $track 0.16] [+ $strip 0.13] [- $y $half_w]
            via via1 $strip $track 0 0 v h
        }
        set pad [+ $y [dict get $cell pad_y]]
        set track [dict get $tracks $gate/above]
        rect m1 [- $x 0.13] $pad [+ $x 0.13] [+ $track 0.16]
        via via1 $x $track 0 0 v h
        set x [+ $x [/ [dict get $cell width] 2.0] 2.0]
    }
    dict set tracks top [dict get $tracks [lindex $above end]/above]
    dict set tracks width $width
    return $tracks
}

# =============================================================================
# Band switches
# =============================================================================

# One row of switch segments mirrored about the axis (band 0 nearest), each
# strip alternating between the bank nodes of its bit, with the pull-downs in
# a row underneath. An odd band 0 count puts one segment on the axis. Bars:
# bank?p and b0 on the tankp side, bank?n and b1 on the tankn side.
proc switch_block {y0} {
    global size arrange
    set segments {}
    foreach bit {0 1} {
        dict with size(switch_b$bit) {}
        set count $arrange(switch_b$bit)
        if {$nf % $count != 0} {
            error "switches: band $bit has $nf fingers for $count segments"
        }
        lappend segments $bit [expr {$nf / $count}] [/ $count 2] \
            [expr {double($w) / $nf}] $l
    }
    lassign $segments - per_0 side_0 finger l - per_1 side_1
    if {$per_0 != $per_1} {
        error "switches: band 0 and band 1 segments differ ($per_0, $per_1 fingers)"
    }
    if {$arrange(switch_b1) % 2 != 0} {
        error "switches: band 1 segments cannot be mirrored"
    }
    set centred [expr {$arrange(switch_b0) % 2}]
    if {$centred && $per_0 % 2 == 0} {
        error "switches: a segment on the axis needs an odd finger count"
    }
    set seg [mos sky130_fd_pr__nfet_01v8 $finger $l $per_0]
    set dummy [mos sky130_fd_pr__nfet_01v8 $finger $l 2]
    set pad [dict get $seg pad_y]
    set span [- [lindex [dict get $seg strips] end] [lindex [dict get $seg strips] 0]]
    set step [+ $span 1.0]
    set order [concat [lrepeat $side_0 0] [lrepeat $side_1 1]]
    set first [expr {$centred ? 1.0 : 0.5}]
    set dummy_span [- [lindex [dict get $dummy strips] end] [lindex [dict get $dummy strips] 0]]
    set dummy_x [expr {([llength $order] - 1 + $first) * $step + $span / 2.0 + 1.0 + $dummy_span / 2.0}]
    set edge [+ $dummy_x [/ [dict get $dummy width] 2.0]]
    set bars {}
    set x [+ $edge 0.6]
    foreach name {bank0 bank1 gate} {
        dict set bars $name [list $x [+ $x 1.0]]
        set x [+ $x 1.6]
    }
    set bus_end [- $x 0.6]
    set ring_x [+ $bus_end 1.2]

    set tracks [small_row [list \
        {sky130_fd_pr__nfet_01v8 pulldown bank1p b1 vss} \
        {sky130_fd_pr__nfet_01v8 pulldown bank0p b0 vss} \
        {sky130_fd_pr__nfet_01v8 pulldown bank0n b0 vss} \
        {sky130_fd_pr__nfet_01v8 pulldown bank1n b1 vss}] \
        -$bus_end $bus_end [+ $y0 1.7]]
    # The row centre sits half a finger over the pull-down gate tracks, so
    # that its lower gate buses keep clear of them at any finger width.
    set y [+ [dict get $tracks top] $pad 2.25]
    dict unset tracks width
    dict unset tracks top
    set buses [dict create bank1p 1.8 bank0p 0.6 bank0n -0.6 bank1n -1.8]
    dict for {net offset} $buses {
        rect m2 -$bus_end [+ $y $offset -0.4] $bus_end [+ $y $offset 0.4]
    }
    set top [+ $y $pad]
    set bottom [- $y $pad]
    foreach offset {0.63 1.33} {
        rect m2 -$bus_end [+ $top $offset -0.2] $bus_end [+ $top $offset 0.2]
        rect m2 -$bus_end [- $bottom $offset 0.2] $bus_end [- $bottom $offset -0.2]
    }

    # With an odd finger count a mirrored segment ends on the other bank
    # node, so every segment starts on the p node to keep the mirror.
    set placements {}
    if {$centred} {
        lappend placements 0 0.0 p n
    }
    foreach side {-1 1} {
        set near [expr {$side < 0 || $per_0 % 2 ? "p" : "n"}]
        set far [expr {$near eq "p" ? "n" : "p"}]
        foreach bit $order j [lsearch -all $order *] {
            lappend placements $bit [expr {$side * ($j + $first) * $step}] $near $far
        }
    }
    foreach {bit x near far} $placements {
        place [dict get $seg def] $x $y
        for {set k 0} {$k <= $per_0} {incr k} {
            set net bank$bit[expr {$k % 2 == 0 ? $near : $far}]
            strip_via $seg $x $k [+ $y [dict get $buses $net]]
        }
        gate_strap $seg $x $y top
        gate_strap $seg $x $y bottom
        set riser [expr {$bit == 0 ? 0.63 : 1.33}]
        set up_x [- $x 1.0]
        set down_x [+ $x 1.0]
        rect m1 [- $up_x 0.13] $top [+ $up_x 0.13] [+ $top $riser 0.16]
        via via1 $up_x [+ $top $riser] 0 0 v h
        rect m1 [- $down_x 0.13] [- $bottom $riser 0.16] [+ $down_x 0.13] $bottom
        via via1 $down_x [- $bottom $riser] 0 0 v h
    }
    foreach side {-1 1} {
        set x [* $side $dummy_x]
        place [dict get $dummy def] $x $y
        set half_x [/ [dict get $dummy width] 2.0]
        rect m1 [- $x $half_x] [- $bottom 0.13] [+ $x $half_x] [+ $top 0.13]
        rect m1 [* $side $ring_x] [- $y 0.3] $x [+ $y 0.3]
    }

    # the pull-downs under the row hold both plates of an open unit at VSS
    via via1 -$ring_x [dict get $tracks vss/below] 0.26 0.26 v h
    via via1 $ring_x [dict get $tracks vss/below] 0.26 0.26 v h
    rect m2 [- -$ring_x 0.3] [- [dict get $tracks vss/below] 0.2] [+ $ring_x 0.3] [+ [dict get $tracks vss/below] 0.2]

    # bars and their vias
    set y_low [- [dict get $tracks bank1n/below] 0.6]
    set y_high [+ $top 1.33 0.6]
    foreach side {-1 1} {
        foreach name {bank0 bank1 gate} {
            lassign [dict get $bars $name] a b
            rect m3 [* $side $a] $y_low [* $side $b] $y_high
        }
    }
    foreach {name side bus_y} [list \
        bank0 -1 [+ $y 0.6] bank0 1 [- $y 0.6] bank1 -1 [+ $y 1.8] bank1 1 [- $y 1.8] \
        bank0 -1 [dict get $tracks bank0p/below] bank0 1 [dict get $tracks bank0n/below] \
        bank1 -1 [dict get $tracks bank1p/below] bank1 1 [dict get $tracks bank1n/below]] {
        via via2 [* $side [middle [dict get $bars $name]]] $bus_y 0.8 0.28
    }
    foreach {side offset} {-1 0.63 1 1.33} {
        via via2 [* $side [middle [dict get $bars gate]]] [+ $top $offset] 0.8 0.28
        via via2 [* $side [middle [dict get $bars gate]]] [- $bottom $offset] 0.8 0.28
        set name [expr {$side < 0 ? "b0/above" : "b1/above"}]
        via via2 [* $side [middle [dict get $bars gate]]] [dict get $tracks $name] 0.8 0.28
    }

    ring p -$ring_x [- $y_low 0.3] $ring_x [+ $y_high 0.3]
    return [dict create x0 [- -$ring_x 0.5] x1 [+ $ring_x 0.5] y0 [- $y_low 0.8] \
        y1 [+ $y_high 0.8] bars $bars y_low $y_low y_high $y_high tracks $tracks \
        ring_x $ring_x]
}

# =============================================================================
# Band decoding and tail segment switches
# =============================================================================

# nfet row under pfet row, each in its ring, with m2 tracks out to the bars
# at x_extent on either side. Returns the outline and the y of every track.
proc control_block {y0 x_extent} {
    set nfets {
        {sky130_fd_pr__nfet_01v8     tg_n      gate0 b0   vbp}
        {sky130_fd_pr__nfet_01v8     inv_n     b0n   b0   vss}
        {sky130_fd_pr__nfet_01v8     inv_n     b1n   b1   vss}
        {sky130_fd_pr__nfet_01v8     tg_n      gate1 b1   vbp}
    }
    set pfets {
        {sky130_fd_pr__pfet_01v8 tail_off gate0 b0  vdd}
        {sky130_fd_pr__pfet_01v8 tg_p     gate0 b0n vbp}
        {sky130_fd_pr__pfet_01v8 inv_p    b0n   b0  vdd}
        {sky130_fd_pr__pfet_01v8 inv_p    b1n   b1  vdd}
        {sky130_fd_pr__pfet_01v8 tg_p     gate1 b1n vbp}
        {sky130_fd_pr__pfet_01v8 tail_off gate1 b1  vdd}
    }
    set tracks [dict create nfet [small_row $nfets -$x_extent $x_extent [+ $y0 1.2]]]
    set n_ring [max 14.0 [+ [/ [dict get $tracks nfet width] 2.0] 1.5]]
    dict unset tracks nfet width
    dict unset tracks nfet top
    set n_low [- [lindex [lsort -real [dict values [dict get $tracks nfet]]] 0] 0.6]
    set n_high [+ [lindex [lsort -real -decreasing [dict values [dict get $tracks nfet]]] 0] 0.6]
    ring p -$n_ring $n_low $n_ring $n_high

    dict set tracks pfet [small_row $pfets -$x_extent $x_extent [+ $n_high 2.0]]
    set p_ring [max 14.0 [+ [/ [dict get $tracks pfet width] 2.0] 1.5]]
    dict unset tracks pfet width
    dict unset tracks pfet top
    set p_low [- [lindex [lsort -real [dict values [dict get $tracks pfet]]] 0] 0.6]
    set p_high [+ [lindex [lsort -real -decreasing [dict values [dict get $tracks pfet]]] 0] 0.6]
    ring n -$p_ring $p_low $p_ring $p_high

    # supplies into the rings
    foreach side {-1 1} {
        via via1 [* $side $n_ring] [dict get $tracks nfet vss/below] 0.26 0.26 v h
        via via1 [* $side $p_ring] [dict get $tracks pfet vdd/below] 0.26 0.26 v h
    }
    return [dict create y0 $y0 y1 [+ $p_high 1.0] tracks $tracks n_ring_x $n_ring \
        p_ring_x $p_ring n_ring [list $n_low $n_high] p_ring [list $p_low $p_high]]
}

# width and length of a sized item
proc dims {key} {
    global size
    return [list [dict get $size($key) w] [dict get $size($key) l]]
}

# bottom plate outline of a sized MIM unit
proc outline {key} {
    global size
    return [list [+ [dict get $size($key) w] 1.86] [+ [dict get $size($key) l] 0.4]]
}

# =============================================================================
# Floor plan
# =============================================================================

drc off
snap internal
load vco_core -quiet

# x of the vertical lines beside the centre column, on the tankp side
set column(tank)      19.8
set column(b)         {34.6 35.6}
set column(bn)        {36.2 37.2}
set column(resistor)  40.5
set column(varactor)  49.0
set tail_bars         {-16 -10 -4 4 10 16}
set supply_taps       {-26 -22 -13 -7 7 13 22 26}
# supply legs beside the control rows, clear of the decoupling MIM
set column(supply)    {14.5 27.0}

# -----------------------------------------------------------------------------
# Centre column, from the bottom up
# -----------------------------------------------------------------------------

set control [control_block 3.0 [lindex $column(bn) 1]]
set tail [tail_block [+ [dict get $control y1] 0.5] $tail_bars $supply_taps]

# one n-well for the control pfets and the tail
set ring_x [dict get $control p_ring_x]
rect nwell [- -$ring_x 0.5] [lindex [dict get $control p_ring] 1] [+ $ring_x 0.5] [+ [dict get $tail y0] 1.0]
set pmos [pair_block sky130_fd_pr__pfet_01v8 $size(pair_p) $arrange(pair_p) \
    {tail tankp tankn gatep gaten vdd} [dict get $tail y1] $column(tank) $tail_bars]
set nmos [pair_block sky130_fd_pr__nfet_01v8_lvt $size(pair_n) $arrange(pair_n) \
    {vss tankp tankn tankn tankp vss} [+ [dict get $pmos y1] 1.0] $column(tank)]
set switch [switch_block [+ [dict get $nmos y1] 1.0]]

# Tail supply: a met4 plate over the array on its vdd bars and row taps, fed
# from the bottom edge by two wide met3 and met4 legs, so that the tail and
# its mirror diode sit within 2 mV of the pin at 7.6 mA
set plate_x [+ [dict get $tail ring_x] 0.5]
set plate_low [- [dict get $tail y_low] 0.5]
rect m4 -$plate_x $plate_low $plate_x [+ [dict get $tail y_high] 0.3]
foreach side {-1 1} {
    via via3 [* $side [dict get $tail ring_x]] [middle [list [dict get $tail y_low] [dict get $tail y_high]]] \
        0.8 [- [dict get $tail y_high] [dict get $tail y_low]]
    lassign $column(supply) x0 x1
    set leg_top [- [dict get $tail y_low] 0.7]
    rect m3 [* $side $x0] 0 [* $side $x1] $leg_top
    rect m4 [* $side $x0] 4.0 [* $side $x1] $plate_low
    via via3 [* $side [middle $column(supply)]] [middle [list 4.0 $leg_top]] \
        [- $x1 $x0 0.2] [- $leg_top 4.2]
}

# tail drains up through the pfet pair
foreach x $tail_bars {
    rect m3 [- $x 0.6] [dict get $tail y_low] [+ $x 0.6] [dict get $pmos y_high]
}

# n-well rings of the tail and the pfet pair joined in m1
foreach side {-1 1} {
    set x [* $side [- [dict get $pmos x1] 1.5]]
    rect m1 [- $x 0.3] [- [dict get $tail y1] 0.7] [+ $x 0.3] [+ [dict get $tail y1] 0.7]
}

# -----------------------------------------------------------------------------
# Varactors beside the centre column, level with the switches at the top,
# or standing on their feed resistors where the block is taller
# -----------------------------------------------------------------------------

# feed resistor heads 2 um under the block and on the vvar track
set vvar_y 3.25
lassign [generate [resistor_type [dict get $size(var_feed) w]] [list {*}$size(var_feed) guard 0]] - - height
set var_floor [+ $vvar_y [- $height 2.16] 2.0]
set var_y0 [max $var_floor [- [dict get $switch y1] [varactor_height]]]
set left [varactor_block -1 $column(varactor) $var_y0]
set right [varactor_block 1 $column(varactor) $var_y0]
set x_edge [dict get $right x_outer]

# -----------------------------------------------------------------------------
# Bottom: vss strap, control tracks to their bars, supplies and pins
# -----------------------------------------------------------------------------

rect m4 -$x_edge 0.5 $x_edge 2.5

set inner [dict get $tail inner]
set outer [dict get $tail outer]
set vdd_x [dict get $tail ring_x]
set control_top [dict get $control y1]
set tail_low [dict get $tail y_low]
foreach side {-1 1} {
    rect m3 [* $side [lindex $inner 0]] 0 [* $side [lindex $inner 1]] $tail_low
    rect m3 [* $side [lindex $outer 0]] 3.0 [* $side [lindex $outer 1]] $tail_low
    rect m3 [* $side [- $vdd_x 0.5]] 0 [* $side [+ $vdd_x 0.5]] $tail_low
    rect m3 [* $side [lindex $column(b) 0]] 0 [* $side [lindex $column(b) 1]] $control_top
    rect m3 [* $side [lindex $column(bn) 0]] 3.0 [* $side [lindex $column(bn) 1]] $control_top
}

# control tracks onto the bars: {track net, bar, side}
set bar(vbp)   [middle $inner]
set bar(gate)  [middle $outer]
set bar(vdd)   $vdd_x
set bar(b)     [middle $column(b)]
set bar(bn)    [middle $column(bn)]
set links {
    nfet gate0/below gate -1  nfet gate1/below gate 1
    nfet vbp/below   vbp  -1  nfet vbp/below   vbp  1
    nfet b0n/below   bn   -1  nfet b1n/below   bn   1
    nfet b0/above    b    -1  nfet b1/above    b    1
    pfet gate0/below gate -1  pfet gate1/below gate 1
    pfet vbp/below   vbp  -1  pfet vbp/below   vbp  1
    pfet vdd/below   vdd  -1  pfet vdd/below   vdd  1
    pfet b0n/below   bn   -1  pfet b1n/below   bn   1
    pfet b0n/above   bn   -1  pfet b1n/above   bn   1
    pfet b0/above    b    -1  pfet b1/above    b    1
}
foreach {row track name side} $links {
    via via2 [* $side $bar($name)] [dict get $control tracks $row $track] 0.6 0.28
}

# control p-ring down to the vss strap, clear of the bias MIM above the rows
set ring_low [lindex [dict get $control n_ring] 0]
foreach x [list [- 0.5 [dict get $control n_ring_x]] [- [dict get $control n_ring_x] 0.5]] {
    stack 1 3 [- $x 0.3] [- $ring_low 0.2] [+ $x 0.3] [+ $ring_low 0.2]
    rect m3 [- $x 0.3] 0.5 [+ $x 0.3] [+ $ring_low 0.2]
    via via3 $x 1.5 0.32 1.2
}

# varactor vss bars down to the strap
foreach block [list $left $right] side {-1 1} {
    foreach vss_bar [list [dict get $block vss_in] [dict get $block vss_out]] {
        set x0 [* $side [lindex $vss_bar 0]]
        set x1 [* $side [lindex $vss_bar 1]]
        rect m3 $x0 0.5 $x1 $var_y0
        via via3 [middle [list $x0 $x1]] 1.5 1.6 1.6
    }
}

# -----------------------------------------------------------------------------
# Band lines up the centre: b0, b1 to the switch gates, b0n, b1n to the
# dividers
# -----------------------------------------------------------------------------

set switch_bars [dict get $switch bars]
set jog [- [dict get $switch y_high] 0.8]
foreach side {-1 1} {
    set x [* $side $bar(b)]
    set gate_x [* $side [middle [dict get $switch_bars gate]]]
    via via3 $x [- $control_top 0.6] 0.6 0.6
    rect m4 [- $x 0.3] [- $control_top 0.9] [+ $x 0.3] [+ $jog 0.3]
    rect m4 $x [- $jog 0.3] $gate_x [+ $jog 0.3]
    via via3 $gate_x $jog 0.6 0.6
}

# -----------------------------------------------------------------------------
# Bias resistors: bank bias and dividers in a column on each side, the gate
# resistors beside the pfet pair
# -----------------------------------------------------------------------------

set tracks [dict get $switch tracks]
set lowest [lindex [lsort -real [dict values $tracks]] 0]
set y_top [- $lowest 1.5]
lassign [generate [resistor_type [dict get $size(bank_bias) w]] [list {*}$size(bank_bias) guard 0]] - - height
set y_mid [- $y_top [- $height 2.16]]
set y_mid1 [- $y_mid 3.5]
set vss_in [lindex [dict get $left vss_in] 1]
set vss_track [dict get $tracks vss/below]
rect m2 [- $vss_in] [- $vss_track 0.2] $vss_in [+ $vss_track 0.2]
foreach side {-1 1} {
    via via2 [* $side [- $vss_in 1.0]] $vss_track 1.6 0.28
}

# Columns, inside out: bank bias of bit 0 and of bit 1, then the divider of
# bit 0 (tankp side) or bit 1 (tankn side). The dividers' own mid node is
# joined in m2 at the foot of the column; mid0 and mid1 cross the centre in
# m5, mid1 a little lower.
foreach side {-1 1} half {p n} own {0 1} {
    set x0 [* $side $column(resistor)]
    set pitch [* $side 2.0]
    lassign [list $x0 [+ $x0 $pitch] [+ $x0 [* 2 $pitch]] [+ $x0 [* 3 $pitch]]] \
        x_bit0 x_bit1 x_upper x_lower

    # bank bias: fed from the pull-down tracks above
    foreach bit {0 1} x [list $x_bit0 $x_bit1] {
        set track [dict get $tracks bank$bit$half/below]
        lassign [resistor {*}[dims bank_bias] $x $y_mid] - top
        rect m2 [* $side [lindex [dict get $switch bars gate] 1]] [- $track 0.2] \
            [+ $x [* $side 0.3]] [+ $track 0.2]
        via via1 $x $track 0 0 v h
        rect m1 [- $x 0.13] $top [+ $x 0.13] $track
    }

    # divider legs stand on the mid node
    lassign [resistor {*}[dims divider] $x_upper $y_mid] - upper_top
    lassign [resistor {*}[dims divider] $x_lower $y_mid] - lower_top
    set x_own [expr {$own == 0 ? $x_bit0 : $x_bit1}]
    rect m2 $x_own [- $y_mid 0.2] $x_lower [+ $y_mid 0.2]
    foreach x [list $x_own $x_upper $x_lower] {
        via via1 $x $y_mid 0 0 v h
    }

    # mid crossings
    stack 1 5 [- $x_bit0 0.3] [- $y_mid 0.3] [+ $x_bit0 0.3] [+ $y_mid 0.3]
    rect m1 [- $x_bit1 0.13] [- $y_mid1 0.2] [+ $x_bit1 0.13] $y_mid
    stack 1 5 [- $x_bit1 0.3] [- $y_mid1 0.3] [+ $x_bit1 0.3] [+ $y_mid1 0.3]

    # lower leg to the varactor block's vss bar
    set vss_x [* $side [middle [dict get $left vss_in]]]
    via via1 $x_lower $lower_top 0 0 v h
    rect m2 $x_lower [- $lower_top 0.2] $vss_x [+ $lower_top 0.2]
    via via2 $vss_x $lower_top 1.6 0.28

    # upper leg from the bNn line up the centre
    set line_x [* $side $bar(bn)]
    via via3 $line_x [- $control_top 0.6] 0.6 0.6
    rect m4 [- $line_x 0.3] [- $control_top 0.9] [+ $line_x 0.3] [+ $upper_top 0.3]
    rect m4 $line_x [- $upper_top 0.3] $x_upper [+ $upper_top 0.3]
    stack 1 4 [- $x_upper 0.3] [- $upper_top 0.3] [+ $x_upper 0.3] [+ $upper_top 0.3]
}
set x_mid [+ $column(resistor) 0.9]
rect m5 -$x_mid [- $y_mid 0.8] $x_mid [+ $y_mid 0.8]
set x_mid1 [+ $column(resistor) 2.9]
rect m5 -$x_mid1 [- $y_mid1 0.8] $x_mid1 [+ $y_mid1 0.8]

# gate resistors beside the pfet pair: gate bar above, vss below
set pfet_centre [middle [list [dict get $pmos y_low] [dict get $pmos y_high]]]
set gate_outer [dict get $pmos outer]
foreach side {-1 1} {
    set x [* $side 27.5]
    lassign [generate [resistor_type [dict get $size(gate_res) w]] [list {*}$size(gate_res) guard 0]] - - height
    lassign [resistor {*}[dims gate_res] $x [- $pfet_centre [/ [- $height 2.16] 2.0]]] bottom top
    stack 1 3 [- $x 0.3] [- $top 0.3] [+ $x 0.3] [+ $top 0.3]
    rect m3 $x [- $top 0.3] [* $side [lindex $gate_outer 0]] [+ $top 0.3]
    stack 1 3 [- $x 0.3] [- $bottom 0.3] [+ $x 0.3] [+ $bottom 0.3]
    rect m3 $x [- $bottom 0.3] [* $side [lindex [dict get $left vss_in] 1]] [+ $bottom 0.3]
}

# -----------------------------------------------------------------------------
# Varactor bias: vvar runs across the bottom in m4 and on to each side's gate
# node through a resistor under its varactor block
# -----------------------------------------------------------------------------

set feed_x [lindex [dict get $right gate_bars] 0]
rect m4 [- -$feed_x 0.3] [- $vvar_y 0.25] [+ $feed_x 0.3] [+ $vvar_y 0.25]

foreach side {-1 1} block [list $left $right] {
    set x [* $side $feed_x]
    lassign [generate [resistor_type [dict get $size(var_feed) w]] [list {*}$size(var_feed) guard 0]] - - height
    set top_y [- [dict get $block y0] 2.0]
    lassign [resistor {*}[dims var_feed] $x [- $top_y [- $height 2.16]]] bottom top
    stack 1 3 [- $x 0.3] [- $top 0.3] [+ $x 0.3] [+ $top 0.3]
    rect m3 [- $x 0.3] [- $top 0.3] [+ $x 0.3] [dict get $block y_bottom]
    stack 1 4 [- $x 0.3] [- $bottom 0.3] [+ $x 0.3] [+ $bottom 0.3]
    rect m4 [- $x 0.3] $vvar_y [+ $x 0.3] [+ $bottom 0.3]
}

# nfet pair sources: outer bars across to the varactor blocks' vss bars
set nmos_row [lindex [dict get $nmos rows] 0]
foreach side {-1 1} {
    set x0 [* $side [lindex [dict get $nmos outer] 0]]
    set x1 [* $side [lindex [dict get $left vss_in] 1]]
    rect m3 $x0 [- $nmos_row 0.6] $x1 [+ $nmos_row 0.6]
}

# -----------------------------------------------------------------------------
# MIM stack between the varactor blocks, mirrored about the axis: the
# coupling unit on the switches over the pfet gate line, the bank units a
# row each, the fixed unit beside the last
# -----------------------------------------------------------------------------

# The first unit of each bit stands over that bit's bank line, so that the
# line ends in its bottom plate and the next line passes outside it. Further
# units of a bit stand in the inner column, bridged in m3 to the one below.
# The fixed unit abuts the inner vss bar of its varactor block.
set bar_top    [dict get $switch y_high]
set stack_in   2.0
set stack_out  [lindex [dict get $left vss_in] 0]
set row_gap    4.0
set line_width 1.0

lassign [outline coupling] coupling_w coupling_h
lassign [outline bank] bank_w bank_h
lassign [outline fixed] fixed_w fixed_h

# rows from the bottom up: {kind net inner outer bottom}, in |x|, the
# coupling unit's plate 1.34 um over the bank line jogs (capm.11)
set y [+ $bar_top 4.0]
set rows [list [list coupling gate $stack_in [+ $stack_in $coupling_w] $y]]
set y [+ $y $coupling_h $row_gap]
set edge [+ $stack_in $coupling_w]
set lines {}
foreach bit {0 1} count [list $size(bank_lsb) $size(bank_msb)] {
    set line_x0 [+ $edge 2.0]
    set line_x1 [+ $line_x0 $line_width]
    dict set lines $bit [list $line_x0 $line_x1]
    for {set k 0} {$k < $count} {incr k} {
        if {$k == 0} {
            set unit_out [+ $line_x1 0.5]
            set unit_in [- $unit_out $bank_w]
            set edge $unit_out
        } else {
            set unit_in $stack_in
            set unit_out [+ $stack_in $bank_w]
        }
        if {$unit_out > $stack_out - 1.0 || $unit_in < $stack_in} {
            error "MIM stack: bank unit $k of bit $bit does not fit between $stack_in and $stack_out"
        }
        lappend rows [list bank bank$bit $unit_in $unit_out $y]
        set y [+ $y $bank_h $row_gap]
    }
}
lassign [lindex $rows end] - - - last_outer last_y
if {$last_outer + 1.2 + $fixed_w <= $stack_out} {
    set fixed_y $last_y
} else {
    set fixed_y $y
}
lappend rows [list fixed vss [- $stack_out $fixed_w] $stack_out $fixed_y]

# A unit bridged to the one above has its stripe on the inner side, where
# the bridge runs clear of its tab.
set bridged {}
foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
    if {[lindex $lower 1] eq [lindex $upper 1]} {
        lassign $lower - - unit_in - bottom
        lappend bridged $bottom
        if {$unit_in + 1.6 > [lindex $upper 3] || $unit_in < [lindex $upper 2]} {
            error "MIM stack: no bridge between the [lindex $lower 1] units"
        }
    }
}

set gate_line_x [+ [dict get $nmos x1] 1.4]
set stack_top 0
foreach side {-1 1} {
    set units {}
    foreach row $rows {
        lassign $row kind net unit_in unit_out bottom
        dict with size($kind) {}
        set toward_axis [expr {$bottom in $bridged && $kind eq "bank"}]
        set mirrored [expr {($side < 0) != $toward_axis}]
        set yc [+ $bottom [/ [+ $l 0.4] 2.0]]
        lassign [mim $w $l [* $side [/ [+ $unit_in $unit_out] 2.0]] $yc $mirrored] - plate0 plate1
        set plate [lsort -real [list [abs $plate0] [abs $plate1]]]
        set top [+ $bottom $l 0.4]
        lappend units [dict create kind $kind net $net inner $unit_in outer $unit_out \
            bottom $bottom top $top tab [+ $top 2.4] plate $plate]
        set stack_top [max $stack_top [+ $top 2.4]]
    }
    dict set stacks $side $units

    # pfet gate line from the top of the pair's outer bar up into the
    # coupling unit's bottom plate
    set first [lindex $units 0]
    set line_y [- [dict get $first bottom] 0.6]
    set pad [list [- [dict get $pmos y_high] 3.0] [- [dict get $pmos y_high] 0.5]]
    lassign [dict get $pmos outer] outer0 outer1
    via via3 [* $side [middle [list $outer0 $outer1]]] [middle $pad] 0.6 2.0
    rect m4 [* $side $outer0] [lindex $pad 0] [* $side [+ $gate_line_x 0.3]] [lindex $pad 1]
    rect m4 [* $side [- $gate_line_x 0.3]] [lindex $pad 0] [* $side [+ $gate_line_x 0.3]] [+ $line_y 0.3]
    rect m3 [* $side [- $gate_line_x 0.4]] [- $line_y 0.4] [* $side [+ $gate_line_x 0.4]] [+ [dict get $first bottom] 0.1]
    via via3 [* $side $gate_line_x] $line_y 0.4 0.4

    # Bank lines leave the switch bars in nested jogs, the outer bar lower,
    # and end in the bottom plate of their bit's first unit.
    foreach bit {1 0} jog [list [+ $bar_top 0.4] [+ $bar_top 1.8]] {
        lassign [dict get $switch_bars bank$bit] bar0 bar1
        lassign [dict get $lines $bit] line_x0 line_x1
        foreach unit $units {
            if {[dict get $unit net] eq "bank$bit"} {
                set end [+ [dict get $unit bottom] 0.1]
                break
            }
        }
        rect m3 [* $side $bar0] $bar_top [* $side $bar1] [+ $jog 0.8]
        rect m3 [* $side $bar0] $jog [* $side $line_x1] [+ $jog 0.8]
        rect m3 [* $side $line_x0] $jog [* $side $line_x1] $end
    }

    # bridges between the units of one bit
    foreach lower [lrange $units 0 end-1] upper [lrange $units 1 end] {
        if {[dict get $lower net] eq [dict get $upper net]} {
            set unit_in [dict get $lower inner]
            rect m3 [* $side $unit_in] [- [dict get $lower top] 0.1] \
                [* $side [+ $unit_in 1.6]] [+ [dict get $upper bottom] 0.1]
        }
    }

    # fixed unit onto the vss bar
    set fixed [lindex $units end]
    rect m3 [* $side [- $stack_out 0.5]] [dict get $fixed bottom] [* $side [+ $stack_out 0.5]] [dict get $fixed top]
}

# -----------------------------------------------------------------------------
# Tank: m5 over the top plates of each half's stack, the spine down to the
# pairs and the plate over the block units, joined by a strip along the top
# edge toward the spiral
# -----------------------------------------------------------------------------

set top_edge [max [dict get $left y1] [+ $stack_top 1.0]]
set strip_low [- $top_edge 3.0]
set inset     1.5
foreach side {-1 1} block [list $left $right] {
    lassign [dict get $block mim] x0 y0 x1 y1
    rect m5 [* $side 1.0] $strip_low [* $side [+ $x0 1.0]] $top_edge

    # Inside the top plates, whose m4 shields the bottom plate from the m5
    # edges, and over the tab's via4 at full width, joined to the unit above
    # where another net lies between them. The units under the strip reach
    # up into it.
    set units [dict get $stacks $side]
    foreach unit $units {
        lassign [dict get $unit plate] a b
        set unit_top [dict get $unit top]
        set reach [+ $strip_low 0.5]
        foreach other $units {
            lassign [dict get $other plate] c d
            if {[dict get $other bottom] > $unit_top && $c < $b && $d > $a} {
                set reach [+ $unit_top 2.3]
            }
        }
        rect m5 [* $side [+ $a $inset]] [+ [dict get $unit bottom] 0.6 $inset] \
            [* $side [- $b $inset]] [+ $unit_top 0.7]
        rect m5 [* $side [+ $a 0.38]] [+ $unit_top 0.7] [* $side [- $b 0.38]] $reach
    }
    foreach lower $units {
        foreach upper $units {
            if {[dict get $upper bottom] <= [dict get $lower top] ||
                [dict get $upper bottom] > [dict get $lower tab] + $row_gap ||
                [dict get $upper net] eq [dict get $lower net]} {
                continue
            }
            set a [max [lindex [dict get $lower plate] 0] [lindex [dict get $upper plate] 0]]
            set b [min [lindex [dict get $lower plate] 1] [lindex [dict get $upper plate] 1]]
            if {$b - $a >= 2 * $inset + 1.6} {
                rect m5 [* $side [+ $a $inset]] [- [dict get $lower tab] 0.5] \
                    [* $side [- $b $inset]] [+ [dict get $upper bottom] 1.0 $inset]
            }
        }
    }

    # spine over the pairs' tank bars, up into the coupling unit's plate
    set spine [list [- $column(tank) 0.3] [+ $column(tank) 2.3]]
    rect m5 [* $side [lindex $spine 0]] [dict get $pmos y_low] [* $side [lindex $spine 1]] \
        [+ [dict get [lindex $units 0] bottom] 1.0 $inset]
    foreach pair [list $pmos $nmos] {
        stack 3 5 [* $side [+ $column(tank) 0.1]] [+ [dict get $pair y_low] 0.3] \
            [* $side [+ $column(tank) 1.9]] [- [dict get $pair y_high] 0.3]
    }

    # block MIM units over the varactors, up to the top edge
    rect m5 [* $side $x0] $y0 [* $side $x1] $top_edge
}

# -----------------------------------------------------------------------------
# vtune: both wells' taps joined in m5 across the bottom, under the spines
# -----------------------------------------------------------------------------

set vtune_x [lindex [dict get $right taps] 0]
set vtune_y 4.5
foreach side {-1 1} block [list $left $right] {
    set x [* $side $vtune_x]
    set y [dict get $block y_vtune]
    stack 2 5 [- $x 0.3] [- $y 0.3] [+ $x 0.3] [+ $y 0.3]
    rect m5 [- $x 0.8] $vtune_y [+ $x 0.8] [+ $y 0.8]
}
rect m5 [- -$vtune_x 0.8] [- $vtune_y 0.8] [+ $vtune_x 0.8] [+ $vtune_y 0.8]

# =============================================================================
# Ports
# =============================================================================

set bottom_pins [list \
    b0  m3 [- [lindex $column(b) 1]] [- [lindex $column(b) 0]] \
    b1  m3 [lindex $column(b) 0] [lindex $column(b) 1] \
    vbp m3 [- [lindex $inner 1]] [- [lindex $inner 0]]]
label_port tankp  m5 [- [+ $column(tank) 2.3]] [- $top_edge 1.6] [- 1.0] $top_edge 1
label_port tankn  m5 1.0 [- $top_edge 1.6] [+ $column(tank) 2.3] $top_edge 2
label_port vtune  m5 -2.0 [- $vtune_y 0.8] 2.0 [+ $vtune_y 0.8] 3
set index 4
foreach {name layer x0 x1} $bottom_pins {
    label_port $name $layer $x0 0 $x1 0.5 $index
    incr index
}
label_port vvar   m4 -2.0 [- $vvar_y 0.25] 2.0 [+ $vvar_y 0.25] 7
label_port vdd    m3 [- [lindex $column(supply) 1]] 0 [- [lindex $column(supply) 0]] 0.5 8
label_port vss    m4 -4.0 0.5 4.0 2.5 9

# =============================================================================
# Output
# =============================================================================

select top cell
file mkdir build/layout
gds write build/layout/vco_core.gds
puts "vco_core: [format %.1f [* 2 $x_edge]] x [format %.1f $top_edge] um"
quit -noprompt
