# =============================================================================
# prescaler.tcl   Magic layout of the test-mode prescaler
# =============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/prescaler.tcl
# Writes build/layout/prescaler.gds. Coordinates are in um. psin enters at
# the left edge (x = 0) and pclk leaves at the right edge.
#
# Two rows of devices are mirrored about a middle band. Each row has, going
# away from the band: the gated rail track, the pmos row, a gate channel of
# five tracks, the nmos row and the substrate tap. The band holds the n-well
# tap and the tracks that link the rows. psin comes in on m4 below the band
# to the stage 1 clock inverter, left of stage 1 in the lower row.

# =============================================================================
# Device sizes (spice/prescaler.sp)
# =============================================================================

# flip-flop: p2, p3, p1 and p4, nfets, clears
set size(ff_pc)       2.5
set size(ff_p)        1.26
set size(ff_pd)       2.5
set size(ff_pq)       2.5
set size(ff_n)        0.84
set size(clear)       0.42

# stage inverters, stage 2 clock buffer, header, test-mode inverter, clamp
set size(inverter_p)  1.68
set size(inverter_n)  0.84
set size(buffer_p)    1.68
set size(buffer_n)    0.84
set size(header)     {w 4 nf 2}
set size(header_ext) {w 4 nf 4}
set size(tm_p)        0.84
set size(tm_n)        0.42
set size(clamp)       0.84

# stage 1 clock inverter, three fingers of each
set size(clock_p)     2.7
set size(clock_n)     1.3

# output gate
set size(nand_p)      0.84
set size(nand_n)      0.84
set size(out_p)       2
set size(out_n)       1

set nfet    sky130_fd_pr__nfet_01v8
set nfet_lv sky130_fd_pr__nfet_01v8_lvt
set pfet    sky130_fd_pr__pfet_01v8

# =============================================================================
# Floor plan
# =============================================================================

# band half height, and heights measured away from the band in each row
set band        1.5
set y_rail      0.35
set y_pad       1.0
set y_pdiff     1.4
set y_t1        4.7
set y_t2        5.4
set y_t3        6.1
set y_t4        6.8
set y_t5        7.5
set y_npad      7.98
set y_a         9.45
set y_tap       10.2
set y_vss       9.7
set row_height  10.7
set nwell_reach 4.4

# band tracks: tm, the upper and lower d links, and r2 in the middle
set b_tm      1.12
set b_upper   0.56
set b_lower  -0.56
set b_ntap    1.0

set pitch     1.2

# header, test-mode inverter and clamp, stages, output gate
set x_header  2.2
set x_tm      4.0
set x_clamp   [expr {$x_tm + 1.6}]
set x_tmb     [expr {$x_tm - 0.24}]
set x_tm_bus  [expr {$x_tm + 0.6}]
set x_stage1  10.6
set x_stage2  [expr {$x_stage1 + 10 * $pitch}]
set x_out     [expr {$x_stage2 + 7 * $pitch + 1.8}]

set y_mid     [expr {$band + $row_height}]

source layout/draw.tcl

drc off
snap internal
load prescaler -quiet

# =============================================================================
# Row coordinates
# =============================================================================

# height y' in the row on side dir (+1 above the band, -1 below)
proc Y {dir height} {
    global y_mid band
    return [expr {$y_mid + $dir * ($band + $height)}]
}

proc B {offset} {
    global y_mid
    return [expr {$y_mid + $offset}]
}

proc column {x0 i} {
    global pitch
    return [expr {$x0 + $i * $pitch}]
}

# =============================================================================
# Devices
# =============================================================================

# One-finger device with its gate contact on one side only, placed by the
# centre of its diffusion. facing is up or down in the cell. The generator
# centres the outline rather than the diffusion, hence the offset.
proc device {type w x yc facing} {
    set params [list w $w l 0.15 nf 1 guard 0 \
        topc [expr {$facing eq "up"}] botc [expr {$facing eq "down"}]]
    lassign [generate $type $params] def
    set offset [expr {[string match *pfet* $type] ? 0.18 : 0.155}]
    place $def $x [expr {$facing eq "up" ? $yc + $offset : $yc - $offset}]
}

