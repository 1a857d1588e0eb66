# =============================================================================
# vco_varbias.tcl   Magic layout of the varactor bias block
# =============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_varbias.tcl
# Writes build/layout/vco_varbias.gds. Coordinates are in um, with x = 0 on
# the axis between the nquiet half (x < 0) and the pquiet half (x > 0). vvar
# leaves in met4 at the top edge toward the core, en, vdd and vss at the
# bottom edge.

# =============================================================================
# Device sizes (spice/vco_varbias.sp)
# =============================================================================

# MOSFETs: total width, length and fingers of one schematic instance
set size(bg)       {w 16    l 4    nf 2}
set size(bg4)      {w 4     l 4    nf 1}
set size(shift)    {w 4     l 4    nf 1}
set size(cref)     {w 100   l 4    nf 20}
set size(amp1)     {w 16    l 4    nf 2}
set size(load1)    {w 4     l 4    nf 1}
set size(tail1)    {w 4     l 2    nf 4}
set size(cbg)      {w 40    l 10   nf 4}
set size(biasc)    {w 1     l 1    nf 1}
set size(biasn)    {w 2     l 2    nf 2}
set size(kickn)    {w 4     l 1    nf 1}
set size(kickp)    {w 0.42  l 20   nf 1}
set size(start)    {w 0.42  l 1    nf 1}
set size(amp2)     {w 64    l 4    nf 8}
set size(cas)      {w 4     l 1    nf 1}
set size(load2)    {w 32    l 8    nf 1}
set size(tail2)    {w 10    l 2    nf 10}
set size(ca)       {w 10    l 10   nf 2}
set size(repn)     {w 30.5  l 0.6  nf 5}
set size(repp)     {w 68.04 l 0.5  nf 12}
set size(reps)     {w 6     l 2    nf 6}
set size(cfilter)  {w 100   l 4    nf 20}
set size(bypass_n) {w 1     l 0.15 nf 1}
set size(bypass_p) {w 0.42  l 0.15 nf 1}
set size(outn)     {w 100   l 0.6  nf 20}
set size(outp)     {w 400   l 0.5  nf 80}
set size(switch)   {w 600   l 0.35 nf 120}
set size(inv_p)    {w 1     l 0.15 nf 1}
set size(inv_n)    {w 0.42  l 0.15 nf 1}
set size(timer)    {w 1     l 20   nf 1}
set size(timer_n)  {w 1     l 4    nf 1}
set size(rampc)    {w 14    l 10   nf 2}
set size(poncap)   {w 28    l 10   nf 4}
set size(hold)     {w 0.42  l 2    nf 1}

# res_high_po of 0.35 um: length and legs of its snake. A snake of n legs
# of length l extracts as n (l + 0.13) - 4.29 um for l on the 0.01 um
# grid, and off that grid the generator draws it short, so the legs are
# rounded from these lengths, which are the drawn ones. The upper divider
# leg has room for 469 um.
set size(r1a)      {l 365.01  legs 10}
set size(r1b)      {l 350.31  legs 10}
set size(r0)       {l 31.51   legs 2}
set size(r3)       {l 167.61  legs 6}
set size(rbg)      {l 2       legs 1}
set size(rsh)      {l 300.03  legs 8}
set size(rdiva)    {l 462.05  legs 14}
set size(rdivb)    {l 462.05  legs 14}
set size(rbrk)     {l 2       legs 1}
set size(rfilter)  {l 1539.91 legs 35}
set size(rdegn)    {l 19.99   legs 2}
set size(rdegp)    {l 25.99   legs 2}
set rdiva_max      469

# MIM across the upper divider leg
set size(cdiv)     {w 30 l 30}

# =============================================================================
# Arrangement
# =============================================================================

# fingers in each unit of the interleaved input pairs
set arrange(amp1_unit) 1
set arrange(amp2_unit) 2
# schematic instances drawn as one device: the servo's three nbias
# capacitors, the native followers in one row, two pfet followers a row
set arrange(ca)        3
set arrange(outn)      8
set arrange(outp)      2

set nfet     sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set nfet_nvt sky130_fd_pr__nfet_03v3_nvt
set pfet     sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set pnp      sky130_fd_pr__pnp_05v5_W3p40L3p40

source layout/draw.tcl

# =============================================================================
# Helpers of this block
# =============================================================================

# A MOSFET of nf fingers with its gate contacts on one side only (up or
# down). The generator centres the outline, so the diffusion centre sits
# shift from the origin; placing at y - shift puts it at y.
proc fet {type w l nf side} {
    set up [mos $type $w $l $nf {topc 1 botc 0}]
    if {$side eq "up"} {
        return [dict replace $up side up]
    }
    set down [mos $type $w $l $nf {topc 0 botc 1}]
    return [dict replace $down side down shift [expr {-[dict get $up shift]}]]
}

# finger width of a schematic size
proc finger {key} {
    global size
    return [expr {double([dict get $size($key) w]) / [dict get $size($key) nf]}]
}

# m1 strap over the gate contacts of a one-sided fet whose diffusion is
# centred at (x, y); returns the strap's centre line
proc strap {device x y {extend {}}} {
    set side [expr {[dict get $device side] eq "up" ? "top" : "bottom"}]
    return [gate_strap $device $x $y $side $extend]
}

# length of one leg of a res_high_po snake that extracts as l um
proc leg {l legs} {
    if {$legs == 1} {
        return $l
    }
    return [expr {round((($l + 4.29) / $legs - 0.13) * 100) / 100.0}]
}

# res_high_po of the given size, snake or single leg; returns the cell, its
# width and its height (heads included)
proc snake {key} {
    global size
    dict with size($key) {}
    if {$legs == 1} {
        set params [list w 0.35 l $l guard 0]
    } else {
        set params [list w 0.35 l [leg $l $legs] nx $legs snake 1 guard 0]
    }
    return [generate sky130_fd_pr__res_high_po_0p35 $params]
}

