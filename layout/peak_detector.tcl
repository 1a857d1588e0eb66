# =============================================================================
# peak_detector.tcl   Magic layout of the irivco peak detector
# =============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/peak_detector.tcl
# Writes build/layout/peak_detector.gds. Coordinates are in um, with x = 0 on
# the axis between the tankp half (x < 0) and the tankn half (x > 0) and the
# tank inputs at the top edge.

# =============================================================================
# Device sizes (spice/peak_detector.sp)
# =============================================================================

set size(follower)  {w 4    l 0.5  nf 1}
set size(replica)   {w 4    l 0.5  nf 4}
set size(logic_n)   {w 0.42 l 0.15 nf 1}
set size(logic_p)   {w 0.84 l 0.15 nf 1}
set size(switch)    {w 1    l 0.15 nf 1}

# MIM capacitors, w x l in um
set size(coupling)  {w 7  l 7}
set size(hold_cap)  {w 10 l 10}
set size(filter)    {w 10 l 10}

# res_high_po: width, segment length and segments in series
set size(gate_res)  {w 0.35 l 25 segments 2}
set size(bias_res)  {w 0.35 l 30 segments 4}
set size(droop)     {w 0.35 l 20 segments 2}
set size(filter_r)  {w 0.35 l 10 segments 1}

# =============================================================================
# Floor plan
# =============================================================================

set half_width 25.0
set height     40.0

# rows: followers and replica, and the enable logic under them
set y_follower 23.0
set y_logic    17.6
set y_tap      19.3
set ring_x     10.6
set ring_y     {14.6 26.6}

# MIM centres
set coupling_x 6.5
set coupling_y 33.5
set bottom_x   6.5
set bottom_y   8.5

# resistor columns, |x|, from the centre out
set column(gate)  {12.5 14.5}
set column(right) {16.5 18.5 20.5}
set column(bias)  {16.5 18.5 20.5 22.5}

# horizontal and vertical tracks
set y_bias     27.6
set y_hold     23.0
set y_vss      21.6
set y_vdd      24.2
set y_enb      16.3
set y_en       15.6
set y_low      3.5
set y_plates   15.3
set x_control  13.5
set x_atest    22.5
set x_atest_tab 11.0
set x_bias     -0.79
set rail       1.4

source layout/draw.tcl

drc off
snap internal
load peak_detector -quiet

# =============================================================================
# Helpers of this block
# =============================================================================

# A generated device placed with its origin at (x, y)
proc device {type params x y {orientation 0}} {
    lassign [generate $type $params] def
    place $def $x $y $orientation
}

# res_high_po segments side by side at the given x, heads on one line at
# y_bottom and one at the top. Returns the y of both head lines.
proc resistor_column {sizes xs y_bottom} {
    dict with sizes {}
    if {[llength $xs] != $segments} {
        error "resistors: [llength $xs] columns for $segments segments"
    }
    foreach x $xs {
        lassign [resistor $w $l $x $y_bottom] bottom top
    }
    return [list $bottom $top]
}

# m1 link between two resistor heads on one line
proc head_link {x0 x1 y} {
    rect m1 [- [min $x0 $x1] 0.13] [- $y 0.2] [+ [max $x0 $x1] 0.13] [+ $y 0.2]
}

# m3 of the minimum area under a via2 or via3
proc landing {x y} {
    rect m3 [- $x 0.25] [- $y 0.25] [+ $x 0.25] [+ $y 0.25]
}

# via1 on a resistor head, with the head's m1 widened under it
proc head_via {x y} {
    rect m1 [- $x 0.13] [- $y 0.2] [+ $x 0.13] [+ $y 0.2]
    via via1 $x $y 0 0 v hv
}

# =============================================================================
# Coupling capacitors and tank inputs
# =============================================================================

# Top plate on the tank, through the m4 tab and m5 above the unit, so that
# the bottom plate's capacitance to the substrate loads the gate instead.
# The bottom plate's m4 stripe faces the axis and carries the gate down to
# the follower and out under the unit to the gate resistor.
set y_gate_line 28.9
set tank_pads {}
dict with size(coupling) {}
foreach side {-1 1} {
    set xc [* $side $coupling_x]
    lassign [mim $w $l $xc $coupling_y [expr {$side > 0}]] x_stripe tab0 tab1
    rect m5 [+ $tab0 0.12] [+ $coupling_y [/ $l 2.0] 1.0] [- $tab1 0.12] $height
    lappend tank_pads [+ $tab0 0.12] [- $tab1 0.12]

    set y_unit [- $coupling_y [/ $l 2.0] 0.2]
    set x_resistor [* $side [lindex $column(gate) 0]]
    rect m4 [- $x_stripe 0.24] [- $y_gate_line 0.3] [+ $x_stripe 0.24] [+ $y_unit 0.5]
    rect m4 [+ $x_resistor [* $side 0.3]] [- $y_gate_line 0.3] [+ $x_stripe [* $side 0.24]] [+ $y_gate_line 0.3]
    rect m4 [* $side 3.75] 25.1 [* $side 4.25] $y_gate_line
}