# pmos of a row: diffusion from y_pdiff outward, gate contact outward
proc pmos {dir w x} {
    global pfet y_pdiff
    device $pfet $w $x [Y $dir [expr {$y_pdiff + $w / 2.0}]] [expr {$dir > 0 ? "up" : "down"}]
    return [expr {$y_pdiff + $w + 0.32}]
}

# nmos of a row: gate contact toward the band at y_npad
proc nmos {dir type w x} {
    global y_npad
    device $type $w $x [Y $dir [expr {$y_npad + 0.275 + $w / 2.0}]] [expr {$dir > 0 ? "down" : "up"}]
    return [expr {$y_npad + 0.275 + $w}]
}

# =============================================================================
# Wiring in row coordinates
# =============================================================================

proc stub {dir x h0 h1 {half 0.115}} {
    rect m1 [- $x $half] [Y $dir $h0] [+ $x $half] [Y $dir $h1]
}

proc track {dir layer x0 x1 h half} {
    rect $layer $x0 [Y $dir [- $h $half]] $x1 [Y $dir [+ $h $half]]
}

# m3 as wide as its via pads, so no notch forms between two vias
proc riser {dir x h0 h1} {
    rect m3 [- $x 0.165] [Y $dir $h0] [+ $x 0.165] [Y $dir $h1]
}

proc via1_at {dir x h} { via via1 $x [Y $dir $h] 0 0 v h }
proc via2_at {dir x h} { via via2 $x [Y $dir $h] }

# m1 up to m3 at one point
proc drop {dir x h} {
    via1_at $dir $x $h
    via2_at $dir $x $h
}

# m1 bridge between the ends of two neighbouring strips
proc bridge {dir x0 x1 h} {
    rect m1 [- $x0 0.115] [Y $dir [- $h 0.165]] [+ $x1 0.115] [Y $dir [+ $h 0.165]]
}

# gate stub from a contact to a channel track, with its via
proc gate_tap {dir x h0 track} {
    stub $dir $x $h0 $track
    via1_at $dir $x $track
}

# Horizontal substrate or well tap with m1 along its length
proc tap_strip {kind x0 x1 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x0 [- $y 0.085] $x1 [+ $y 0.085]
    rect li $x0 [- $y 0.085] $x1 [+ $y 0.085]
    rect $contact [+ $x0 0.3] [- $y 0.085] [- $x1 0.3] [+ $y 0.085]
    rect mcon [+ $x0 0.3] [- $y 0.085] [- $x1 0.3] [+ $y 0.085]
    rect m1 [+ $x0 0.1] [- $y 0.2] [- $x1 0.1] [+ $y 0.2]
}

# m1 to m4 at one point, with m2 and m3 pads over the minimum area
proc supply_stack {x y} {
    via via1 $x $y 0.3 0.3
    via via2 $x $y 0.5 0.5
    via via3 $x $y 0.5 0.5
}

# =============================================================================
# Flip-flop
# =============================================================================

# m2 track or m1 bridge between two x in either order, padded at both ends
proc span {dir layer xa xb h half pad} {
    rect $layer [- [min $xa $xb] $pad] [Y $dir [- $h $half]] [+ [max $xa $xb] $pad] [Y $dir [+ $h $half]]
}