# Tap strip with m1 along its length
proc tap_strip {kind x0 x1 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x0 [- $y 0.085] $x1 [+ $y 0.085]
    rect li $x0 [- $y 0.085] $x1 [+ $y 0.085]
    rect $contact [+ $x0 0.3] [- $y 0.085] [- $x1 0.3] [+ $y 0.085]
    rect mcon [+ $x0 0.3] [- $y 0.085] [- $x1 0.3] [+ $y 0.085]
    rect m1 [+ $x0 0.1] [- $y 0.2] [- $x1 0.1] [+ $y 0.2]
}

# m1 to m4 at one point, with pads over the minimum areas
proc supply_stack {x y} {
    via via1 $x $y 0.3 0.3
    via via2 $x $y 0.5 0.5
    via via3 $x $y 0.5 0.5
}

# Connection points of the nets: every track or pad a net's bar must reach
proc touch {net y} {
    global touches
    lappend touches($net) $y
}

# =============================================================================
# Device rows
# =============================================================================

# Heads of a res_high_po snake or single leg placed with its centre at
# (x, y): {x y} of the first and of the last head. The first is at the
# bottom left, or bottom right when flipped; the last is at the bottom of
# the other side for an even number of legs and at the top for an odd one.
proc heads {key x y flip} {
    global size
    lassign [snake $key] - width height
    set legs [dict get $size($key) legs]
    set sign [expr {$flip ? -1 : 1}]
    set half [/ [- $width 0.35] 2.0]
    set low [+ [- $y [/ $height 2.0]] 1.08]
    set high [- [+ $y [/ $height 2.0]] 1.08]
    if {$legs == 1} {
        return [list [list $x $low] [list $x $high]]
    }
    set last [expr {$legs % 2 == 0 ? $low : $high}]
    return [list [list [- $x [* $sign $half]] $low] [list [+ $x [* $sign $half]] $last]]
}

# mcon and m1 over a snake head, which the generator leaves bare
proc head_metal {x y} {
    rect mcon [- $x 0.085] [- $y 0.8] [+ $x 0.085] [+ $y 0.8]
    rect m1 [- $x 0.15] [- $y 0.9] [+ $x 0.15] [+ $y 0.9]
}

# 5 x 5 PNP array with its lower left corner at (x, y): Q1 in the middle,
# the eight Q2 around it and a ring of dummies, their emitters on the base.
# Every base is tied to the collector ring in li. Returns the x of the va and
# vq2 drops and of the collector taps.
proc pnp_array {x y} {
    global pnp pnp_pitch
    lassign [generate $pnp {}] def
    set taps {}
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set cx [+ $x [* $i $pnp_pitch]]
            set cy [+ $y [* $j $pnp_pitch]]
            place $def $cx $cy
            rect li [+ $cx 0.5] [+ $cy 3.2] [+ $cx 1.1] [+ $cy 3.5]
            if {$i == 0 || $i == 4 || $j == 0 || $j == 4} {
                rect li [+ $cx 1.0] [+ $cy 3.2] [+ $cx 1.7] [+ $cy 3.5]
            } elseif {$i != 2 || $j != 2} {
                via via1 [+ $cx 3.35] [+ $cy 3.35] 0.6 0.6
            }
            if {$j == 0} {
                rect li [+ $cx 0.13] [+ $cy 0.13] [+ $cx 6.57] [+ $cy 0.625]
                rect mcon [+ $cx 3.265] [+ $cy 0.29] [+ $cx 3.435] [+ $cy 0.46]
                rect m1 [+ $cx 3.2] [+ $cy 0.2] [+ $cx 3.5] [+ $cy 0.55]
                lappend taps [+ $cx 3.35]
            }
        }
    }

    # vq2: m2 ring through the eight emitters, dropping in m3 beside va
    set c1 [+ $x [* 1 $pnp_pitch] 3.35]
    set c3 [+ $x [* 3 $pnp_pitch] 3.35]
    set r1 [+ $y [* 1 $pnp_pitch] 3.35]
    set r3 [+ $y [* 3 $pnp_pitch] 3.35]
    foreach yr [list $r1 $r3] {
        rect m2 [- $c1 0.3] [- $yr 0.3] [+ $c3 0.3] [+ $yr 0.3]
    }
    foreach xr [list $c1 $c3] {
        rect m2 [- $xr 0.3] [- $r1 0.3] [+ $xr 0.3] [+ $r3 0.3]
    }
    set centre [+ $x [* 2 $pnp_pitch] 3.35]
    set drop [+ $centre 1.6]
    via via2 $drop $r1

    # va: the middle emitter, up to m3 by the caller
    via via1 $centre [+ $y [* 2 $pnp_pitch] 3.35] 0.6 0.6
    return [list $centre $drop $r1 $taps]
}

