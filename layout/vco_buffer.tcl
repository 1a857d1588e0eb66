# =============================================================================
# vco_buffer.tcl   Magic layout of the irivco output buffer
# =============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_buffer.tcl
# Writes build/layout/vco_buffer.gds. Coordinates are in um, with x = 0 on
# the axis between the P half (x < 0) and the N half (x > 0). Each half is
# drawn once in u, its distance from the axis, so the halves are exact
# mirror images.

# =============================================================================
# Device sizes (spice/vco_buffer.sp)
# =============================================================================

# MOSFETs: width and length of one finger
set size(n1)  {w 1.5  l 0.15}
set size(p1)  {w 3    l 0.35}
set size(e1)  {w 3.6  l 0.18}
set size(e2)  {w 0.5  l 0.15}
set size(n2)  {w 1.3  l 0.15}
set size(p2)  {w 3.4  l 0.35}
set size(n3)  {w 1.5  l 0.15}
set size(p3)  {w 3    l 0.35}
set size(n4)  {w 2.3  l 0.15}
set size(p4)  {w 4    l 0.15}
set size(t1)  {w 0.9  l 0.15}
set size(t2)  {w 3    l 0.15}
set size(t3)  {w 2    l 0.15}
set size(t4)  {w 0.84 l 0.15}
set size(t5)  {w 2    l 0.15}
set size(t6)  {w 4    l 0.15}

# coupling MIM and feedback resistor
set size(coupling) {w 8    l 8}
set size(feedback) {w 0.35 l 30}

# =============================================================================
# Arrangement
# =============================================================================

# Columns outward from the axis: u, nfet, pfet and their kinds. Each column
# shares one gate line; the output stage's two fingers are two columns.
set columns {
    enable  3.4  e1 nfet_01v8_lvt  e2 pfet_01v8
    input   5.6  n1 nfet_01v8_lvt  p1 pfet_01v8_lvt
    second  7.8  n2 nfet_01v8_lvt  p2 pfet_01v8_lvt
    third   10.0 n3 nfet_01v8_lvt  p3 pfet_01v8_lvt
    out_a   12.2 n4 nfet_01v8      p4 pfet_01v8
    out_b   14.4 n4 nfet_01v8      p4 pfet_01v8
    tap_tm  16.6 t2 nfet_01v8_lvt  t4 pfet_01v8
    tap_in  18.8 t1 nfet_01v8_lvt  t3 pfet_01v8
    tap_out 21.0 t5 nfet_01v8_lvt  t6 pfet_01v8
}

# u of the resistor and the MIM centre, half width of the block
set resistor_u 1.2
set mim_u      9.5
set half_width 26.0
set height     40.0

# rows: vss tap, nfet tops and pfet bottoms facing the gap, vdd tap
set y_vss_tap 3.5
set y_nfet    7.9
set y_pfet    10.4
set y_vdd_tap 15.4

# tracks in the gap: stage to stage, then the long runs
set y_low     8.85
set y_high    9.55

source layout/draw.tcl

# =============================================================================
# Half-plane helpers
# =============================================================================

# rectangle and via at u from the axis, on the side given by its sign
proc urect {layer side u0 y0 u1 y1} {
    rect $layer [* $side $u0] $y0 [* $side $u1] $y1
}

proc uvia {kind side u y {w 0} {h 0} {lower hv} {upper hv}} {
    via $kind [* $side $u] $y $w $h $lower $upper
}

proc ustack {from to side u y {half 0.3}} {
    stack $from $to [* $side [- $u $half]] [- $y $half] [* $side [+ $u $half]] [+ $y $half]
}

# vertical line of a given width
proc uline {layer side u y0 y1 {width 0.26}} {
    urect $layer $side [- $u [/ $width 2.0]] $y0 [+ $u [/ $width 2.0]] $y1
}

# horizontal line
proc uhline {layer side u0 u1 y {width 0.26}} {
    urect $layer $side $u0 [- $y [/ $width 2.0]] $u1 [+ $y [/ $width 2.0]]
}

# =============================================================================
# Devices
# =============================================================================