# One TSPC flip-flop of spice/prescaler.sp in columns 0 to 7, column i at
# x0 + side * i * pitch, with the stage's inverter or the stage 2 clock
# buffer in columns 8 and 9 when asked. The nmos row is one chain in which
# every clear sits beside the drain it discharges: ca n1 n3 n2 cb n5 n4 cq.
# Each of a, b and qb has its pmos drain straight above its nmos drain,
# joined by one m3 riser, so none of them runs along the row.
#
# Channel tracks, pmos side first: 1 d to p1 and b to p4 and n5, 2 clock,
# 3 a to n2 and qb to column 8, 4 d to n1, 5 tmb. d comes down a riser
# between columns 1 and 2 onto tracks 1 and 4. Returns the x of the d riser,
# the qb riser and the column 8 output riser.
proc flip_flop {dir x0 side extra} {
    global size nfet_lv pitch y_pad y_pdiff y_t1 y_t2 y_t3 y_t4 y_t5 y_npad y_tap y_rail
    set c {}
    for {set i 0} {$i < 10} {incr i} { lappend c [expr {$x0 + $side * $i * $pitch}] }
    lassign $c c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
    set o [* $side 0.24]
    set nend [+ $y_npad 0.275 $size(ff_n)]
    set cend [+ $y_npad 0.275 $size(clear)]
    set link [+ $nend 0.07]

    # pmos row: p2 p1 in series, p3, p4
    set pad2 [pmos $dir $size(ff_pc) $c1]
    set pad1 [pmos $dir $size(ff_pd) $c2]
    set pad3 [pmos $dir $size(ff_p) $c4]
    set pad4 [pmos $dir $size(ff_pq) $c6]

    # nmos row
    foreach x [list $c1 $c2 $c3 $c5 $c6] {
        nmos $dir $nfet_lv $size(ff_n) $x
    }
    foreach x [list $c0 $c4 $c7] {
        nmos $dir $nfet_lv $size(clear) $x
    }

    # gates
    gate_tap $dir $c1 $pad2 $y_t2
    gate_tap $dir $c1 $y_npad $y_t4
    gate_tap $dir $c2 $pad1 $y_t1
    gate_tap $dir $c2 $y_npad $y_t2
    gate_tap $dir $c3 $y_npad $y_t3
    gate_tap $dir $c4 $pad3 $y_t2
    gate_tap $dir $c5 $y_npad $y_t1
    gate_tap $dir $c6 $pad4 $y_t1
    gate_tap $dir $c6 $y_npad $y_t2
    foreach x [list $c0 $c4 $c7] {
        gate_tap $dir $x $y_npad $y_t5
    }

    # clock track
    span $dir m2 $c1 $c6 $y_t2 0.16 0.16

    # gated rail taps
    foreach x [list [+ $c2 $o] [+ $c4 $o] [- $c6 $o]] {
        stub $dir $x $y_pdiff [- $y_rail 0.16]
        via1_at $dir $x $y_rail
    }

    # x1 between p2 and p1
    span $dir m1 [+ $c1 $o] [- $c2 $o] [- $y_pdiff 0.1] 0.165 0.115

    # clear drains out to the nmos links
    foreach x [list [+ $c0 $o] [- $c4 $o] [- $c7 $o]] {
        stub $dir $x $cend $link
    }

    # nmos links: a, x2, b, x3, qb
    foreach {left right} [list $c0 $c1  $c2 $c3  $c3 $c4  $c5 $c6  $c6 $c7] {
        span $dir m1 [+ $left $o] [- $right $o] $link 0.165 0.115
    }

    # a, b and qb risers from the pmos drain to the nmos link
    set xa [- $c1 $o]
    set xb [- $c4 $o]
    set xq [+ $c6 $o]
    foreach x [list $xa $xb $xq] {
        stub $dir $x $y_pdiff $y_pad
        drop $dir $x $y_pad
        drop $dir $x $link
        riser $dir $x $y_pad $link
    }

    # a to n2 on track 3, b to n5 and p4 on track 1
    via2_at $dir $xa $y_t3
    span $dir m2 $xa $c3 $y_t3 0.16 0.185
    via2_at $dir $xb $y_t1
    span $dir m2 $xb $c6 $y_t1 0.16 0.185

    # d riser, fed from the band by the caller
    set xd [expr {($c1 + $c2) / 2.0}]
    via2_at $dir $xd $y_t1
    via2_at $dir $xd $y_t4
    span $dir m2 $xd $c2 $y_t1 0.16 0.185
    span $dir m2 $xd $c1 $y_t4 0.16 0.185

    # substrate taps
    foreach x [list [+ $c1 $o] [- $c2 $o] [- $c5 $o]] {
        stub $dir $x $nend $y_tap
    }
    foreach x [list [- $c0 $o] [+ $c4 $o] [+ $c7 $o]] {
        stub $dir $x $cend $y_tap
    }

    if {$extra eq ""} {
        return [list $xd $xq {}]
    }

    # inverter or buffer in column 8, its clear in column 9, gate from qb
    set pad [pmos $dir $size(${extra}_p) $c8]
    set iend [nmos $dir $nfet_lv $size(${extra}_n) $c8]
    nmos $dir $nfet_lv $size(clear) $c9
    stub $dir $c8 $pad $y_npad 0.145
    via1_at $dir $c8 $y_t3
    via2_at $dir $xq $y_t3
    span $dir m2 $xq $c8 $y_t3 0.16 0.185
    gate_tap $dir $c9 $y_npad $y_t5

    # sources
    stub $dir [- $c8 $o] $y_pdiff [- $y_rail 0.16]
    via1_at $dir [- $c8 $o] $y_rail
    stub $dir [- $c8 $o] $iend $y_tap
    stub $dir [+ $c9 $o] $cend $y_tap

    # output riser
    set xo [+ $c8 $o]
    set h [+ $iend 0.07]
    stub $dir [- $c9 $o] $cend $h
    span $dir m1 $xo [- $c9 $o] $h 0.165 0.115
    stub $dir $xo $y_pdiff $y_pad
    drop $dir $xo $y_pad
    drop $dir $xo $h
    riser $dir $xo $y_pad $h
    return [list $xd $xq $xo]
}