# A row of devices on a tap rail: vss under nfets, vdd under pfets, and vss
# under a row of resistors ("r"), whose pfets get wells and taps of their
# own. The rail sits just over `bottom`, and the diffusions stand on the
# row's y0 above the tracks under it, with their gate contacts on top.
# Source and drain strips go down in m1 to the m2 tracks of `below`
# (nearest first), or straight to the rail on its own net; gates go up to
# the tracks of `above`. A drain on its own gate is tied to the gate strap.
# units:
#   {type key drain gate source ?fingers?}
#                                   a fet of size(key), or a unit of it
#   {res key first last ?flip?}     a resistor; heads as for `heads`
#   {pnp}                           the PNP array
#   {gap um} or {at x}
# Returns a dict of the row's outline and the x of every pin a net has on
# each side, for the tracks.
proc device_row {kind x0 bottom units below above} {
    global size track_pitch pnp_pitch
    set rail_net [expr {$kind eq "p" ? "vdd" : "vss"}]

    # heights
    set tallest 0
    foreach unit $units {
        switch [lindex $unit 0] {
            gap - at {}
            pnp { set tallest [max $tallest [+ [* 4 $pnp_pitch] 6.7]] }
            res { set tallest [max $tallest [lindex [snake [lindex $unit 1]] 2]] }
            default { set tallest [max $tallest [+ [finger [lindex $unit 1]] 0.5]] }
        }
    }

    # nets listed together share a track
    set y_rail [+ $bottom 0.4]
    set y0 [expr {$y_rail + 1.0 + [llength $below] * $track_pitch}]
    set tracks {}
    set k 0
    foreach nets $below {
        foreach net $nets {
            dict set tracks below $net [expr {$y0 - 0.7 - $k * $track_pitch}]
        }
        incr k
    }
    set k 0
    foreach nets $above {
        foreach net $nets {
            dict set tracks above $net [expr {$y0 + $tallest + 0.6 + $k * $track_pitch}]
        }
        incr k
    }
    set y_top [expr {$y0 + $tallest + 0.6 + $k * $track_pitch}]

    set pins {}
    set x $x0
    foreach unit $units {
        set what [lindex $unit 0]
        if {$what eq "gap"} {
            set x [+ $x [lindex $unit 1]]
            continue
        }
        if {$what eq "at"} {
            set x [lindex $unit 1]
            continue
        }

        # resistor heads to the rail or to a track on their side
        if {$what eq "res"} {
            lassign $unit - key first last flip
            set flip [expr {$flip eq "flip"}]
            lassign [snake $key] def width height
            set x [+ $x 0.6]
            set xc [+ $x [/ $width 2.0]]
            set yc [+ $y0 [/ $height 2.0]]
            place $def $xc $yc [expr {$flip ? "h" : "0"}]
            foreach net [list $first $last] head [heads $key $xc $yc $flip] {
                lassign $head xh yh
                if {[dict get $size($key) legs] > 1} {
                    head_metal $xh $yh
                }
                set side [expr {$yh < $yc ? "below" : "above"}]
                if {$net eq $rail_net && $side eq "below"} {
                    rect m1 [- $xh 0.125] $y_rail [+ $xh 0.125] $yh
                    continue
                }
                set y_track [dict get $tracks $side $net]
                rect m1 [- $xh 0.125] [min $yh $y_track] [+ $xh 0.125] [max $yh $y_track]
                via via1 $xh $y_track 0 0 v h
                dict lappend pins $side,$net $xh
            }
            set x [+ $x $width 1.2]
            continue
        }

        if {$what eq "pnp"} {
            lassign [pnp_array $x $y0] centre drop r1 taps
            foreach {net xd yd} [list va $centre [+ $y0 [* 2 $pnp_pitch] 3.35] vq2 $drop $r1] {
                set y_track [dict get $tracks below $net]
                rect m3 [- $xd 0.2] [- $y_track 0.2] [+ $xd 0.2] [+ $yd 0.2]
                via via2 $xd $yd
                via via2 $xd $y_track
                dict lappend pins below,$net $xd
            }
            foreach xt $taps {
                rect m1 [- $xt 0.15] $y_rail [+ $xt 0.15] [+ $y0 0.5]
            }
            set x [+ $x [* 4 $pnp_pitch] 6.7 1.2]
            continue
        }

        lassign $unit type key drain gate source fingers
        dict with size($key) {}
        if {$fingers eq ""} {
            set fingers $nf
        }
        set w [finger $key]
        set device [fet $type $w $l $fingers up]
        set half [/ [dict get $device width] 2.0]
        set own_well [expr {$kind eq "r" && [string match *pfet* $type]}]
        if {$own_well} {
            set x [+ $x 1.4]
        }
        set x [+ $x $half]
        set yc [+ $y0 [/ $w 2.0]]
        place [dict get $device def] $x [- $yc [dict get $device shift]]

        # well and a tap column on its left, down to the vdd track
        if {$own_well} {
            set xt [- $x $half 0.7]
            rect nwell [- $xt 0.7] [- $y0 0.3] [+ $x $half 1.2] [+ $y0 $w 0.8]
            tap_column n $xt $y0 [+ $y0 $w]
            set y_track [dict get $tracks below vdd]
            rect m1 [- $xt 0.15] [- $y_track 0.16] [+ $xt 0.15] [+ $y0 0.5]
            via via1 $xt $y_track 0 0 v h
            dict lappend pins below,vdd $xt
        }

        # strips: even ones are the source
        set strips [dict get $device strips]
        set ties {}
        set k -1
        foreach xs $strips {
            incr k
            set net [expr {$k % 2 == 0 ? $source : $drain}]
            set xs [+ $x $xs]
            if {$net eq $gate} {
                lappend ties $xs
            }
            if {$net eq $rail_net} {
                rect m1 [- $xs 0.115] $y_rail [+ $xs 0.115] $yc
            } elseif {[dict exists $tracks below $net]} {
                set y_track [dict get $tracks below $net]
                rect m1 [- $xs 0.115] [- $y_track 0.16] [+ $xs 0.115] $yc
                via via1 $xs $y_track 0 0 v h
                dict lappend pins below,$net $xs
            } elseif {$net ne $gate} {
                error "row: no track below for $net"
            }
        }

        # gate strap, ties and the stub to the gate's track
        set extend {}
        if {[llength $ties]} {
            set extend [list [- [lindex $ties 0] 0.115] [+ [lindex $ties end] 0.115]]
        }
        set y_strap [strap $device $x $yc $extend]
        foreach xs $ties {
            rect m1 [- $xs 0.115] $yc [+ $xs 0.115] $y_strap
        }
        set gates [dict get $device gates]
        set xg [+ $x [lindex $gates [expr {[llength $gates] / 2}]]]
        if {![dict exists $tracks above $gate]} {
            error "row: no track above for $gate"
        }
        set y_track [dict get $tracks above $gate]
        rect m1 [- $xg 0.13] $y_strap [+ $xg 0.13] [+ $y_track 0.16]
        via via1 $xg $y_track 0 0 v h
        dict lappend pins above,$gate $xg
        set x [+ $x $half [expr {$kind eq "n" ? 0.5 : 0.3}]]
        if {$own_well} {
            set x [+ $x 0.8]
        }
    }
    set x1 $x

    # rail and well
    tap_strip [expr {$kind eq "p" ? "n" : "p"}] [- $x0 0.3] [+ $x1 0.3] $y_rail
    if {$kind eq "p"} {
        rect nwell [- $x0 0.8] [- $y_rail 0.5] [+ $x1 0.8] [+ $y0 $tallest 0.2]
    }
    return [dict create x0 $x0 x1 $x1 y0 $y0 y_rail $y_rail y_top $y_top tracks $tracks pins $pins]
}