# =============================================================================
# Followers and replica
# =============================================================================

dict with size(follower) {}
foreach side {-1 1} {
    set x [* $side 4.0]
    device sky130_fd_pr__nfet_01v8_lvt [list w $w l $l nf $nf guard 0] $x $y_follower

    # drain on the outer strip, source on the inner one
    set x_drain  [* $side 4.395]
    set x_source [* $side 3.605]
    via via1 $x_drain $y_vdd 0 0 v hv
    via via2 $x_drain $y_vdd
    via via3 $x_drain $y_vdd
    landing $x_drain $y_vdd
    via via1 $x_source $y_hold 0 0 v h

    # Gate from the top contact up to the coupling capacitor. The via1 m1
    # grows only sideways, since the strips end 0.145 um below the contact.
    set y_gate [+ $y_follower 2.275]
    via via1 $x $y_gate 0 0 h hv
    via via2 $x $y_gate
    via via3 $x $y_gate
    landing $x $y_gate
}

# replica diode: drains tied to the top gate strap
dict with size(replica) {}
device sky130_fd_pr__nfet_01v8_lvt [list w $w l $l nf $nf guard 0] 0 $y_follower
set y_strap [+ $y_follower 2.275]
rect m1 -1.415 [- $y_strap 0.13] 1.415 [+ $y_strap 0.13]
foreach x {-0.79 0.79} {
    rect m1 [- $x 0.115] [+ $y_follower 1.9] [+ $x 0.115] $y_strap
}
foreach x {-1.58 0 1.58} {
    via via1 $x $y_vss 0 0 v h
}

# row buses
rect m2 -3.605 [- $y_hold 0.15] 3.605 [+ $y_hold 0.15]
rect m2 [- -$ring_x 0.2] [- $y_vss 0.15] [+ $ring_x 0.2] [+ $y_vss 0.15]
foreach side {-1 1} {
    via via1 [* $side $ring_x] $y_vss 0.26 0.26
}

# =============================================================================
# Enable logic
# =============================================================================

# Gate contacts below, so that the sources run straight up to the tap row.
set logic_n [list {*}$size(logic_n) guard 0 topc 0]
set logic_p [list {*}$size(logic_p) guard 0 topc 0]
set x_invp -8.5
set x_invn -6.3
set x_off  -2.2
set x_clr   2.2

device sky130_fd_pr__pfet_01v8 $logic_p $x_invp $y_logic
foreach x [list $x_invn $x_off $x_clr] {
    device sky130_fd_pr__nfet_01v8 $logic_n $x $y_logic
}
set gate_n [- $y_logic 0.33]
set gate_p [- $y_logic 0.56]
set strip_n [+ $y_logic 0.155]
set strip_p [+ $y_logic 0.18]

# gates down to the en and enb tracks
foreach {x y track} [list $x_invp $gate_p $y_en $x_invn $gate_n $y_en \
        $x_off $gate_n $y_enb $x_clr $gate_n $y_enb] {
    rect m1 [- $x 0.13] [- $track 0.16] [+ $x 0.13] $y
    via via1 $x $track 0 0 v hv
}
rect m2 [- -$x_control 0.15] [- $y_en 0.15] $x_invn [+ $y_en 0.15]
rect m2 [- -$x_control 0.2] [- $y_enb 0.15] $x_clr [+ $y_enb 0.15]

# inverter output
foreach {x y} [list [+ $x_invp 0.22] $strip_p [+ $x_invn 0.22] $strip_n] {
    via via1 $x $y 0 0 v h
    rect m2 [- $x 0.15] [- $y_enb 0.15] [+ $x 0.15] $y
}

# n-well and tap of the inverter pfet, its source on the tap
rect nwell -10.1 16.3 -7.7 18.9
tap_column n -9.5 16.9 18.7
set x_source [- $x_invp 0.22]
rect m1 [- $x_source 0.115] [+ $y_logic 0.5] [+ $x_source 0.115] 18.6
rect m1 -9.65 18.35 [+ $x_source 0.115] 18.6
stack 1 4 -9.65 18.0 -9.35 18.6
landing -9.5 18.3
rect m4 -9.75 18.0 -9.25 $y_vdd

# nfet sources up to the tap row
foreach x [list [- $x_invn 0.22] [- $x_off 0.22] [+ $x_clr 0.22]] {
    rect m1 [- $x 0.115] $strip_n [+ $x 0.115] $y_tap
}