# One divide-by-4 stage. The flip-flop below the band runs left to right
# from x0 and the one above is its mirror image, so the qb of each lies
# over or under the d of the other and the links across the band stay
# short. The inverter sits above at the left, and the stage 2 clock buffer,
# when asked, below at the right. Returns the clock riser and the lower qb
# riser.
proc stage {x0 buffer} {
    global pitch y_t2 y_t4 b_upper b_lower
    lassign [flip_flop 1 [+ $x0 [* 7 $pitch]] -1 inverter] d_upper - inverted
    lassign [flip_flop -1 $x0 1 [expr {$buffer ? "buffer" : ""}]] d_lower q_lower

    # clock riser joining both clock tracks
    set clock [+ $x0 [* 2.5 $pitch]]
    rect m3 [- $clock 0.165] [Y -1 $y_t2] [+ $clock 0.165] [Y 1 $y_t2]
    via2_at 1 $clock $y_t2
    via2_at -1 $clock $y_t2

    # qb below the band to d above, over the lower link track
    rect m3 [- $q_lower 0.165] [Y -1 1.0] [+ $q_lower 0.165] [B $b_lower]
    via via2 $q_lower [B $b_lower]
    rect m2 [- [min $q_lower $d_upper] 0.185] [B [- $b_lower 0.16]] [+ [max $q_lower $d_upper] 0.185] [B [+ $b_lower 0.16]]
    via via2 $d_upper [B $b_lower]
    rect m3 [- $d_upper 0.165] [B $b_lower] [+ $d_upper 0.165] [Y 1 $y_t4]

    # inverted qb above the band to d below, over the upper link track
    rect m3 [- $inverted 0.165] [B $b_upper] [+ $inverted 0.165] [Y 1 1.0]
    via via2 $inverted [B $b_upper]
    rect m2 [- [min $inverted $d_lower] 0.185] [B [- $b_upper 0.16]] [+ [max $inverted $d_lower] 0.185] [B [+ $b_upper 0.16]]
    via via2 $d_lower [B $b_upper]
    rect m3 [- $d_lower 0.165] [B $b_upper] [+ $d_lower 0.165] [Y -1 $y_t4]

    return [list $clock $q_lower]
}

# =============================================================================
# Stages
# =============================================================================

lassign [stage $x_stage1 1] clock1 out1
lassign [stage $x_stage2 0] clock2 out2
set stage_end [+ [column $x_stage2 7] 0.3]

# =============================================================================
# Stage 1 clock inverter
# =============================================================================