# m2 tracks of a row, from their outermost pins to the net's bar, with the
# bars' connection points noted
proc row_tracks {row} {
    global bar
    array set spans {}
    foreach side {below above} {
        dict for {net y} [dict get $row tracks $side] {
            set xs {}
            if {[dict exists $row pins $side,$net]} {
                set xs [dict get $row pins $side,$net]
            }
            if {[info exists bar($net)]} {
                lappend xs $bar($net)
                touch $net $y
            }
            if {[llength $xs] < 2 && ![info exists bar($net)]} {
                error "row: $net has one pin and no bar"
            }
            set xs [lsort -real $xs]
            set x0 [- [lindex $xs 0] 0.2]
            set x1 [+ [lindex $xs end] 0.2]
            set key $side,[format %.3f $y]
            if {![info exists spans($key)]} {
                set spans($key) {}
            }
            foreach span $spans($key) {
                if {$x0 < [lindex $span 1] + 0.3 && $x1 > [lindex $span 0] - 0.3} {
                    error "row: $net overlaps another net on its track at y $y"
                }
            }
            lappend spans($key) [list $x0 $x1]
            rect m2 $x0 [- $y 0.15] $x1 [+ $y 0.15]
        }
    }
}

# =============================================================================
# Floor plan
# =============================================================================

drc off
snap internal
load vco_varbias -quiet

set track_pitch 0.56
set pnp_pitch   6.44
set x_left      -90.0
set y_rows      0.6

# The drawn length of every resistor goes to the log. The upper divider leg
# may grow to rdiva_max within the filter resistors' height.
foreach key {r1a r1b r0 r3 rbg rsh rdiva rdivb rbrk rfilter rdegn rdegp} {
    dict with size($key) {}
    set drawn [expr {$legs == 1 ? $l : $legs * ([leg $l $legs] + 0.13) - 4.29}]
    puts "$key: $legs x [leg $l $legs] um, [format %.2f $drawn] um"
}
if {[leg $rdiva_max [dict get $size(rdiva) legs]] > [lindex [snake rfilter] 2]} {
    error "rdiva: no room for $rdiva_max um"
}

# x of the vertical m3 bar of every net that leaves its row; vss and vdd
# go to the met4 straps at the edges instead
array set bar {
    nquiet   -88.6
    nbias    -87.8
    enb      -87.0
    en       -86.2
    hold     -85.4
    release  -84.6
    kick     -83.8
    vbg      -83.0
    ramp     -82.2
    nsource  -80.0
    vvar     -79.2
    vtimn    -67.0
    da       -64.8
    vtimp    -62.0
    bgout    -60.0
    va       -52.0
    pdrain   -46.0
    replica  -45.0
    d2       -44.0
    vb       -42.0
    psource  -41.5
    vref     -33.0
    vcas     -23.0
    poweron  -16.0
    sensed    41.5
    pbias     87.8
    pquiet    88.6
}

# Supply straps at both edges, and the rails along the bottom. The lowest
# row stands over the rails and taps vdd, so vdd is the lower rail and its
# straps run outside those of vss.
set strap(vss) 90.9
set strap(vdd) 92.7
set bar(vss)   -$strap(vss)
set bar(vdd)   -$strap(vdd)
set rail(vdd)  {0.3 2.3}
set rail(vss)  {2.8 4.8}

# =============================================================================
# Timer and logic rows
# =============================================================================

set p2 [device_row p $x_left $y_rows [list \
    [list $pfet bypass_p nbias release nquiet] \
    {at -84} \
    [list $pfet inv_p enb en vdd] \
    [list $pfet hold hold ramp vdd] \
    [list $pfet hold hold poweron vdd] \
    [list $pfet inv_p release hold vdd] \
    {gap 1} \
    [list $pfet_lvt timer vtimp vtimp vdd] \
    [list $pfet_lvt timer ramp vtimp vdd] \
    [list $pfet_lvt timer ponb vtimp vdd] \
    [list $pfet_lvt timer ponc vtimp ponb] \
    [list $pfet_lvt timer pond vtimp ponc] \
    [list $pfet_lvt timer poweron vtimp pond] \
    {at 87.5} \
    [list $pfet bypass_p pbias release pquiet] \
    ] {{enb vtimp poweron} {hold ponb ponc pond} {release nbias pbias} {ramp nquiet pquiet}} \
    {{en ramp vtimp} poweron hold release}]

set n2 [device_row n $x_left [+ [dict get $p2 y_top] 0.6] [list \
    [list $nfet bypass_n nbias hold nquiet] \
    {at -84} \
    [list $nfet inv_n enb en vss] \
    [list $nfet inv_n ramp enb vss] \
    [list $nfet hold hold ramp holdmid] \
    [list $nfet hold holdmid poweron vss] \
    [list $nfet inv_n release hold vss] \
    {gap 1} \
    [list $nfet timer_n vtimn vtimn vss] \
    [list $nfet timer_n vtimp vtimn vss] \
    {gap 1} \
    [list $nfet rampc vss ramp vss] \
    [list $nfet poncap vss poweron vss] \
    {at 87.5} \
    [list $nfet bypass_n pbias hold pquiet] \
    ] {{ramp holdmid vtimp} {nbias enb pbias} {nquiet hold pquiet} release} \
    {{en ramp} {enb vtimn} poweron hold}]

# =============================================================================
# Amplifier, servo and bandgap rows
# =============================================================================

# Both input pairs are interleaved about their centres, the first as ABBA
# single fingers, the servo's as ABBABAAB two-finger units. The vbn mirror
# (tails, diode, replica sink) stands in one row between them.
set a1 [list $nfet_lvt amp1 da vb tail1 $arrange(amp1_unit)]
set b1 [list $nfet_lvt amp1 bgout va tail1 $arrange(amp1_unit)]
set a2 [list $nfet_lvt amp2 d2c vref tail2 $arrange(amp2_unit)]
set b2 [list $nfet_lvt amp2 nbiasc sensegate tail2 $arrange(amp2_unit)]

