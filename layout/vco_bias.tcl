# =============================================================================
# vco_bias.tcl   Magic layout of the irivco bias block
# =============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_bias.tcl
# Writes build/layout/vco_bias.gds. Coordinates are in um from the lower left
# corner. The block sits under the core's tail edge, so vbp and vdd leave at
# the top and iref, en and vss at the bottom.

# =============================================================================
# Device sizes (spice/vco_bias.sp)
# =============================================================================

set size(steer)   {w 10   l 0.15 nf 2}
set size(inv_n)   {w 0.42 l 0.15 nf 1}
set size(inv_p)   {w 1    l 0.15 nf 1}
set size(dummy)   {w 50   l 0.5  nf 10}

# The 1000 um bleed is a snake of 46 legs of 21.70 um under the top rail,
# both heads at its bottom corners. Magic counts its bends in, so 21.70 um
# legs extract as 999.9 um.
set size(bleed)   {w 0.35 legs 46 leg 21.70}

source layout/draw.tcl

# =============================================================================
# Device row
# =============================================================================

# Devices of nf fingers are drawn as nf single-finger devices side by side,
# each with its gate contact on top, so that both strips leave downwards in
# m1 to the m2 tracks under the row and the gate upwards to those over it.
# devices: {type key drain gate source}. Returns the x after the last one.
proc row {devices x y} {
    global size track
    foreach device $devices {
        lassign $device type key drain gate source
        dict with size($key) {}
        set cell [mos $type [expr {double($w) / $nf}] $l 1 {topc 1 botc 0}]
        set half [/ [dict get $cell width] 2.0]
        for {set k 0} {$k < $nf} {incr k} {
            set x [+ $x $half]
            place [dict get $cell def] $x [- $y [dict get $cell shift]]
            set bottom [- $y [/ [dict get $cell w] 2.0]]
            foreach strip [dict get $cell strips] net [list $drain $source] {
                set xs [+ $x $strip]
                rect m1 [- $xs 0.13] [- $track($net/below) 0.16] [+ $xs 0.13] $bottom
                via via1 $xs $track($net/below) 0 0 v h
            }
            set top [+ $y [dict get $cell pad_y]]
            rect m1 [- $x 0.13] $top [+ $x 0.13] [+ $track($gate/above) 0.16]
            via via1 $x $track($gate/above) 0 0 v h
            set x [+ $x $half 0.45]
        }
    }
    return [- $x 0.45]
}

# =============================================================================
# Floor plan
# =============================================================================

drc off
snap internal
load vco_bias -quiet

set width  40.0
set height 40.0

# m2 tracks under the row (nearest first) and over it
set below {dummy enb vbp iref vdd vss}
set above {en enb dummy}
set ring_low  3.0
set y_lowest  3.6
set pitch     0.6
set k [llength $below]
foreach net $below {
    incr k -1
    set track($net/below) [expr {$y_lowest + $k * $pitch}]
}
set y_row [expr {$track([lindex $below 0]/below) + 1.0 + 2.5}]
set gate_y [expr {$y_row + 2.82}]
set k 0
foreach net $above {
    set track($net/above) [expr {$gate_y + 1.0 + $k * $pitch}]
    incr k
}
set ring_high [+ $track([lindex $above end]/above) 0.8]

# x of the vertical m3 lines, which cross the device row freely: the
# jumpers between the rings, the pins over the nfets, vdd over the pfets
set bar(iref)  4.0
set bar(en)    6.0
set bar(dummy) 9.6
set bar(enb)   10.6
set bar(vdd)   22.0

# -----------------------------------------------------------------------------
# Steering and enable inverter: nfets in a p-tap ring on vss
# -----------------------------------------------------------------------------

set n_left 1.0
set n_right [+ [row {
    {sky130_fd_pr__nfet_01v8 steer vbp   en  iref}
    {sky130_fd_pr__nfet_01v8 steer dummy enb iref}
    {sky130_fd_pr__nfet_01v8 inv_n enb   en  vss}
} [+ $n_left 1.2] $y_row] 1.2]
set n_ring [list $n_left $n_right]
ring p [lindex $n_ring 0] $ring_low [lindex $n_ring 1] $ring_high
foreach x $n_ring {
    via via1 $x $track(vss/below) 0.26 0.26 v h
}

# -----------------------------------------------------------------------------
# Dummy diode and inverter pfet: an n-well ring on vdd
# -----------------------------------------------------------------------------

set p_left [+ $n_right 2.5]
set p_right [+ [row {
    {sky130_fd_pr__pfet_01v8 dummy dummy dummy vdd}
    {sky130_fd_pr__pfet_01v8 inv_p enb   en    vdd}
} [+ $p_left 1.2] $y_row] 1.2]
set p_ring [list $p_left $p_right]

ring n [lindex $p_ring 0] $ring_low [lindex $p_ring 1] $ring_high
foreach x $p_ring {
    via via1 $x $track(vdd/below) 0.26 0.26 v h
}