# Three inverter columns and the clear, left of stage 1 in the lower row.
# Alternate columns are mirrored, so neighbouring drains face each other.
# psin sees only the three gates and its m4 entry. The output rises on two
# m3 risers onto the lower clock track, whose riser in the stage carries it
# to the upper flip-flop.
set k [list]
for {set i 0} {$i < 4} {incr i} { lappend k [column $x_stage1 [- $i 4]] }
lassign $k k0 k1 k2 k3
set cend [+ $y_npad 0.275 $size(clear)]

set pad [pmos -1 $size(clock_p) $k0]
pmos -1 $size(clock_p) $k1
pmos -1 $size(clock_p) $k2
set clock_end [nmos -1 $nfet_lv $size(clock_n) $k0]
nmos -1 $nfet_lv $size(clock_n) $k1
nmos -1 $nfet_lv $size(clock_n) $k2
nmos -1 $nfet_lv $size(clear) $k3

# n-well over the gate contacts, which sit past the row's own well
rect nwell 1.0 [Y -1 [+ $nwell_reach 1.6]] [+ $k2 0.6] [Y -1 $nwell_reach]

# gates, joined on one bar under the psin drop
set y_gate 6.7
foreach x [list $k0 $k1 $k2] {
    stub -1 $x $pad $y_npad 0.145
}
rect m1 [- $k0 0.6] [Y -1 [- $y_gate 0.165]] [+ $k2 0.145] [Y -1 [+ $y_gate 0.165]]
gate_tap -1 $k3 $y_npad $y_t5

# pmos sources up to the gated rail, drains to an m2 bar at y_pad
foreach x [list [- $k0 0.24] [+ $k1 0.24] [- $k2 0.24]] {
    stub -1 $x $y_pdiff [- $y_rail 0.16]
    via1_at -1 $x $y_rail
}
set drains [list [+ $k0 0.24] [- $k1 0.24] [+ $k2 0.24]]
foreach x $drains {
    stub -1 $x $y_pdiff $y_pad
    via1_at -1 $x $y_pad
}
track -1 m2 [- [lindex $drains 0] 0.185] [+ [lindex $drains 2] 0.185] $y_pad 0.185

# nmos sources down to the substrate tap, drain pairs linked in m1
set h [+ $clock_end 0.07]
foreach x [list [- $k0 0.24] [+ $k1 0.24] [- $k2 0.24]] {
    stub -1 $x $clock_end $y_tap
}
stub -1 [+ $k3 0.24] $cend $y_tap
stub -1 [- $k3 0.24] $cend $h
span -1 m1 [+ $k0 0.24] [- $k1 0.24] $h 0.165 0.115
span -1 m1 [+ $k2 0.24] [- $k3 0.24] $h 0.165 0.115

# output risers onto the lower clock track
foreach x [list [- $k1 0.24] [+ $k2 0.24]] {
    via2_at -1 $x $y_pad
    drop -1 $x $h
    riser -1 $x $y_pad $h
    via2_at -1 $x $y_t2
}
track -1 m2 [- $k1 0.425] [column $x_stage1 1] $y_t2 0.16

# psin: m3 pin at the left edge, then m4 below the header extension to the
# gate bar
set y_psin  [Y -1 $y_gate]
set x_psin  1.7
set x_drop  [- $k0 0.4]
rect m3 0 [- $y_psin 0.15] [+ $x_psin 0.19] [+ $y_psin 0.15]
via via3 $x_psin $y_psin
rect m4 [- $x_psin 0.2] [- $y_psin 0.15] [+ $x_drop 0.2] [+ $y_psin 0.15]
via via1 $x_drop $y_psin
via via2 $x_drop $y_psin
via via3 $x_drop $y_psin 0.5 0.5

# The buffer output runs on the lower clock track straight into stage 2,
# whose riser carries it to the upper row. q2 itself stays inside stage 1.
set x_buffer [+ [column $x_stage1 8] 0.24]
via2_at -1 $x_buffer $y_t2
track -1 m2 [- $x_buffer 0.185] [+ [column $x_stage2 1] 0.16] $y_t2 0.16