set n1 [device_row n $x_left [+ [dict get $n2 y_top] 0.6] [list \
    [list $nfet_lvt kickn kick va vss] \
    [list $nfet start vbg kick vss] \
    {gap 1} $a1 $b1 $b1 $a1 {gap 1} \
    {res rbg bgout vbg} \
    [list $nfet_lvt biasc vcas vcas vbn] \
    [list $nfet tail1 tail1 vbn vss] \
    [list $nfet biasn vbn vbn vss] \
    [list $nfet reps pdrain vbn vss] \
    [list $nfet tail2 tail2 vbn vss] \
    [list $nfet_lvt cas d2 vcas d2c] \
    {gap 1} $a2 $b2 $b2 $a2 $b2 $a2 $a2 $b2 {gap 1} \
    [list $nfet_lvt cas nbias vcas nbiasc] \
    {res rbrk sensed sensegate} \
    ] {{tail1 tail2} {kick vbn d2c} {vbg da pdrain sensed} {bgout d2 nbiasc} nbias} \
    {{vb sensegate} {va vref} vbn vcas {kick vbg}}]

# the vbg mirror side by side, then the amplifier's loads and compensation
set p1 [device_row p $x_left [+ [dict get $n1 y_top] 1.0] [list \
    [list $pfet kickp kick vss vdd] \
    [list $pfet_lvt load1 da da vdd] \
    [list $pfet_lvt load1 bgout da vdd] \
    [list $pfet_lvt bg va vbg vdd] \
    [list $pfet_lvt bg vb vbg vdd] \
    [list $pfet_lvt bg vref vbg vdd] \
    [list $pfet_lvt bg4 vcas vbg vdd] \
    [list $pfet_lvt shift pbias vbg vdd] \
    [list $pfet_lvt timer vtimn vbg vdd] \
    [list $pfet_lvt cbg vdd vbg vdd] \
    ] {{kick bgout vcas pbias} {da va vb vref} vtimn} \
    {{vss da} vbg}]

# =============================================================================
# Resistors, PNP array and servo loads
# =============================================================================

set r [device_row r $x_left [+ [dict get $p1 y_top] 0.6] [list \
    {res rfilter nbias nquiet} \
    [list $pfet_lvt load2 d2 d2 vdd] \
    [list $pfet_lvt load2 nbias d2 vdd] \
    {res r1a va vss} {res r1b vb vss} {res r0 vb vq2} {res r3 vref vss} \
    {pnp} \
    {res rsh pbias pdrain} {res rdiva replica sensed} {res rdivb sensed vss} \
    {res rfilter pbias pquiet flip} \
    ] {{va pbias} {d2 vb vq2} {nbias vref} {pdrain sensed} {vdd replica}} {{nquiet d2 pquiet}}]

# =============================================================================
# Filter capacitors
# =============================================================================

# Rows of pfets in accumulation in one vss well, nquiet on the left and
# pquiet on the right, mirrored; the bottom pair holds the vref capacitors
# and the servo's nbias capacitors. Each pair of rows shares its gate
# straps between them and has a well tap under and over it, to which the
# sources and drains drop in m1. The left and right devices share the
# strip on the axis. The gate straps of the filter rows meet m1 combs at
# both edges, which run on up to the followers.
set cap_rows {
    {cref vref cref vref}  {cref vref ca nbias}
    {cfilter nquiet cfilter pquiet}  {cfilter nquiet cfilter pquiet}
    {cfilter nquiet cfilter pquiet}  {cfilter nquiet cfilter pquiet}
    {cfilter nquiet cfilter pquiet}  {cfilter nquiet cfilter pquiet}
    {cfilter nquiet cfilter pquiet}  {cfilter nquiet cfilter pquiet}
}
set comb_x  87.0
set tap_gap 0.45

set y_cap [+ [dict get $r y_top] 1.5]
set cap_taps {}
set pair 0
foreach {row_a row_b} $cap_rows {
    set y_tap [+ $y_cap 0.5]
    lappend cap_taps $y_tap
    set y_a [+ $y_tap 0.085 $tap_gap 2.5]
    set y_b [+ $y_a 6.2]
    set y_next [+ $y_b 2.5 $tap_gap 0.085]

    # strap(column,row): {net x0 x1 y} of each device's gate strap
    array unset strap_of
    foreach row [list $row_a $row_b] y [list $y_a $y_b] side {up down} {
        foreach {key net} $row column {left right} {
            dict with size($key) {}
            if {[info exists arrange($key)]} {
                set nf [* $nf $arrange($key)]
            }
            set device [fet $pfet [finger $key] $l $nf $side]
            set sign [expr {$column eq "left" ? -1 : 1}]
            set x [* $sign [lindex [dict get $device strips] end]]
            place [dict get $device def] $x [- $y [dict get $device shift]]
            set y_drop [expr {$side eq "up" ? $y_tap : $y_next}]
            foreach xs [dict get $device strips] {
                set xs [+ $x $xs]
                rect m1 [- $xs 0.115] [min $y $y_drop] [+ $xs 0.115] [max $y $y_drop]
            }
            set gates [dict get $device gates]
            set half [dict get $device pad_half]
            set y_strap [expr {$side eq "up" ? $y + [dict get $device pad_y] : $y - [dict get $device pad_y]}]
            set strap_of($column,$side) [list $net [+ $x [lindex $gates 0] -$half] \
                [+ $x [lindex $gates end] $half] $y_strap]
        }
    }

    # one m1 block across the channel where both rows carry one net; the
    # filter straps run out to the combs
    foreach column {left right} sign {-1 1} {
        lassign $strap_of($column,up) net_a a0 a1 y_strap_a
        lassign $strap_of($column,down) net_b b0 b1 y_strap_b
        if {$net_a eq $net_b} {
            set x0 [min $a0 $b0]
            set x1 [max $a1 $b1]
            if {$net_a in {nquiet pquiet}} {
                set x0 [min $x0 [* $sign $comb_x]]
                set x1 [max $x1 [* $sign $comb_x]]
            }
            rect m1 $x0 [- $y_strap_a 0.13] $x1 [+ $y_strap_b 0.13]
        } else {
            rect m1 $a0 [- $y_strap_a 0.13] $a1 [+ $y_strap_a 0.13]
            rect m1 $b0 [- $y_strap_b 0.13] $b1 [+ $y_strap_b 0.13]
        }
    }

    # bottom pair: vref across the axis and to its bar, nbias out to its own
    if {$pair == 0} {
        set y_vref [lindex $strap_of(left,up) 3]
        rect m1 [lindex $strap_of(left,up) 2] [- $y_vref 0.13] [lindex $strap_of(right,up) 1] [+ $y_vref 0.13]
        via via1 $bar(vref) $y_vref 0 0 h h
        touch vref $y_vref
        lassign $strap_of(right,down) - x0 - y_nbias
        set x [+ $x0 0.4]
        via via1 $x $y_nbias 0 0 h h
        rect m2 $bar(nbias) [- $y_nbias 0.15] [+ $x 0.16] [+ $y_nbias 0.15]
        touch nbias $y_nbias
    }
    if {$pair == 1} {
        set comb_low [lindex $strap_of(left,up) 3]
    }
    incr pair
    set y_cap [- $y_next 0.5]
}
set y_tap [+ $y_cap 0.5]
lappend cap_taps $y_tap
set cap_top [+ $y_tap 0.5]