# Single-finger device with its poly contact toward the gap: the nfet's on
# top, the pfet's below. The generator centres the outline, so the
# diffusion sits off the origin by half the missing contact's reach.
proc finger {kind key} {
    global size
    dict with size($key) {}
    set type sky130_fd_pr__$kind
    set pfet [string match pfet* $kind]
    set extra [expr {$pfet ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set device [mos $type $w $l 1 $extra]
    set contact [expr {$pfet ? 0.32 : 0.275}]
    set offset [expr {round(($contact + 0.085 + 0.08 - 0.13) / 2.0 / 0.005) * 0.005}]
    dict set device offset [expr {$pfet ? $offset : -$offset}]
    dict set device contact $contact
    dict set device half_strip [lindex [dict get $device strips] end]
    return $device
}

# Places a column's nfet with its top on the nfet row and its pfet with
# its bottom on the pfet row, and joins their poly contacts across the gap.
# Returns the u of the inner and outer strips of each device and the y of
# the devices' middles and far ends.
proc column {side u nfet_kind nfet_key pfet_kind pfet_key} {
    global y_nfet y_pfet
    set nfet [finger $nfet_kind $nfet_key]
    set pfet [finger $pfet_kind $pfet_key]
    set w_n [dict get $nfet w]
    set w_p [dict get $pfet w]
    set centre_n [- $y_nfet [/ $w_n 2.0]]
    set centre_p [+ $y_pfet [/ $w_p 2.0]]
    place [dict get $nfet def] [* $side $u] [- $centre_n [dict get $nfet offset]]
    place [dict get $pfet def] [* $side $u] [- $centre_p [dict get $pfet offset]]

    set pad_n [+ $y_nfet [dict get $nfet contact]]
    set pad_p [- $y_pfet [dict get $pfet contact]]
    uline m1 $side $u [- $pad_n 0.1] [+ $pad_p 0.1]

    set half_n [dict get $nfet half_strip]
    set half_p [dict get $pfet half_strip]
    return [dict create u $u \
        n_inner [- $u $half_n] n_outer [+ $u $half_n] n_mid $centre_n n_end [- $y_nfet $w_n] \
        p_inner [- $u $half_p] p_outer [+ $u $half_p] p_mid $centre_p p_end [+ $y_pfet $w_p] \
        drain_u0 [- [+ $u [min $half_n $half_p]] 0.13] \
        drain_u1 [+ [+ $u [max $half_n $half_p]] 0.13]]
}

# Sources: the nfet's inner strip down to the vss tap, the pfet's up to the
# vdd tap
proc nfet_source {side column} {
    global y_vss_tap
    uline m1 $side [dict get $column n_inner] [+ $y_vss_tap 0.2] [+ [dict get $column n_end] 0.2] 0.23
}

proc pfet_source {side column} {
    global y_vdd_tap
    uline m1 $side [dict get $column p_inner] [- [dict get $column p_end] 0.2] [- $y_vdd_tap 0.2] 0.23
}

# Drains: both outer strips joined by an m2 line across the gap, reaching
# up to high where a pull-up jumper joins
proc drains {side column {high {}}} {
    set n_mid [dict get $column n_mid]
    set p_mid [dict get $column p_mid]
    uvia via1 $side [dict get $column n_outer] $n_mid 0 0 v h
    uvia via1 $side [dict get $column p_outer] $p_mid 0 0 v h
    set y0 [- $n_mid 0.16]
    set y1 [+ $p_mid 0.16]
    if {$high ne ""} { set y1 [max $y1 [+ $high 0.16]] }
    urect m2 $side [dict get $column drain_u0] $y0 [dict get $column drain_u1] $y1
}

# The gate is reached off its own line, on the inner side, so that the via
# keeps clear of the column's drain line. top: 2 or 3, the metal reached.
proc gate_landing {side column y top} {
    set u [dict get $column u]
    set landing [- $u 0.55]
    uhline m1 $side $landing $u $y
    if {$top >= 2} { uvia via1 $side $landing $y 0 0 v h }
    if {$top >= 3} { uvia via2 $side $landing $y 0.3 0.3 }
    return $landing
}

# Drain line of a column at height y, up to m3
proc drain_via {side column y} {
    set u [middle [list [dict get $column drain_u0] [dict get $column drain_u1]]]
    uvia via2 $side $u $y 0.3 0.3
    return $u
}

# Tap row with contacts and an m1 bus over it
proc tap_rail {kind side u0 u1 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    urect $diffusion $side $u0 [- $y 0.15] $u1 [+ $y 0.15]
    urect li $side $u0 [- $y 0.15] $u1 [+ $y 0.15]
    urect $contact $side [+ $u0 0.2] [- $y 0.085] [- $u1 0.2] [+ $y 0.085]
    urect mcon $side [+ $u0 0.2] [- $y 0.085] [- $u1 0.2] [+ $y 0.085]
    urect m1 $side $u0 [- $y 0.3] $u1 [+ $y 0.3]
}

proc dims {key} {
    global size
    return [list [dict get $size($key) w] [dict get $size($key) l]]
}

# =============================================================================
# Floor plan
# =============================================================================

drc off
snap internal
load vco_buffer -quiet

foreach side {-1 1} {

    # -------------------------------------------------------------------------
    # Columns
    # -------------------------------------------------------------------------

    foreach {name u nfet_key nfet_kind pfet_key pfet_kind} $columns {
        set col($name) [column $side $u $nfet_kind $nfet_key $pfet_kind $pfet_key]
    }

    # sources on the rails, except the input nfet and the tap's series nfet
    foreach name {enable second third out_a out_b tap_tm tap_out} {
        nfet_source $side $col($name)
    }
    foreach name [dict keys [array get col]] {
        pfet_source $side $col($name)
    }
    set pull_y [+ $y_pfet 0.25]
    foreach name {second third out_a out_b tap_out} {
        drains $side $col($name)
    }
    drains $side $col(input) $pull_y
    drains $side $col(tap_in) $pull_y

    # series nodes sp and xp: m1 bars under the shorter nfet
    foreach {outer inner} {enable input tap_tm tap_in} {
        set u0 [dict get $col($outer) n_outer]
        set u1 [dict get $col($inner) n_inner]
        set y [- [max [dict get $col($outer) n_end] [dict get $col($inner) n_end]] 0.45]
        uhline m1 $side [- $u0 0.115] [+ $u1 0.115] $y 0.3
        foreach u [list $u0 $u1] end [list [dict get $col($outer) n_end] [dict get $col($inner) n_end]] {
            uline m1 $side $u [- $y 0.15] [+ $end 0.2] 0.23
        }
    }

    # pull-up and tm pfet drains over to their neighbour's drain line
    foreach {from to} {enable input tap_tm tap_in} {
        set u0 [dict get $col($from) p_outer]
        uvia via1 $side $u0 $pull_y 0 0 v h
        uhline m2 $side $u0 [dict get $col($to) drain_u0] $pull_y 0.32
    }

    # -------------------------------------------------------------------------
    # Gap: stage to stage in m2, cp in m3, tm in m4
    # -------------------------------------------------------------------------

    foreach {from to} {input second second third third out_a tap_in tap_out} {
        set landing [gate_landing $side $col($to) $y_low 2]
        uhline m2 $side [dict get $col($from) drain_u0] [+ $landing 0.1] $y_low 0.32
    }

    # second output finger's gate beside the first, and their drains joined
    uhline m1 $side [dict get $col(out_a) u] [dict get $col(out_b) u] $y_low
    uhline m2 $side [dict get $col(out_a) drain_u0] [dict get $col(out_b) drain_u1] $y_high 0.32

    # cp out to the tap
    set u0 [drain_via $side $col(second) $y_high]
    set u1 [gate_landing $side $col(tap_in) $y_high 3]
    uhline m3 $side [- $u0 0.15] [+ $u1 0.15] $y_high 0.3

    # en in m2 from the axis
    set landing [gate_landing $side $col(enable) $y_low 2]
    uhline m2 $side 0 [+ $landing 0.16] $y_low 0.3

    # tm in m4 from the axis
    set landing [gate_landing $side $col(tap_tm) $y_low 3]
    uvia via3 $side $landing $y_low
    urect m3 $side [- $landing 0.25] [- $y_low 0.25] [+ $landing 0.25] [+ $y_low 0.25]
    uhline m4 $side 0 [+ $landing 0.2] $y_low 0.4

    # -------------------------------------------------------------------------
    # Taps, wells and supplies
    # -------------------------------------------------------------------------

    set u_first [- [dict get $col(enable) u] 1.1]
    set u_last [- $half_width 1.0]
    tap_rail p $side $u_first $u_last $y_vss_tap
    tap_rail n $side $u_first $u_last $y_vdd_tap
    urect nwell $side [- $u_first 0.4] [- $y_pfet 0.8] [+ $u_last 0.4] [+ $y_vdd_tap 0.7]

    # vss bus down to the bottom strap between the output drops
    foreach u {6.7 11.1 15.5 19.9} {
        ustack 1 4 $side $u $y_vss_tap
        urect m4 $side [- $u 0.3] 2.0 [+ $u 0.3] [+ $y_vss_tap 0.3]
    }

    # vdd bus out to the edge rail
    urect m4 $side [- $half_width 2.0] 3.3 $half_width [- $height 0.5]
    ustack 1 4 $side [- $half_width 1.3] $y_vdd_tap

    # -------------------------------------------------------------------------
    # Coupling MIM, feedback resistor and ap
    # -------------------------------------------------------------------------

    # MIM with its bottom-plate stripe outward; the tank reaches the stripe
    # from the top edge, clear of the top plate
    dict with size(coupling) {}
    set mim_y [- $height 9.0]
    lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] mim_def
    place $mim_def [* $side $mim_u] $mim_y [expr {$side < 0 ? "h" : "0"}]
    set stripe [+ $mim_u [/ $w 2.0] 0.43]
    set tank_u0 $stripe
    set tank_u1 [+ $stripe 1.6]
    urect m4 $side $tank_u0 [+ $mim_y 1.0] $tank_u1 [- $height 0.4]
    uvia via4 $side [middle [list $tank_u0 $tank_u1]] [- $height 1.3] 1.18 1.18
    urect m5 $side $tank_u0 [- $height 2.6] $tank_u1 $height
    set tank($side) [list $tank_u0 $tank_u1]

    # feedback resistor standing beside the axis: ap at its head, bp at its
    # foot level with the input nfet
    lassign [dims feedback] rw rl
    lassign [resistor $rw $rl [* $side $resistor_u] 6.7] - head_y
    set bp_y [dict get $col(input) n_mid]
    uvia via1 $side $resistor_u $bp_y 0 0 v h
    uhline m2 $side $resistor_u [dict get $col(input) drain_u1] $bp_y 0.32

    # ap: m4 from the head past the top plate down to the gap, then m3 into
    # the input gate
    set ap_u 2.7
    set ap_low [+ $y_pfet 0.2]
    ustack 1 4 $side $resistor_u $head_y
    uhline m4 $side $resistor_u [+ $ap_u 0.3] $head_y 0.6
    uline m4 $side $ap_u [- $ap_low 0.3] [+ $head_y 0.3] 0.6
    set plate_inner [- $mim_u [/ $w 2.0] 0.535]
    uhline m4 $side [- $ap_u 0.3] [+ $plate_inner 0.8] $mim_y 0.8
    uvia via3 $side $ap_u $ap_low 0.6 0.6
    uline m3 $side $ap_u [- $y_high 0.15] [+ $ap_low 0.3] 0.6
    set landing [gate_landing $side $col(input) $y_high 3]
    uhline m3 $side [- $ap_u 0.3] [+ $landing 0.15] $y_high 0.3

    # -------------------------------------------------------------------------
    # Outputs down to the bottom edge in m3
    # -------------------------------------------------------------------------

    set out_mid [dict get $col(out_b) n_mid]
    set out_u [drain_via $side $col(out_b) $out_mid]
    uline m3 $side $out_u 0 $out_mid 0.4
    set output($side) $out_u

    set tap_mid [dict get $col(tap_out) n_mid]
    set tap_u [drain_via $side $col(tap_out) $tap_mid]
    uline m3 $side $tap_u 0 $tap_mid 0.4
    set tap_drop($side) $tap_u
}

# vss strap along the bottom edge
rect m4 -$half_width 0.5 $half_width 2.5

# vdd buses joined across the axis over the resistors
set bus_u [- [dict get $col(enable) u] 1.1]
rect m2 [- -$bus_u 0.4] [- $y_vdd_tap 0.16] [+ $bus_u 0.4] [+ $y_vdd_tap 0.16]
foreach side {-1 1} {
    uvia via1 $side [+ $bus_u 0.2] $y_vdd_tap 0 0 v h
}

# en and tm up from the bottom edge, each on its own side of the axis
rect m3 -0.9 0 -0.3 [+ $y_low 0.2]
via via2 -0.6 $y_low 0.3 0.3
rect m2 -0.9 [- $y_low 0.15] 0 [+ $y_low 0.15]
rect m3 0.3 0 0.9 [+ $y_low 0.2]
via via3 0.6 $y_low

# =============================================================================
# Ports
# =============================================================================

lassign $tank(-1) u0 u1
label_port tankp m5 [- $u1] [- $height 1.6] [- $u0] $height 1
lassign $tank(1) u0 u1
label_port tankn m5 $u0 [- $height 1.6] $u1 $height 2
label_port en    m3 -0.9 0 -0.3 0.5 3
label_port tm    m3 0.3 0 0.9 0.5 4
label_port outp  m3 [- [+ $output(-1) 0.2]] 0 [- [- $output(-1) 0.2]] 0.5 5
label_port outn  m3 [- $output(1) 0.2] 0 [+ $output(1) 0.2] 0.5 6
label_port psin  m3 [- [+ $tap_drop(-1) 0.2]] 0 [- [- $tap_drop(-1) 0.2]] 0.5 7
label_port vdd   m4 [- $half_width] 4.0 [- 2.0 $half_width] 6.0 8
label_port vss   m4 -4.0 0.5 4.0 2.5 9

# =============================================================================
# Output
# =============================================================================

select top cell
file mkdir build/layout
gds write build/layout/vco_buffer.gds
puts "vco_buffer: [format %.1f [* 2 $half_width]] x [format %.1f $height] um"
quit -noprompt