# r2 from the lower qb riser of stage 2 onto the middle track
rect m3 [- $out2 0.165] [B $b_lower] [+ $out2 0.165] [B 0]
via via2 $out2 [B 0]

# =============================================================================
# Header, test-mode inverter and clamp
# =============================================================================

# The header stands in the band with its 4 um fingers across it, so its
# drain strip reaches the gated rail tracks of both rows directly. The
# generator contacts one gate at the top and the other at the bottom, so
# each end is strapped to tmb.
dict with size(header) {}
lassign [generate $pfet [list w $w l 0.15 nf $nf guard 0]] header_def
place $header_def $x_header $y_mid
foreach dir {1 -1} {
    via1_at $dir $x_header $y_rail
    rect m2 [- $x_header 0.2] [Y $dir [- $y_rail 0.25]] $stage_end [Y $dir [+ $y_rail 0.25]]
}
set gate_pad [- [+ [/ $w 2.0] 0.32] $band]
foreach dir {1 -1} side {1 -1} {
    set x [+ $x_header [* $side 0.24]]
    rect m1 [- $x 0.145] [Y $dir [- $gate_pad 0.13]] $x_tmb [Y $dir [+ $gate_pad 0.13]]
    stub $dir $x_tmb $gate_pad 1.1
    drop $dir $x_tmb 1.1
}

# source strips to the vdd strap
foreach x [list [- $x_header 0.48] [+ $x_header 0.48]] {
    foreach offset {-1.0 1.0} {
        supply_stack $x [B $offset]
    }
}

# Header extension, four more 4 um fingers in the lower row under the
# band header. The top gate contacts meet the band header's lower tmb strap
# and the bottom ones drop onto the tmb riser. Drains rise on m2 to the
# gated rail track, and sources join on m2 to the vdd rail at the left edge.
dict with size(header_ext) {}
set x_ext 2.4
set y_ext 7.0
lassign [generate $pfet [list w $w l 0.15 nf $nf guard 0]] ext_def
place $ext_def $x_ext $y_ext
set ext_pad [+ [/ $w 2.0] 0.32]
rect m1 [- $x_ext 0.385] [- $y_ext -$ext_pad 0.13] [+ $x_tmb 0.13] [+ $y_ext $ext_pad 0.13]
rect m1 [- $x_ext 0.865] [- $y_ext $ext_pad 0.13] [+ $x_tmb 0.13] [+ [- $y_ext $ext_pad] 0.13]
via via1 $x_tmb [- $y_ext $ext_pad] 0 0 v h
via via2 $x_tmb [- $y_ext $ext_pad]
foreach x [list [- $x_ext 0.48] [+ $x_ext 0.48]] {
    via via1 $x [+ $y_ext 1.7] 0 0 v h
    rect m2 [- $x 0.13] [+ $y_ext 1.7] [+ $x 0.13] [Y -1 $y_rail]
}
rect m2 [- $x_ext 0.8] [Y -1 [- $y_rail 0.25]] $x_header [Y -1 [+ $y_rail 0.25]]
foreach x [list [- $x_ext 0.96] $x_ext [+ $x_ext 0.96]] {
    via via1 $x [- $y_ext 1.6] 0 0 v h
}
rect m2 0.5 [- $y_ext 1.75] [+ $x_ext 1.12] [- $y_ext 1.45]
via via2 0.8 [- $y_ext 1.6] 0.5 0.5
via via3 0.8 [- $y_ext 1.6] 0.5 0.5
rect nwell 1.0 [- $y_ext $ext_pad 0.1] [+ $x_tmb 0.3] [Y -1 $nwell_reach]

# tmb: riser through both rows to the clear tracks
rect m3 [- $x_tmb 0.165] [Y -1 $y_t5] [+ $x_tmb 0.165] [Y 1 $y_a]
foreach dir {1 -1} {
    via2_at $dir $x_tmb $y_t5
    rect m2 [- $x_tmb 0.185] [Y $dir [- $y_t5 0.16]] $stage_end [Y $dir [+ $y_t5 0.16]]
}