# shutdown switch drains: bias and hold
set x [+ $x_off 0.22]
via via1 $x $strip_n 0 0 v h
rect m2 $x [- $strip_n 0.15] $x_bias [+ $strip_n 0.15]
via via2 $x_bias $strip_n
set x [- $x_clr 0.22]
via via1 $x $strip_n 0 0 v h
rect m2 0 [- $strip_n 0.15] $x [+ $strip_n 0.15]
via via2 0 $strip_n

# =============================================================================
# Substrate ring and tap row
# =============================================================================

ring p -$ring_x [lindex $ring_y 0] $ring_x [lindex $ring_y 1]
tap_row p -$ring_x $ring_x $y_tap
rect mcon [+ -$ring_x 0.5] [- $y_tap 0.085] [- $ring_x 0.5] [+ $y_tap 0.085]
rect m1 -$ring_x [- $y_tap 0.2] $ring_x [+ $y_tap 0.2]

# Ring to the hold capacitor's bottom-plate stripe and on to the rail, in
# m4 from a stack high enough on the ring's side to clear the MIM.
set x_stripe [- -$bottom_x [+ [/ [dict get $size(hold_cap) w] 2.0] 0.67]]
set y_drop [+ $y_enb 0.9]
stack 1 4 [- -$ring_x 0.2] [- $y_drop 0.3] [+ -$ring_x 0.2] [+ $y_drop 0.3]
landing -$ring_x $y_drop
rect m4 [- $x_stripe 0.24] [- $y_drop 0.3] [+ -$ring_x 0.2] [+ $y_drop 0.3]
rect m4 [- $x_stripe 0.24] 13.0 [+ $x_stripe 0.24] $y_drop

# =============================================================================
# Hold and filter capacitors
# =============================================================================

# Both mirrored: the hold plate faces the axis, where the hold line runs down,
# and the filter plate faces the atest line. Their m4 stripes (bottom plate,
# vss) drop to the rail.
foreach key {hold_cap filter} xc [list -$bottom_x $bottom_x] {
    dict with size($key) {}
    device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $xc $bottom_y h
    set x [- $xc [expr {$w / 2.0 + 0.67}]]
    rect m4 [- $x 0.24] [- $rail 0.4] [+ $x 0.24] [+ $bottom_y [- [/ $l 2.0]] 0.2]
}
dict with size(hold_cap) {}

# Hold line down the axis in m3 as far as the plates' clearance, then in m2
# between and under them. The top plates are reached by m4 tabs from above,
# because m3 must keep 1.34 um from a MIM of another net.
set plate_top [+ $bottom_y [/ $l 2.0] -0.2]
rect m3 -0.2 $y_plates 0.2 $y_hold
via via2 0 $y_hold
via via2 0 $y_plates
via via3 0 $y_plates
landing 0 $y_plates
set hold_edge [expr {-$bottom_x + $w / 2.0 + 0.535}]
rect m4 [- $hold_edge 0.5] $plate_top 0.165 [+ $y_plates 0.165]
rect m2 -0.15 [- $y_low 0.15] 0.15 $y_plates
rect m2 -0.15 [- $y_low 0.15] [lindex $column(right) 1] [+ $y_low 0.15]

# atest tab above the filter plate, out in m2 to the atest line
via via2 $x_atest_tab $y_plates
via via3 $x_atest_tab $y_plates
landing $x_atest_tab $y_plates
rect m4 [- $x_atest_tab 0.5] $plate_top [+ $x_atest_tab 0.5] [+ $y_plates 0.25]
rect m3 [- $x_atest 0.2] 0 [+ $x_atest 0.2] 15.5

# =============================================================================
# Gate resistors
# =============================================================================

# inner segment from the gate, outer segment to the bias line
dict with size(gate_res) {}
foreach side {-1 1} {
    set xs [list [* $side [lindex $column(gate) 0]] [* $side [lindex $column(gate) 1]]]
    lassign [resistor_column $size(gate_res) $xs [- $y_gate_line [+ $l 2.0]]] bottom top
    head_link {*}$xs $bottom
    lassign $xs x_inner x_outer
    stack 1 4 [- $x_inner 0.16] [- $top 0.16] [+ $x_inner 0.16] [+ $top 0.16]
    landing $x_inner $top
    head_via $x_outer $top
    rect m2 [- $x_outer 0.15] $y_bias [+ $x_outer 0.15] $top
}

# bias line: replica strap up and out to both gate resistors
via via1 $x_bias $y_strap 0 0 h h
rect m2 [- $x_bias 0.15] $y_strap [+ $x_bias 0.15] $y_bias
rect m2 -[lindex $column(gate) 1] [- $y_bias 0.15] [lindex $column(gate) 1] [+ $y_bias 0.15]
via via2 $x_bias $y_strap
rect m3 [- $x_bias 0.2] $strip_n [+ $x_bias 0.2] $y_strap

