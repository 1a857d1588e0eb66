# =============================================================================
# draw.tcl   Shared Magic drawing helpers for the irivco blocks
# =============================================================================
#
# Sourced by every layout/NAME.tcl after the kit's magicrc has loaded the
# sky130:: generators. Coordinates are in um. Nothing here draws a device of
# its own or routes a net.

# =============================================================================
# Drawing helpers
# =============================================================================

namespace path {::tcl::mathop ::tcl::mathfunc}

# Magic's internal grid is 5 nm
proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [min $x0 $x1]] [grid [min $y0 $y1]] [grid [max $x0 $x1]] [grid [max $y0 $y1]]
    paint $layer
}

# cut: smallest square, lower metal and its margin, upper metal and its margin
array set cut {
    via1 {0.26 m1 0.03  m2 0.03}
    via2 {0.28 m2 0.045 m3 0.025}
    via3 {0.32 m3 0.03  m4 0.005}
    via4 {1.18 m4 0     m5 0.12}
}

# A contact centred on (x, y), at least w x h. The lower and upper metals grow
# by their margins only along the given directions (h, v or hv), so that a
# via on a narrow strip does not widen it across.
proc via {kind x y {w 0} {h 0} {lower hv} {upper hv}} {
    global cut
    lassign $cut($kind) side low low_margin up up_margin
    set w [max $w $side]
    set h [max $h $side]
    set x0 [- $x [/ $w 2.0]]
    set x1 [+ $x [/ $w 2.0]]
    set y0 [- $y [/ $h 2.0]]
    set y1 [+ $y [/ $h 2.0]]
    rect $kind $x0 $y0 $x1 $y1
    foreach {layer margin direction} [list $low $low_margin $lower $up $up_margin $upper] {
        set dx [expr {[string match *h* $direction] ? $margin : 0}]
        set dy [expr {[string match *v* $direction] ? $margin : 0}]
        rect $layer [- $x0 $dx] [- $y0 $dy] [+ $x1 $dx] [+ $y1 $dy]
    }
}

proc middle {pair} {
    return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]
}

# stacked vias from metal `from` up to metal `to` over one rectangle
proc stack {from to x0 y0 x1 y1} {
    set x [/ [+ $x0 $x1] 2.0]
    set y [/ [+ $y0 $y1] 2.0]
    set w [abs [- $x1 $x0]]
    set h [abs [- $y1 $y0]]
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y $w $h
    }
}

proc label_port {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# =============================================================================
# Generated devices
# =============================================================================

# Each distinct device is generated once and then placed by its origin, which
# the generators put at the device centre.
proc generate {type params} {
    global generated
    set key [list $type {*}$params]
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$type scratch_device {*}$params
        set def [instance list celldef scratch_device]
        select cell scratch_device
        lassign [box values] x0 y0 x1 y1
        delete
        select clear
        set generated($key) [list $def [* 0.005 [- $x1 $x0]] [* 0.005 [- $y1 $y0]]]
    }
    return $generated($key)
}

proc place {def x y {orientation 0}} {
    box values 0 0 0 0
    getcell $def $orientation child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    select clear
}

# A MOSFET of nf fingers, each w wide, with no guard ring. Returns a dict
# with the cell, the finger pitch, the x of every source or drain strip and
# of every gate, and the y of the poly contact rows, all from the centre,
# where the generator puts the origin. The pitch comes from two and three
# fingers, since one finger gets both poly contacts and a different outline.
proc mos {type w l nf {extra {}}} {
    set params [list w $w l $l nf $nf guard 0 {*}$extra]
    lassign [generate $type $params] def width height
    lassign [generate $type [dict merge $params {nf 2}]] - two
    lassign [generate $type [dict merge $params {nf 3}]] - three
    set pitch [- $three $two]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set contact [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set pad [+ [/ [max [- $l 0.16] 0.17] 2.0] 0.06]

    # With no bottom poly contact the generator centres the outline, not
    # the gate: the gate sits below the origin by half the difference
    # between the top contact's reach and the bare poly end (0.13 um).
    set shift 0
    if {[dict exists $extra botc] && ![dict get $extra botc]} {
        set shift [expr {-round(($contact + 0.085 + 0.08 - 0.13) / 2.0 / 0.005) * 0.005}]
    }
    return [dict create def $def pitch $pitch width $width height $height \
        strips $strips gates $gates w $w l $l nf $nf shift $shift \
        pad_y [+ [/ $w 2.0] $contact] pad_half $pad]
}

# m1 strap over a row of poly contacts, from the first gate to the last
proc gate_strap {device x y side {extend {}}} {
    set gates [dict get $device gates]
    set half [dict get $device pad_half]
    set yc [expr {$y + ($side eq "top" ? 1 : -1) * [dict get $device pad_y]}]
    set x0 [+ $x [lindex $gates 0] -$half]
    set x1 [+ $x [lindex $gates end] $half]
    if {$extend ne ""} {
        set x0 [min $x0 [lindex $extend 0]]
        set x1 [max $x1 [lindex $extend 1]]
    }
    rect m1 $x0 [- $yc 0.13] $x1 [+ $yc 0.13]
    return $yc
}

# via1 from source or drain strip k to an m2 bus at height y
proc strip_via {device x k y} {
    via via1 [+ $x [lindex [dict get $device strips] $k]] $y 0 0 v h
}

# =============================================================================
# Rings and wells
# =============================================================================

# Tap ring whose contacts run on the given centre lines, with m1 over it
proc ring {kind x0 y0 x1 y1} {
    lassign [list [min $x0 $x1] [min $y0 $y1] [max $x0 $x1] [max $y0 $y1]] x0 y0 x1 y1
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
        rect nwell [- $x0 0.5] [- $y0 0.5] [+ $x1 0.5] [+ $y1 0.5]
    }
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    tech unlock *
    sky130::guard_ring_draw $contact $diffusion
    tech revert
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect mcon [+ $a0 0.3] [- $b0 0.085] [- $a1 0.3] [+ $b1 0.085]
        rect m1 [- $a0 0.2] [- $b0 0.2] [+ $a1 0.2] [+ $b1 0.2]
    }
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect mcon [- $a0 0.085] [+ $b0 0.3] [+ $a1 0.085] [- $b1 0.3]
        rect m1 [- $a0 0.2] [- $b0 0.2] [+ $a1 0.2] [+ $b1 0.2]
    }
}