# tm inverter above the band
set pad [pmos 1 $size(tm_p) $x_tm]
set tm_end [nmos 1 $nfet $size(tm_n) $x_tm]
stub 1 $x_tm $pad $y_npad 0.145
stub 1 $x_tmb $y_pdiff 1.1
stub 1 [+ $x_tm 0.24] $y_pdiff [- $b_ntap $band]
stub 1 $x_tmb $tm_end $y_a
drop 1 $x_tmb $y_a
stub 1 [+ $x_tm 0.24] $tm_end $y_tap

# clamp: tmb gate, drain up to the gated rail by its own riser
set clamp_end [nmos 1 $nfet $size(clamp) $x_clamp]
stub 1 $x_clamp $y_t5 $y_npad
via1_at 1 $x_clamp $y_t5
stub 1 [- $x_clamp 0.24] $clamp_end $y_tap
set x_rail_riser [+ $x_clamp 0.24]
stub 1 $x_rail_riser $clamp_end $y_a
drop 1 $x_rail_riser $y_a
riser 1 $x_rail_riser $y_rail $y_a
via2_at 1 $x_rail_riser $y_rail

# tm: pin at the bottom edge, band track to the output gate, gate of the
# inverter at the first gate track
rect m3 [- $x_tm_bus 0.165] 0 [+ $x_tm_bus 0.165] [Y 1 $y_t1]
via via2 $x_tm_bus [B $b_tm]
via2_at 1 $x_tm_bus $y_t1
track 1 m2 [- $x_tm 0.16] [+ $x_tm_bus 0.185] $y_t1 0.16
via1_at 1 $x_tm $y_t1

# =============================================================================
# Output gate
# =============================================================================

# tm NAND r2 on the always-on rail, then the pclk driver, above the band
set o0 $x_out
set o1 [+ $x_out $pitch]
set o2 [+ $x_out [* 2 $pitch]]

set pad0 [pmos 1 $size(nand_p) $o0]
set pad1 [pmos 1 $size(nand_p) $o1]
set pad2 [pmos 1 $size(out_p) $o2]
set nand_end [nmos 1 $nfet $size(nand_n) $o0]
nmos 1 $nfet $size(nand_n) $o1
set out_end [nmos 1 $nfet $size(out_n) $o2]
foreach x [list $o0 $o1 $o2] p [list $pad0 $pad1 $pad2] {
    stub 1 $x $p $y_npad 0.145
}

# vdd sources down to the n-well tap
foreach x [list [+ $o0 0.24] [- $o1 0.24] [- $o2 0.24]] {
    stub 1 $x $y_pdiff [- $b_ntap $band]
}

# NAND output: both pmos drains and the upper nmos drain, to the driver gate
set x_gate [- $o0 0.24]
stub 1 $x_gate $y_pdiff $y_pad
drop 1 $x_gate $y_pad
stub 1 [+ $o1 0.24] $y_pdiff $y_pad
via1_at 1 [+ $o1 0.24] $y_pad
track 1 m2 [- $x_gate 0.185] [+ $o1 0.4] $y_pad 0.185
riser 1 $x_gate $y_pad $y_a
stub 1 $x_gate $nand_end $y_a
drop 1 $x_gate $y_a
via2_at 1 $x_gate $y_t3
track 1 m2 [- $x_gate 0.185] [+ $o2 0.16] $y_t3 0.16
via1_at 1 $o2 $y_t3

# series node and ground
bridge 1 [+ $o0 0.24] [- $o1 0.24] [+ $nand_end 0.07]
stub 1 [+ $o1 0.24] $nand_end $y_tap
stub 1 [- $o2 0.24] $out_end $y_tap