# -----------------------------------------------------------------------------
# Bleed resistor over the row
# -----------------------------------------------------------------------------

dict with size(bleed) {}
lassign [generate sky130_fd_pr__res_high_po_0p35 [list w $w l $leg nx $legs snake 1 guard 0]] \
    bleed bleed_width bleed_height
set bleed_x0 [expr {($width - $bleed_width) / 2.0}]
set bleed_y0 [+ $ring_high 1.0]
place $bleed [+ $bleed_x0 [/ $bleed_width 2.0]] [+ $bleed_y0 [/ $bleed_height 2.0]]

# heads: li at the two bottom corners, 0.35 x 2.16 um
set head_y [+ $bleed_y0 1.08]
set head(vbp) [+ $bleed_x0 0.175]
set head(vss) [- [+ $bleed_x0 $bleed_width] 0.175]
foreach net {vbp vss} {
    set x $head($net)
    rect mcon [- $x 0.085] [- $head_y 0.8] [+ $x 0.085] [+ $head_y 0.8]
    rect m1 [- $x 0.15] [- $head_y 0.9] [+ $x 0.15] [+ $head_y 0.9]
    via via1 $x $head_y 0 1.2 v v
    via via2 $x $head_y 0 1.2 v v
}

# -----------------------------------------------------------------------------
# Tracks, vertical m3 lines and rails
# -----------------------------------------------------------------------------

set bar(vbp) $head(vbp)
set bar(vss) $head(vss)
foreach net [concat $below $above] side [concat [lrepeat [llength $below] below] [lrepeat [llength $above] above]] {
    set x1 [tcl::mathfunc::max [+ [lindex $p_ring 1] 0.3] [+ $bar($net) 0.4]]
    rect m2 0.7 [- $track($net/$side) 0.2] $x1 [+ $track($net/$side) 0.2]
}

# dummy and enb: from the tracks under the row to those over it
foreach net {dummy enb} {
    rect m3 [- $bar($net) 0.3] [- $track($net/below) 0.3] [+ $bar($net) 0.3] [+ $track($net/above) 0.3]
    via via2 $bar($net) $track($net/below) 0.5 0.28
    via via2 $bar($net) $track($net/above) 0.5 0.28
}

# pins at the bottom edge
foreach net {iref en} side {below above} {
    rect m3 [- $bar($net) 0.3] 0 [+ $bar($net) 0.3] [+ $track($net/$side) 0.3]
    via via2 $bar($net) $track($net/$side) 0.5 0.28
}

# vss: rail along the bottom, from the bleed head down past the tracks
set rail_vss {0.3 1.9}
rect m4 0 [lindex $rail_vss 0] $width [lindex $rail_vss 1]
rect m3 [- $bar(vss) 0.3] [lindex $rail_vss 0] [+ $bar(vss) 0.3] [+ $head_y 0.8]
via via2 $bar(vss) $track(vss/below) 0.5 0.28
via via3 $bar(vss) [middle $rail_vss] 0.6 1.2

# vdd: rail along the top edge
set rail_vdd [list [- $height 1.6] [- $height 0.1]]
rect m4 0 [lindex $rail_vdd 0] $width [lindex $rail_vdd 1]
rect m3 [- $bar(vdd) 0.3] [- $track(vdd/below) 0.3] [+ $bar(vdd) 0.3] [lindex $rail_vdd 1]
via via2 $bar(vdd) $track(vdd/below) 0.5 0.28
via via3 $bar(vdd) [middle $rail_vdd] 0.6 1.2

# vbp: up from its track past the bleed head to the top edge
rect m3 [- $bar(vbp) 0.3] [- $track(vbp/below) 0.3] [+ $bar(vbp) 0.3] $height
via via2 $bar(vbp) $track(vbp/below) 0.5 0.28

# =============================================================================
# Ports
# =============================================================================

label_port iref m3 [- $bar(iref) 0.3] 0 [+ $bar(iref) 0.3] 0.5 1
label_port en   m3 [- $bar(en) 0.3] 0 [+ $bar(en) 0.3] 0.5 2
label_port vbp  m3 [- $bar(vbp) 0.3] [- $height 0.5] [+ $bar(vbp) 0.3] $height 3
label_port vdd  m4 0 [lindex $rail_vdd 0] $width [lindex $rail_vdd 1] 4
label_port vss  m4 0 [lindex $rail_vss 0] $width [lindex $rail_vss 1] 5

# =============================================================================
# Output
# =============================================================================

select top cell
file mkdir build/layout
gds write build/layout/vco_bias.gds
lassign [box values] x0 y0 x1 y1
puts "vco_bias: [format %.1f [* 0.005 [- $x1 $x0]]] x [format %.1f [* 0.005 [- $y1 $y0]]] um"
quit -noprompt