# Vertical tap column with m1 over its full length
proc tap_column {kind x y0 y1} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion [- $x 0.085] $y0 [+ $x 0.085] $y1
    rect li [- $x 0.085] $y0 [+ $x 0.085] $y1
    rect $contact [- $x 0.085] [+ $y0 0.3] [+ $x 0.085] [- $y1 0.3]
    rect mcon [- $x 0.085] [+ $y0 0.3] [+ $x 0.085] [- $y1 0.3]
    rect m1 [- $x 0.15] [+ $y0 0.1] [+ $x 0.15] [- $y1 0.1]
}

# Horizontal tap row through a channel, joining the ring at both ends. It
# has no metal of its own, since the ring carries the current.
proc tap_row {kind x0 x1 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x0 [- $y 0.085] $x1 [+ $y 0.085]
    rect li $x0 [- $y 0.085] $x1 [+ $y 0.085]
    rect $contact [+ $x0 0.5] [- $y 0.085] [- $x1 0.5] [+ $y 0.085]
}


# =============================================================================
# MIM capacitors and resistors
# =============================================================================

# One MIM unit with its top plate brought out on an m4 tab above it, where
# via4 may land (via4 cannot sit on the plate's own contact). The unit's m3
# outline is w + 1.86 by l + 0.4 around its origin; the generator's m4
# stripe to the bottom plate runs down its +x side, or -x when mirrored.
# Returns {x of the stripe, x0 and x1 of the tab}.
proc mim {w l x y mirrored} {
    lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] def
    place $def $x $y [expr {$mirrored ? "h" : "0"}]
    set sign [expr {$mirrored ? -1 : 1}]
    set plate0 [+ $x [* $sign [expr {-$w / 2.0 - 0.53}]]]
    set plate1 [+ $x [* $sign [expr {$w / 2.0 - 0.93}]]]
    set tab_y0 [expr {$y + $l / 2.0 - 0.2}]
    rect m4 $plate0 $tab_y0 $plate1 [expr {$y + $l / 2.0 + 2.6}]
    via via4 [/ [+ $plate0 $plate1] 2.0] [expr {$y + $l / 2.0 + 1.7}] \
        [- [abs [- $plate1 $plate0]] 1.0] 1.2
    return [list [+ $x [* $sign [expr {$w / 2.0 + 0.67}]]] [min $plate0 $plate1] [max $plate0 $plate1]]
}

# the kit's res_high_po cell of a given width
proc resistor_type {w} {
    foreach {name width} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
        if {abs($w - $width) < 0.005} {
            return sky130_fd_pr__res_high_po_$name
        }
    }
    error "resistors: no res_high_po of width $w"
}

# res_high_po of width w and length l, standing, with its heads at
# y_bottom and y_bottom + the generator's head-to-head distance. Returns
# the y of both heads.
proc resistor {w l x y_bottom} {
    set type [resistor_type $w]
    lassign [generate $type [list w $w l $l guard 0]] def - height
    set head [- [/ $height 2.0] 1.08]
    place $def $x [+ $y_bottom $head]
    return [list $y_bottom [+ $y_bottom [* 2 $head]]]
}