# r2 from the middle track to the NAND's first gate
set x_r2 [+ $o0 0.6]
rect m2 [- $out2 0.185] [B -0.16] [+ $x_r2 0.185] [B 0.16]
via via2 $x_r2 [B 0]
rect m3 [- $x_r2 0.165] [B 0] [+ $x_r2 0.165] [Y 1 $y_t2]
via2_at 1 $x_r2 $y_t2
track 1 m2 [- $o0 0.16] [+ $x_r2 0.185] $y_t2 0.16
via1_at 1 $o0 $y_t2

# tm from its band track to the NAND's second gate
set x_tm_out [+ $o1 0.6]
rect m2 [- $x_tm_bus 0.185] [B [- $b_tm 0.16]] [+ $x_tm_out 0.185] [B [+ $b_tm 0.16]]
via via2 $x_tm_out [B $b_tm]
rect m3 [- $x_tm_out 0.165] [B $b_tm] [+ $x_tm_out 0.165] [Y 1 $y_t1]
via2_at 1 $x_tm_out $y_t1
track 1 m2 [- $o1 0.16] [+ $x_tm_out 0.185] $y_t1 0.16
via1_at 1 $o1 $y_t1

# pclk: driver drains, riser, and out to the right edge
set x_pclk [+ $o2 0.24]
stub 1 $x_pclk $y_pdiff $y_pad
drop 1 $x_pclk $y_pad
# as wide as the via pad, since the driver drain ends just under it
stub 1 $x_pclk $out_end $y_a 0.13
drop 1 $x_pclk $y_a
riser 1 $x_pclk $y_pad $y_a

# =============================================================================
# Wells, taps and rails
# =============================================================================

set x_right [+ $o2 2.6]
set height [* 2 $y_mid]

rect nwell 1.0 [Y -1 $nwell_reach] [+ $o2 0.8] [Y 1 $nwell_reach]
tap_strip n 3.2 [+ $o2 0.5] [B $b_ntap]
rect m1 [+ $x_header 0.365] [B [- $b_ntap 0.15]] [+ $o2 1.0] [B [+ $b_ntap 0.15]]

foreach dir {1 -1} {
    tap_strip p 1.0 [+ $o2 1.0] [Y $dir $y_tap]
}

# vss rails along the top and bottom edges, joined at the right edge
set rail_top [Y 1 $y_vss]
set rail_bottom [Y -1 $y_vss]
rect m4 0 $rail_top $x_right $height
rect m4 0 0 $x_right $rail_bottom
rect m4 [- $x_right 1.2] 0 $x_right $height
for {set x 1.6} {$x < $o2 + 0.8} {set x [+ $x 2.4]} {
    supply_stack $x [Y 1 $y_tap]
    # none under the tm riser or the clock inverter's output drops
    if {abs($x - $x_tm_bus) > 1.0 && ($x < $k0 || $x > $k3)} {
        supply_stack $x [Y -1 $y_tap]
    }
}

# vdd rail along the left edge, out over the header's source stacks. The
# n-well tap's m1 carries vdd on along the band, since an m4 strap over the
# band's tracks added about 1 fF to each stage clock.
rect m4 0 [+ $rail_bottom 0.5] 1.2 [- $rail_top 0.5]
rect m4 0 [B -1.3] 3.2 [B 1.3]

# =============================================================================
# Ports
# =============================================================================

rect m3 $x_pclk [Y 1 [- $y_t2 0.15]] $x_right [Y 1 [+ $y_t2 0.15]]

label_port psin m3 0 [- $y_psin 0.15] 0.6 [+ $y_psin 0.15] 1
label_port tm   m3 [- $x_tm_bus 0.165] 0 [+ $x_tm_bus 0.165] 0.6 2
label_port pclk m3 [- $x_right 0.6] [Y 1 [- $y_t2 0.15]] $x_right [Y 1 [+ $y_t2 0.15]] 3
label_port vdd  m4 0 [B -1.3] 1.2 [B 1.3] 4
label_port vss  m4 0 0 $x_right $rail_bottom 5

# =============================================================================
# Output
# =============================================================================

select top cell
file mkdir build/layout
gds write build/layout/prescaler.gds
puts "prescaler: [format %.1f $x_right] x [format %.1f $height] um"
quit -noprompt