# =============================================================================
# Bias resistor and its switch
# =============================================================================

# Four segments on the tankp side, bias at the inner top, top at the outer
set xs {}
foreach x $column(bias) {
    lappend xs -$x
}
lassign [resistor_column $size(bias_res) $xs 2.9] bottom top
lassign $xs x0 x1 x2 x3
head_link $x0 $x1 $bottom
head_link $x1 $x2 $top
head_link $x2 $x3 $bottom
head_via $x0 $top
set x_gate_outer -[lindex $column(gate) 1]
rect m2 [- $x_gate_outer 0.15] $y_bias [+ $x_gate_outer 0.15] [+ $top 0.15]
rect m2 $x0 [- $top 0.15] $x_gate_outer [+ $top 0.15]

# switch in its own n-well at the top corner
set x_switch -19.5
set y_switch 38.0
device sky130_fd_pr__pfet_01v8 [list {*}$size(switch) guard 0] $x_switch $y_switch
rect nwell -21.6 36.8 -18.6 39.7
tap_column n -21.0 37.2 38.8

# source and tap to the left vdd rail
set x [- $x_switch 0.22]
via via1 $x 38.25 0 0 v h
via via1 -21.0 38.35 0 0 v h
rect m2 -23.9 38.1 $x 38.4
stack 2 4 -24.1 38.05 -23.7 38.45
landing -23.9 38.25

# drain to the outer end of the bias resistor
set x [+ $x_switch 0.22]
via via1 $x 37.75 0 0 v h
rect m2 [- $x3 0.15] 37.6 $x 37.9
rect m2 [- $x3 0.15] $top [+ $x3 0.15] 37.9
head_via $x3 $top

# gate from the enb line; the unused lower contact gets m1 of minimum area
via via1 $x_switch [+ $y_switch 0.82] 0 0 hv hv
rect m1 [- $x_switch 0.2] [- $y_switch 0.95] [+ $x_switch 0.2] [- $y_switch 0.7]
rect m2 -$x_control 38.75 $x_switch 39.05
via via2 -$x_control 38.9
via via2 -$x_control $y_enb
rect m3 [- -$x_control 0.2] $y_enb [+ -$x_control 0.2] 38.9

# en from the bottom edge, in m2 past the hold capacitor
rect m3 [- -$x_control 0.2] 0 [+ -$x_control 0.2] 1.4
via via2 -$x_control 1.2
rect m2 [- -$x_control 0.15] 1.2 [+ -$x_control 0.15] $y_en

# =============================================================================
# Droop and filter resistors
# =============================================================================

# tankn side, hold at the bottom heads of the droop's inner segment and of
# the filter resistor between the droop's two segments
lassign $column(right) x_droop x_filter x_return
lassign [resistor_column $size(droop) [list $x_droop $x_return] $y_low] bottom top
head_link $x_droop $x_return $top
head_via $x_droop $bottom
lassign [resistor_column $size(filter_r) [list $x_filter] $y_low] - filter_top
head_via $x_filter $bottom

# droop return to the vss rail
rect m1 [- $x_return 0.13] [- $rail 0.2] [+ $x_return 0.13] $bottom
stack 1 4 [- $x_return 0.16] [- $rail 0.16] [+ $x_return 0.16] [+ $rail 0.16]
landing $x_return $rail

# filter output to the atest line and the filter plate's tab
head_via $x_filter $filter_top
rect m2 [- $x_atest_tab 0.2] [- $y_plates 0.15] [+ $x_atest 0.2] [+ $filter_top 0.15]
via via2 $x_atest $filter_top

# =============================================================================
# Supply rails
# =============================================================================

rect m4 -$half_width 0 $half_width 2.0
rect m4 -$half_width 3.0 [+ -$half_width 1.4] $height
rect m4 [- $half_width 1.4] 3.0 $half_width $height
rect m4 -$half_width [- $y_vdd 0.4] $half_width [+ $y_vdd 0.4]

# =============================================================================
# Ports
# =============================================================================

lassign $tank_pads p0 p1 n0 n1
label_port tankp m5 $p0 [- $height 1.6] $p1 $height 1
label_port tankn m5 $n0 [- $height 1.6] $n1 $height 2
label_port en    m3 [- -$x_control 0.2] 0 [+ -$x_control 0.2] 1.0 3
label_port atest m3 [- $x_atest 0.2] 0 [+ $x_atest 0.2] 1.0 4
label_port vdd   m4 -$half_width 30.0 [+ -$half_width 1.4] $height 5
label_port vss   m4 -$half_width 0 $half_width 2.0 6

# =============================================================================
# Output
# =============================================================================

select top cell
file mkdir build/layout
gds write build/layout/peak_detector.gds
puts "peak_detector: [format %.1f [* 2 $half_width]] x [format %.1f $height] um"
quit -noprompt