# taps and well; the taps reach the vss straps in m2 under the combs
set tap_x [- $comb_x 1.0]
foreach y $cap_taps {
    tap_strip n -$tap_x $tap_x $y
    foreach side {-1 1} {
        via via1 [* $side [- $tap_x 0.4]] $y 0.3 0.3
        rect m2 [* $side [- $tap_x 0.6]] [- $y 0.15] [* $side $strap(vss)] [+ $y 0.15]
        via via2 [* $side $strap(vss)] $y 0.5 0.3
        via via3 [* $side $strap(vss)] $y 0.5 0.5
    }
}
rect nwell [- -$tap_x 0.4] [- [lindex $cap_taps 0] 0.5] [+ $tap_x 0.4] [+ $y_tap 0.5]

# combs to the nquiet and pquiet bars at the lowest filter channel
foreach side {-1 1} net {nquiet pquiet} {
    set x [* $side $comb_x]
    via via1 $x $comb_low 0 0 h h
    rect m2 [min $x $bar($net)] [- $comb_low 0.15] [max $x $bar($net)] [+ $comb_low 0.15]
    touch $net $comb_low
}

# =============================================================================
# Output followers
# =============================================================================

# Native followers in one row on a p-tap rail, the replica at the right
# end. Sources and drains take m2 buses over the diffusion: nsource below,
# vdd above and the replica's source along the middle.
set y_ptap [+ $cap_top 1.0]
tap_strip p [+ -$comb_x 0.6] [- $comb_x 0.6] $y_ptap
foreach side {-1 1} {
    via via1 [* $side [- $comb_x 1.0]] $y_ptap 0.3 0.3
    rect m2 [* $side [- $comb_x 1.2]] [- $y_ptap 0.15] [* $side $strap(vss)] [+ $y_ptap 0.15]
    via via2 [* $side $strap(vss)] $y_ptap 0.5 0.3
    via via3 [* $side $strap(vss)] $y_ptap 0.5 0.5
}

set y_nvt [+ $y_ptap 0.085 1.0 3.05]
set bus(nsource) [- $y_nvt 1.5]
set bus(vdd)     [+ $y_nvt 1.5]
set bus(replica) $y_nvt

dict with size(outn) {}
set outn [fet $nfet_nvt [finger outn] $l [* $arrange(outn) $nf] up]
set x_outn [- [lindex [dict get $outn strips] end] 80.0]
place [dict get $outn def] $x_outn [- $y_nvt [dict get $outn shift]]
set k 0
foreach xs [dict get $outn strips] {
    via via1 [+ $x_outn $xs] [expr {$k % 2 == 0 ? $bus(nsource) : $bus(vdd)}] 0 0 v h
    incr k
}
set y_gate [+ $y_nvt [dict get $outn pad_y]]
set gates [dict get $outn gates]
rect m1 -$comb_x [- $y_gate 0.13] [+ $x_outn [lindex $gates end] [dict get $outn pad_half]] [+ $y_gate 0.13]
rect m1 [- -$comb_x 0.15] [- $comb_low 0.13] [+ -$comb_x 0.15] [+ $y_gate 0.13]
rect m1 [- $comb_x 0.15] [- $comb_low 0.13] [+ $comb_x 0.15] [+ $y_gate 0.13]
set outn_end [+ $x_outn [lindex [dict get $outn strips] end]]

dict with size(repn) {}
set repn [fet $nfet_nvt [finger repn] $l $nf up]
set x_repn [+ $outn_end 2.0 [lindex [dict get $repn strips] end]]
place [dict get $repn def] $x_repn [- $y_nvt [dict get $repn shift]]
set k 0
foreach xs [dict get $repn strips] {
    via via1 [+ $x_repn $xs] [expr {$k % 2 == 0 ? $bus(replica) : $bus(vdd)}] 0 0 v h
    incr k
}
set y_repn_gate [+ $y_nvt [dict get $repn pad_y]]
set gates [dict get $repn gates]
rect m1 [+ $x_repn [lindex $gates 0] -[dict get $repn pad_half]] [- $y_repn_gate 0.13] \
    [+ $x_repn [lindex $gates end] [dict get $repn pad_half]] [+ $y_repn_gate 0.13]
set x [+ $x_repn [lindex $gates 0]]
via via1 $x $y_repn_gate 0 0 h h
rect m2 $bar(nbias) [- $y_repn_gate 0.15] [+ $x 0.16] [+ $y_repn_gate 0.15]
touch nbias $y_repn_gate

rect m2 $bar(nsource) [- $bus(nsource) 0.25] [+ $outn_end 0.2] [+ $bus(nsource) 0.25]
rect m2 -$strap(vdd) [- $bus(vdd) 0.25] $strap(vdd) [+ $bus(vdd) 0.25]
rect m2 $bar(replica) [- $bus(replica) 0.15] [+ $x_repn [lindex [dict get $repn strips] end] 0.2] [+ $bus(replica) 0.15]
foreach side {-1 1} {
    via via2 [* $side $strap(vdd)] $bus(vdd) 0.5 0.5
    via via3 [* $side $strap(vdd)] $bus(vdd) 0.5 0.5
}
touch nsource $bus(nsource)
touch replica $bus(replica)

# -----------------------------------------------------------------------------
# pfet followers and source switches in one well on vvar
# -----------------------------------------------------------------------------

# Four rows of two pfet followers, paired on shared pquiet channels, with a
# vvar tap under, between and over the pairs; the switches above them. The
# left end holds the replica pfet in its own well and the two source
# resistors.
set y_well [+ $y_gate 2.0]
set x_outp 22.0
set tap_left -42.0
dict with size(outp) {}
set outp_up [fet $pfet_lvt [finger outp] $l [* $arrange(outp) $nf] up]
set outp_down [fet $pfet_lvt [finger outp] $l [* $arrange(outp) $nf] down]
set span [lindex [dict get $outp_up strips] end]
set gates [dict get $outp_up gates]
set half [dict get $outp_up pad_half]

set y_tap [+ $y_well 0.5]
set vvar_taps [list $y_tap]
foreach pair {0 1} {
    set y_up [+ $y_tap 0.085 $tap_gap 2.5]
    set y_down [+ $y_up 6.2]
    foreach device [list $outp_up $outp_down] y [list $y_up $y_down] {
        place [dict get $device def] $x_outp [- $y [dict get $device shift]]
        set k 0
        foreach xs [dict get $device strips] {
            via via1 [+ $x_outp $xs] [expr {$k % 2 == 0 ? $y - 1.2 : $y + 1.2}] 0 0 v h
            incr k
        }
        rect m2 $bar(psource) [- $y 1.45] [+ $x_outp $span 0.2] [- $y 0.95]
        rect m2 [- $x_outp $span 0.2] [+ $y 0.95] $strap(vss) [+ $y 1.45]
        via via2 $strap(vss) [+ $y 1.2] 0.5 0.5
        via via3 $strap(vss) [+ $y 1.2] 0.5 0.5
        touch psource [- $y 1.2]
    }
    set y0 [- [+ $y_up [dict get $outp_up pad_y]] 0.13]
    set y1 [+ [- $y_down [dict get $outp_down pad_y]] 0.13]
    rect m1 [+ $x_outp [lindex $gates 0] -$half] $y0 $comb_x $y1
    set y_tap [+ $y_down 2.5 $tap_gap 0.085]
    lappend vvar_taps $y_tap
}
rect m1 [- $comb_x 0.15] $comb_low [+ $comb_x 0.15] $y1

# switches: nsource on the left, psource on the right, drains on vvar
set y_sw [+ $y_tap 0.085 $tap_gap 2.5]
dict with size(switch) {}
set switch [fet $pfet_lvt [finger switch] $l $nf up]
set sw_span [lindex [dict get $switch strips] end]
set sw_gates [dict get $switch gates]
set sw_half [dict get $switch pad_half]
foreach side {-1 1} source {nsource psource} y_source [list [- $y_sw 1.2] [- $y_sw 0.4]] {
    set x [* $side [+ $sw_span 0.5]]
    place [dict get $switch def] $x [- $y_sw [dict get $switch shift]]
    set k 0
    foreach xs [dict get $switch strips] {
        via via1 [+ $x $xs] [expr {$k % 2 == 0 ? $y_source : $y_sw + 1.2}] 0 0 v h
        incr k
    }
    if {$side < 0} {
        rect m2 $bar(nsource) [- $y_source 0.15] [+ $x $sw_span 0.2] [+ $y_source 0.15]
    } else {
        rect m2 $bar(psource) [- $y_source 0.15] [+ $x $sw_span 0.2] [+ $y_source 0.15]
    }
    touch $source $y_source
}
set sw_end [+ $sw_span 0.5 $sw_span]
rect m2 $bar(vvar) [+ $y_sw 0.95] [+ $sw_end 0.2] [+ $y_sw 1.45]
touch vvar [+ $y_sw 1.2]
set y_enb [+ $y_sw [dict get $switch pad_y]]
rect m1 $bar(enb) [- $y_enb 0.13] [+ $sw_span 0.5 [lindex $sw_gates end] $sw_half] [+ $y_enb 0.13]
via via1 $bar(enb) $y_enb 0 0 h h
touch enb $y_enb

# taps and the well
foreach y $vvar_taps {
    tap_strip n $tap_left [- $comb_x 0.5] $y
    via via1 [+ $tap_left 0.4] $y 0.3 0.3
    rect m2 $bar(vvar) [- $y 0.15] [+ $tap_left 0.6] [+ $y 0.15]
    touch vvar $y
}
set y_top_tap [lindex $vvar_taps end]
tap_strip n [- -$sw_end 0.3] [- $tap_left 0.5] $y_top_tap
set well_top [+ $y_enb 0.6]
rect nwell [- $tap_left 0.4] $y_well [+ $comb_x -0.1] [+ $y_top_tap 0.5]
rect nwell [- -$sw_end 0.7] [- $y_top_tap 0.5] [+ $sw_end 0.7] $well_top

# replica pfet in its own well, its source and well on replica
dict with size(repp) {}
set w [finger repp]
set repp [fet $pfet_lvt $w $l $nf up]
set x_repp -55.0
set y_repp [+ [lindex $vvar_taps 1] 1.1 [/ $w 2.0]]
place [dict get $repp def] $x_repp [- $y_repp [dict get $repp shift]]
set repp_span [lindex [dict get $repp strips] end]
set k 0
foreach xs [dict get $repp strips] {
    via via1 [+ $x_repp $xs] [expr {$k % 2 == 0 ? $y_repp - 1.2 : $y_repp + 1.2}] 0 0 v h
    incr k
}
set x_tap [- $x_repp $repp_span 1.0]
tap_column n $x_tap [- $y_repp [/ $w 2.0]] [+ $y_repp [/ $w 2.0]]
via via1 $x_tap [- $y_repp 1.2] 0.3 0.3
rect m2 [- $x_tap 0.2] [- $y_repp 1.35] $bar(replica) [- $y_repp 1.05]
rect m2 [- $x_repp $repp_span 0.2] [+ $y_repp 1.05] $bar(pdrain) [+ $y_repp 1.35]
touch replica [- $y_repp 1.2]
touch pdrain [+ $y_repp 1.2]
rect nwell [- $x_tap 0.7] [- $y_repp [/ $w 2.0] 0.5] [+ $x_repp $repp_span 0.6] [+ $y_repp [/ $w 2.0] 1.0]

# its gate to pbias on the right, over the followers in m4
set y_pbias [+ $y_repp [dict get $repp pad_y]]
set gates [dict get $repp gates]
rect m1 [+ $x_repp [lindex $gates 0] -[dict get $repp pad_half]] [- $y_pbias 0.13] \
    [+ $x_repp [lindex $gates end] [dict get $repp pad_half]] [+ $y_pbias 0.13]
stack 1 4 [- $x_repp 0.3] [- $y_pbias 0.13] [+ $x_repp 0.3] [+ $y_pbias 0.13]
rect m4 [- $x_repp 0.3] [- $y_pbias 0.3] $bar(pbias) [+ $y_pbias 0.3]
via via3 $bar(pbias) $y_pbias 0.5 0.5
touch pbias $y_pbias

# source resistors, both heads at the bottom: nsource or psource, then vvar
set y_res [+ [lindex $vvar_taps 0] 0.6]
foreach key {rdegn rdegp} x {-77.0 -74.5} source {nsource psource} {
    lassign [snake $key] def width height
    place $def $x [+ $y_res [/ $height 2.0]]
    lassign [heads $key $x [+ $y_res [/ $height 2.0]] 0] first last
    foreach head [list $first $last] net [list $source vvar] dy {-0.5 0.5} {
        lassign $head xh yh
        head_metal $xh $yh
        via via1 $xh [+ $yh $dy] 0 0 v h
        rect m2 [min $xh $bar($net)] [+ $yh $dy -0.15] [max $xh $bar($net)] [+ $yh $dy 0.15]
        touch $net [+ $yh $dy]
    }
}

# vvar up to the top edge in m4
set y_block [+ $well_top 1.0]
stack 2 4 -1.0 [+ $y_sw 0.95] 1.0 [+ $y_sw 1.45]
rect m4 -2.0 [+ $y_sw 0.7] 2.0 $y_block

# =============================================================================
# Divider capacitor
# =============================================================================

# Over the bandgap resistors, clear of every bar but its own two. The top
# plate (replica) leaves in m4 to the left, the bottom plate's stripe
# (sensed) to the right; both drop onto their bars.
set x_cdiv -14.0
set y_cdiv [+ [dict get $r y0] 20.0]
dict with size(cdiv) {}
lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] cdiv
place $cdiv $x_cdiv $y_cdiv
rect m4 [- $bar(replica) 0.3] [- $y_cdiv 0.3] [- $x_cdiv 15.0] [+ $y_cdiv 0.3]
set y_stripe [- $y_cdiv 10.0]
rect m4 [+ $x_cdiv 15.43] [- $y_stripe 0.3] [+ $bar(sensed) 0.3] [+ $y_stripe 0.3]
foreach net {replica sensed} y [list $y_cdiv $y_stripe] {
    via via3 $bar($net) $y 0.5 0.5
    lappend lifts($net) $y
}

# =============================================================================
# Tracks, bars and supplies
# =============================================================================

foreach row [list $p2 $n2 $n1 $p1 $r] {
    row_tracks $row
}

foreach net [array names touches] {
    set ys [lsort -real -unique $touches($net)]
    set span $ys
    if {[info exists lifts($net)]} {
        set span [lsort -real [concat $ys $lifts($net)]]
    }
    set x $bar($net)
    if {$net in {vss vdd}} {
        foreach y $ys {
            via via2 $x $y 0.5 0.3
            via via3 $x $y 0.5 0.5
        }
        continue
    }
    rect m3 [- $x 0.15] [- [lindex $span 0] 0.2] [+ $x 0.15] [+ [lindex $span end] 0.2]
    foreach y $ys {
        via via2 $x $y
    }
}

# rails out to the straps on both sides
foreach row [list $p2 $n2 $n1 $p1 $r] kind {p n n p r} {
    set net [expr {$kind eq "p" ? "vdd" : "vss"}]
    set y [dict get $row y_rail]
    rect m1 [- -$strap($net) 0.3] [- $y 0.2] [+ $strap($net) 0.3] [+ $y 0.2]
    foreach side {-1 1} {
        supply_stack [* $side $strap($net)] $y
    }
}

# straps up from the bottom rails
set y_high $y_block
foreach side {-1 1} {
    foreach net {vss vdd} {
        set x [* $side $strap($net)]
        rect m4 [- $x 0.7] [lindex $rail($net) 0] [+ $x 0.7] $y_high
    }
}
rect m4 [- -$strap(vss) 0.7] [lindex $rail(vss) 0] [+ $strap(vss) 0.7] [lindex $rail(vss) 1]
rect m4 [- -$strap(vdd) 0.7] [lindex $rail(vdd) 0] [+ $strap(vdd) 0.7] [lindex $rail(vdd) 1]

# en from the bottom edge
rect m3 [- $bar(en) 0.15] 0 [+ $bar(en) 0.15] [lindex [lsort -real $touches(en)] 0]

# =============================================================================
# Ports
# =============================================================================

label_port en   m3 [- $bar(en) 0.15] 0 [+ $bar(en) 0.15] 0.5 1
label_port vvar m4 -2.0 [- $y_block 1.0] 2.0 $y_block 2
label_port vdd  m4 [- -$strap(vdd) 0.7] [lindex $rail(vdd) 0] [+ $strap(vdd) 0.7] [lindex $rail(vdd) 1] 3
label_port vss  m4 [- -$strap(vss) 0.7] [lindex $rail(vss) 0] [+ $strap(vss) 0.7] [lindex $rail(vss) 1] 4

# =============================================================================
# Output
# =============================================================================

select top cell
file mkdir build/layout
gds write build/layout/vco_varbias.gds
lassign [box values] x0 y0 x1 y1
puts "vco_varbias: [format %.1f [* 0.005 [- $x1 $x0]]] x [format %.1f [* 0.005 [- $y1 $y0]]] um"
quit -noprompt
