set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
file delete -force [file join $out lna_core.gds]
drc off

# GEOMETRY
# Coordinates are in um from the origin set by at, rounded to the 5 nm grid.
set origin {0 0}

proc at {x y} { set ::origin [list $x $y] }

proc fix {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc place_box {x1 y1 x2 y2} {
    lassign $::origin ox oy
    box values [fix [expr {$ox + min($x1, $x2)}]]um [fix [expr {$oy + min($y1, $y2)}]]um \
        [fix [expr {$ox + max($x1, $x2)}]]um [fix [expr {$oy + max($y1, $y2)}]]um
}

proc rect {layers x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    foreach layer $layers { paint $layer }
}

# A via tile carries both metals grown by margin, so that it meets every
# enclosure rule on its own.
array set cut {1 {via1 m1 m2 0.26} 2 {via2 m2 m3 0.28} 3 {via3 m3 m4 0.32} 4 {via4 m4 m5 1.18}}

proc via {level x y {width 0} {height 0} {margin 0.06}} {
    lassign $::cut($level) type lower upper size
    set half_x [expr {max($width, $size) / 2.0}]
    set half_y [expr {max($height, $size) / 2.0}]
    rect $type [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    if {$margin > 0} {
        set gx [expr {$half_x + $margin}]
        set gy [expr {$half_y + $margin}]
        rect [list $lower $upper] [expr {$x - $gx}] [expr {$y - $gy}] [expr {$x + $gx}] [expr {$y + $gy}]
    }
}

proc stack {first last x y {width 0.4} {height 0.4}} {
    for {set level $first} {$level <= $last} {incr level} { via $level $x $y $width $height }
}

# tap strip on a 0.17 um contact line, painted as the kit's subconn_draw does
proc tap {kind x1 y1 x2 y2} {
    set diff [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $contact $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        rect $diff [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    } else {
        rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        rect $diff $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
    }
}

proc tap_ring {kind x1 y1 x2 y2} {
    tap $kind [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
    tap $kind [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    tap $kind [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
    tap $kind [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

proc mcon {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# Metal 1 is widened under a via on a 0.23 um strip, because a cut must
# overhang the strip on two opposite sides (via.5a).
proc strip_via {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

proc grow {rectangle by} {
    lassign $rectangle x1 y1 x2 y2
    list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]
}

# frame between two rectangles
proc frame {layer outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    rect $layer $ox1 $oy1 $ox2 $iy1
    rect $layer $ox1 $iy2 $ox2 $oy2
    rect $layer $ox1 $iy1 $ix1 $iy2
    rect $layer $ix2 $iy1 $ox2 $iy2
}

proc well_report {name rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    puts [format "WELL %s area_um2=%.2f perim_um=%.2f" $name [expr {$width * $height}] [expr {2 * ($width + $height)}]]
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    place_box $x1 $y1 $x2 $y2
    label $net FreeSans 0.4um 0 0 0 c $layer
    port make
}

# DEVICES
# The kit's generator draws each device once into a cell of its own, centred
# on the cell's origin, and the cell is placed by that origin.
proc device {name kind parameters} {
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
    return $name
}

proc put {name x y} {
    lassign $::origin ox oy
    getcell $name child 0 0 parent [fix [expr {$ox + $x}]]um [fix [expr {$oy + $y}]]um
}

set m1_width 3.7
device m1_fingers sky130_fd_pr__nfet_01v8_lvt [list w $m1_width l 0.2 nf 27 guard 0]
device m1_ends sky130_fd_pr__nfet_01v8_lvt [list w $m1_width l 0.2 nf 3 guard 0]
device m2_fingers sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 58 guard 0 viasrc -1 viadrn +1}
device mirror_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 28 guard 0}
device steer_pair sky130_fd_pr__pfet_01v8_lvt {w 6 l 0.35 nf 13 guard 0}
device gate2_pass sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 20 guard 0}
device gate2_up sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 4 guard 0}
device buffer_n sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 4 guard 0}
device steer_b_n sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 1 guard 0 botc 0}
device steer_b_p sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 8 guard 0}
device buffer_p sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 1 guard 0}
foreach {name side} {cbn 30 cg 27.5 cdec 20 c1 13 cfold 5.28 c2 8 cst 19} {
    device mim_$name sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]
}

# Resistors in the order of the row: segments, segment length, and the nets at
# the two ends of the chain. A chain starts at the bottom of its first segment
# and ends at the bottom of its last for an even count, at the top for an odd one.
# Rn2's 25 um segments are too tall for the row, so it stands apart.
set resistors {
    rgn 4 12.5 rf_pad iref_n
    rbn 2 5 pw tapn
    rn1 2 2 tapn vdd
    rp1 18 16 vdd tapp
    rp2 1 0.52 tapp vss
    rbp 4 12.5 tapp nw
    rgp 2 2 iref_p gate2
}
set rn2 {rn2 9 25 tapn vss}
foreach {name count length first last} [concat $resistors $rn2] {
    device res_$name sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $length nx $count guard 0]
}
# Magic reads a body of length l as l - 0.16 um of xhrpoly and checks its 0.35 um
# width both ways, so Rdamp is 0.52 um long, not the generator's 0.5 um minimum.
device res_rdamp sky130_fd_pr__res_high_po_5p73 {w 5.73 l 0.52 guard 0}
device res_rs sky130_fd_pr__res_generic_po {w 1 l 1.65 guard 0}

cellname create lna_core
load lna_core

# M1 AND MIRROR_N
# Two rows of 27 fingers in the isolated p-well. The rows are 6.09 um apart, so
# that the bottom gate contacts of row A and the top ones of row B share one
# metal 1 channel. Each row ends in a group of three fingers: in row A the middle
# one is a mirror_n unit, and every other end finger is a dummy.
set m1_origin {18 44}
at {*}$m1_origin
set pitch 0.49
set half [expr {$m1_width / 2.0}]
set mid [expr {($half + 0.3) / 2.0}]
set strap [expr {$half - 0.9}]
set row_a [expr {$half + 0.545}]
set row_b [expr {-$row_a}]
set strip0 -6.615
set group_left -8.645
set group_right 7.175
proc strip {k} { expr {$::strip0 + $::pitch * $k} }

foreach y [list $row_a $row_b] {
    put m1_fingers 0 $y
    put m1_ends -7.91 $y
    put m1_ends 7.91 $y

    # gate bars
    rect m1 [expr {[strip 1] + 0.1}] [expr {$y + $half + 0.16}] [expr {[strip 25] + 0.39}] [expr {$y + $half + 0.39}]
    rect m1 [expr {[strip 0] + 0.1}] [expr {$y - $half - 0.39}] [expr {[strip 26] + 0.39}] [expr {$y - $half - 0.16}]

    # drains on the upper strap, sources on the lower
    for {set k 0} {$k <= 27} {incr k} {
        set x [strip $k]
        if {$k % 2 == 0} {
            strip_via $x [expr {$y + 0.65}] [expr {$y + $half - 0.35}]
        } else {
            strip_via $x [expr {$y - $half + 0.35}] [expr {$y - 0.65}]
        }
    }
    rect m2 [expr {[strip 0] - 0.2}] [expr {$y + 0.6}] [expr {[strip 27] + 0.2}] [expr {$y + $half - 0.3}]
    rect m2 [expr {[strip 0] - 0.2}] [expr {$y - $half + 0.3}] [expr {[strip 27] + 0.2}] [expr {$y - 0.6}]
}

# gate channel, outer rails and side rails
rect m1 [expr {[strip 0] + 0.1}] [expr {$row_b + $half + 0.16}] [expr {[strip 26] + 0.39}] [expr {$row_a - $half - 0.16}]
rect m1 [expr {[strip 1] + 0.1}] [expr {$row_a + $half + 0.16}] [expr {[strip 25] + 0.39}] 6.645
rect m1 -9.6 6.095 9.6 6.645
rect m1 [expr {[strip 0] + 0.1}] -6.645 [expr {[strip 26] + 0.39}] [expr {$row_b - $half - 0.16}]
rect m1 -9.6 -6.645 9.6 -6.095
rect m1 -9.6 -6.645 -9.1 6.645
rect m1 9.1 -6.645 9.6 6.645
via 1 -6.27 0
via 1 -9.35 0
via 1 6.27 0
via 1 9.35 0
rect m2 -9.41 -0.19 -6.21 0.19
rect m2 6.21 -0.19 9.41 0.19

# End groups in metal 1. A dummy takes the net of the diffusion it shares, so its
# gate, source and drain meet and LVS drops it.
proc group_fill {x1 x2 y1 y2} { rect m1 [expr {$x1 - 0.115}] $y1 [expr {$x2 + 0.115}] $y2 }
set g $group_left
set h $group_right
set y $row_a
group_fill $g [expr {$g + 0.49}] [expr {$y - $half - 0.39}] [expr {$y - $half}]
group_fill [expr {$g + 0.98}] [expr {$g + 1.47}] [expr {$y - $half - 0.39}] [expr {$y - $half}]
group_fill [expr {$g + 0.98}] [expr {$g + 1.47}] [expr {$y + $half}] [expr {$y + $half + 0.39}]
rect m1 [expr {$g + 0.59}] [expr {$y + $half + 0.16}] [expr {$g + 1.585}] [expr {$y + $half + 0.39}]
group_fill $h [expr {$h + 0.49}] [expr {$y - $half - 0.39}] [expr {$y - $half}]
group_fill $h [expr {$h + 0.49}] [expr {$y + $half}] [expr {$y + $half + 0.39}]
rect m1 [expr {$h - 0.115}] [expr {$y + $half + 0.16}] [expr {$h + 0.88}] [expr {$y + $half + 0.39}]
group_fill [expr {$h + 0.98}] [expr {$h + 1.47}] [expr {$y - $half - 0.39}] [expr {$y - $half}]
set y $row_b
foreach x [list $g $h] {
    group_fill $x [expr {$x + 1.47}] [expr {$y - $half - 0.39}] [expr {$y - $half}]
    group_fill $x [expr {$x + 1.47}] [expr {$y + $half}] [expr {$y + $half + 0.39}]
}

# end group exits: iref_n on the upper strap, vss on the lower
foreach {x side} [list $g -1 $h 1] {
    set outer [expr {$side < 0 ? -20.3 : 20.4}]
    set y $row_a
    if {$side < 0} { set iref [list 2 3]; set ground [list 0 1] } else { set iref [list 0 1]; set ground [list 2 3] }
    foreach j $iref {
        set xs [expr {$x + 0.49 * $j}]
        strip_via $xs [expr {$y + 0.65}] [expr {$y + $half - 0.35}]
    }
    set inner [expr {$x + 0.49 * [lindex $iref [expr {$side < 0}]] - $side * 0.2}]
    rect m2 $inner [expr {$y + 0.6}] [expr {$side * 13.9}] [expr {$y + $half - 0.3}]
    foreach j $ground {
        set xs [expr {$x + 0.49 * $j}]
        strip_via $xs [expr {$y - $half + 0.35}] [expr {$y - 0.65}]
    }
    set inner [expr {$x + 0.49 * [lindex $ground [expr {$side < 0}]] - $side * 0.2}]
    rect m2 $inner [expr {$y - $half + 0.3}] $outer [expr {$y - 0.6}]
    # row B's end groups are dummies alone, tied to the p-well at its tap ring,
    # so that their junctions carry no bias
    set y $row_b
    foreach j {0 1 2 3} {
        set xs [expr {$x + 0.49 * $j}]
        strip_via $xs [expr {$y - $half + 0.35}] [expr {$y - 0.65}]
    }
    set ring [expr {$side * 10.2}]
    rect m2 [expr {$x + ($side < 0 ? 1.67 : -0.2)}] [expr {$y - $half + 0.3}] $ring [expr {$y - 0.6}]
    mcon [expr {$ring - 0.085}] [expr {$y - $mid - 0.085}] [expr {$ring + 0.085}] [expr {$y - $mid + 0.085}]
    via 1 $ring [expr {$y - $mid}]
}

# iref_n bridge in metal 4, on to Cdec's top plate
foreach x {-13.5 13.5} {
    stack 2 3 $x [expr {$row_a + $mid}] 0.6 [expr {$strap - 0.4}]
}
rect m4 -15.2 [expr {$row_a + $mid - 0.7}] 21.5 [expr {$row_a + $mid + 0.7}]

# right vss exits onto Cdec's bottom plate
rect m3 19.2 [expr {$row_b - $half + 0.1}] 20.6 [expr {$row_a - 0.4}]
via 2 19.9 [expr {$row_a - $mid}] 0.28 [expr {$strap - 0.3}]

# rf_pad exit
via 1 -9.35 [expr {$row_b + $mid}] 0.26 [expr {$strap - 0.4}] 0
rect m2 -17.4 [expr {$row_b + 0.6}] -9.35 [expr {$row_b + $half - 0.3}]
stack 2 3 -16.95 [expr {$row_b + $mid}] 0.6 [expr {$strap - 0.4}]

# fold and src columns in metal 3
set fold_columns {-4.9 -1.6 1.6 4.9}
set src_columns {-6.4 -3.25 0 3.25 6.4}
foreach x $fold_columns {
    rect m3 [expr {$x - 0.4}] [expr {$row_b + 0.6}] [expr {$x + 0.4}] 13.0
    foreach y [list $row_a $row_b] { via 2 $x [expr {$y + $mid}] 0.28 [expr {$strap - 0.3}] 0 }
}
foreach x $src_columns {
    rect m3 [expr {$x - 0.4}] -11.4 [expr {$x + 0.4}] [expr {$row_a - 0.6}]
    foreach y [list $row_a $row_b] { via 2 $x [expr {$y - $mid}] 0.28 [expr {$strap - 0.3}] 0 }
}

# Src bus and Rdamp between M1 and Cbn. The bus keeps 1.34 um from Cbn's capm
# (capm.11), and Rdamp's lower contact reaches the bottom plate through a metal 3
# tab that keeps its via 2 off the capm.
rect m3 [expr {[lindex $src_columns 0] - 0.4}] -11.4 [expr {[lindex $src_columns end] + 0.4}] -10.6
put res_rdamp 0 -12.4
stack 1 2 0 -11.0 4.8 0.8
stack 1 2 0 -13.3 4.8 0.28
rect m3 -3.0 -13.8 3.0 -13.04

# Wells. The n-well ring overlaps the deep n-well by 1.1 um inside and 0.5 um
# outside, and the p-well is what the ring leaves of the deep n-well.
set pwell {-11.2 -8.1 11.2 8.1}
tap_ring p -10.2 -7.1 10.2 7.1
frame nwell [grow $pwell 1.6] $pwell
rect dnwell {*}[grow $pwell 1.1]
tap_ring n -12.0 -8.9 12.0 8.9

# M2 AND MIRROR_P
# Twelve rows of 58 fingers at a pitch of 2.2 um, so that the top gate contacts
# of one row and the bottom ones of the next share a channel. The thirteenth row
# holds mirror_p's 13 units and a dummy at each end.
# The fold and tank straps sit on different metals at the two edges of the
# diffusion, and the gate channels are thin spines between the contact rows, to
# keep fold, tank and gate2 apart.
at 18 60.2
set rows 12
set row_pitch 2.2
set mirror_row 26.8
proc pstrip {k} { expr {-13.92 + 0.48 * $k} }
proc ustrip {k} { expr {-6.72 + 0.48 * $k} }

for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $row_pitch}]
    put m2_fingers 0 $y
    for {set k 0} {$k <= 58} {incr k} {
        set x [pstrip $k]
        if {$k % 2 == 0} {
            strip_via $x [expr {$y - 0.5}] [expr {$y - 0.24}]
        } else {
            strip_via $x [expr {$y + 0.25}] [expr {$y + 0.51}]
            via 2 $x [expr {$y + 0.38}] 0.28 0.28 0.045
        }
    }
    # fold straps in metal 2 to the left bus, tank straps in metal 3 to the right
    rect m2 -16.6 [expr {$y - 0.5}] [expr {[pstrip 58] + 0.2}] [expr {$y - 0.24}]
    rect m3 [expr {[pstrip 1] - 0.2}] [expr {$y + 0.23}] 16.6 [expr {$y + 0.53}]
    via 2 -16.1 [expr {$y - 0.37}] 0.6 0.26 0
    # gate channel
    rect m1 -14.75 [expr {$y + 0.935}] 14.75 [expr {$y + 1.265}]
}
set last [expr {($rows - 1) * $row_pitch}]
rect m1 -14.75 -1.265 14.75 -0.935
rect m1 -14.75 -1.265 -14.25 [expr {$last + 1.265}]
rect m1 14.25 -1.265 14.75 [expr {$last + 1.265}]
rect m3 -16.6 -4.0 -15.6 [expr {$last + 0.53}]
rect m3 15.6 -0.2 16.6 [expr {$last + 0.53}]

# gate2 strap in metal 4 over the right rail
for {set r 0} {$r < $rows - 1} {incr r} {
    stack 1 3 14.5 [expr {$r * $row_pitch + 1.1}]
}
rect m4 14.2 0.9 14.8 [expr {($rows - 2) * $row_pitch + 1.3}]

# Mirror row. iref_p is on the odd strips and on both end strips, so the
# dummies at the ends are shorted.
set y $mirror_row
put mirror_p 0 $y
rect m1 [expr {[ustrip 1] + 0.095}] [expr {$y + 0.705}] [expr {[ustrip 27] + 0.385}] [expr {$y + 0.935}]
rect m1 [expr {[ustrip 0] + 0.095}] [expr {$y - 0.935}] [expr {[ustrip 26] + 0.385}] [expr {$y - 0.705}]
foreach k {0 27} {
    rect m1 [expr {[ustrip $k] - 0.115}] [expr {$y + 0.5}] [expr {[ustrip [expr {$k + 1}]] + 0.115}] [expr {$y + 0.935}]
    rect m1 [expr {[ustrip $k] - 0.115}] [expr {$y - 0.935}] [expr {[ustrip [expr {$k + 1}]] + 0.115}] [expr {$y - 0.5}]
}
for {set k 0} {$k <= 28} {incr k} {
    set x [ustrip $k]
    if {$k % 2 == 1 || $k == 0 || $k == 28} {
        strip_via $x [expr {$y + 0.17}] [expr {$y + 0.43}]
    } else {
        strip_via $x [expr {$y - 0.43}] [expr {$y - 0.17}]
    }
}
foreach k {0 1 27 28} {
    set x [ustrip $k]
    rect m1 [expr {$x - 0.16}] [expr {$y + 0.17}] [expr {$x + 0.16}] [expr {$y + 0.935}]
}
rect m2 [expr {[ustrip 0] - 0.2}] [expr {$y + 0.12}] 19.4 [expr {$y + 0.48}]
rect m2 [expr {[ustrip 2] - 0.2}] [expr {$y - 0.48}] 18.0 [expr {$y - 0.12}]

# n-well and its taps
set nwell {-15.8 -2.3 15.8 29.1}
tap_ring n -15.1 -1.6 15.1 28.4
rect nwell {*}$nwell

# MIM CAPACITORS
# A unit's cell is centred on its bounding box, so the plate sits 0.73 um left
# of the origin and the bottom plate's metal 4 contact strip lies on its right.
at 0 0
proc mim {name x y} { put mim_$name $x $y }

# Cbn under M1, with its bottom plate on damp
mim cbn 18.4 15.2

# small units beside the transistors
mim cdec 49.5 44
mim cfold 44.5 58.4
mim c1 47 70
mim c2 53 82.1

# Cg2 and Cbp on one vss bottom plate
set unit_pitch 28.4
for {set k 0} {$k < 4} {incr k} {
    set y [expr {13.95 + $k * $unit_pitch}]
    mim cg 76.7 $y
    mim cg 106.2 $y
    if {$k > 0} {
        foreach x {76.7 106.2} {
            rect m4 [expr {$x - 5}] [expr {$y - $unit_pitch + 13.5}] [expr {$x + 5}] [expr {$y - 13.5}]
        }
    }
}
rect m3 61.9 -2.5 121.0 113.1
rect m3 58.8 -2.5 62.2 82.0

# Cfold reaches the vss spine through its metal 4 contact strip, because a
# metal 3 bridge would pass within 1.34 um of Cdec's plate (capm.11).
rect m4 47.6 57.6 60.0 58.4
via 3 59.6 58.0 0.6 0.6

# RESISTORS
# Straight segments at the generator's pitch, in series through metal 1. An end
# is kept as its x and the edge of its metal 1 link, from which it is routed.
at 0 0
set res_pitch 0.83
array set res_end {}
proc chain {name count length first last x0 bottom} {
    set body [expr {$length - 0.16}]
    set top [expr {$bottom + $body}]
    put res_$name [expr {$x0 + $::res_pitch * ($count - 1) / 2.0}] [expr {$bottom + $body / 2.0}]
    for {set j 0} {$j < $count - 1} {incr j} {
        set x [expr {$x0 + $::res_pitch * $j}]
        if {$j % 2 == 0} {
            rect m1 [expr {$x - 0.125}] [expr {$top + 1.5}] [expr {$x + $::res_pitch + 0.125}] [expr {$top + 2.1}]
        } else {
            rect m1 [expr {$x - 0.125}] [expr {$bottom - 2.1}] [expr {$x + $::res_pitch + 0.125}] [expr {$bottom - 1.5}]
        }
    }
    set ::res_end($first,$name) [list $x0 [expr {$bottom - 1.5}]]
    set xlast [expr {$x0 + $::res_pitch * ($count - 1)}]
    set ::res_end($last,$name) [list $xlast [expr {$count % 2 ? $top + 1.5 : $bottom - 1.5}]]
}

set res_bottom 96.0
set x0 1.0
foreach {name count length first last} $resistors {
    chain $name $count $length $first $last $x0 $res_bottom
    set x0 [expr {$x0 + $res_pitch * $count}]
}
chain {*}$rn2 41.5 87.0

# ends that meet between neighbouring resistors
foreach {net a b} {tapn rbn rn1 vdd rn1 rp1 tapp rp1 rp2 tapp rp2 rbp} {
    lassign $res_end($net,$a) x1 y
    set x2 [lindex $res_end($net,$b) 0]
    rect m1 [expr {$x1 - 0.125}] [expr {$y - 0.6}] [expr {$x2 + 0.125}] $y
}

# metal 2 tracks under the row
set track(tapn) 93.2
set track(vdd) 92.4
set track(nw) 91.6
set track(iref_p) 90.8
set track(gate2) 90.0
set track(rf_pad) 92.4
set track(iref_n) 92.4
set track(pw) 91.4
proc drop {net name {y {}}} {
    lassign $::res_end($net,$name) x edge
    if {$y eq {}} { set y $::track($net) }
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] $edge
    via 1 $x $y 0.26 0.26 0.07
    return $x
}
foreach {net name} {rf_pad rgn iref_n rgn pw rbn vdd rn1 nw rbp iref_p rgp gate2 rgp} {
    drop $net $name
}

# tapn from the row over to Rn2's lower end
set x1 [drop tapn rn1]
set x2 [drop tapn rn2 84.4]
rect m2 [expr {$x1 - 0.2}] [expr {$track(tapn) - 0.2}] [expr {$x2 + 0.2}] [expr {$track(tapn) + 0.2}]
rect m2 [expr {$x2 - 0.2}] 84.2 [expr {$x2 + 0.2}] [expr {$track(tapn) + 0.2}]

# vss ends up to the ring
foreach name {rn2 rp2} {
    lassign $res_end(vss,$name) x edge
    rect m1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] 115.3
}

# ROUTES
at 0 0

# fold: M1 columns to M2's bus, and to Cfold
rect m3 1.4 56.2 23.3 57.0
via 3 22.9 56.6 0.6 0.6
rect m4 22.6 56.2 42.0 57.0

# tank to C1
via 3 34.1 70.0 0.6 0.6
rect m4 33.8 69.5 40.5 70.5

# Rs from C2's bottom plate to the vss spine, beside C1
put res_rs 56.6 72.5
stack 1 3 56.6 74.4
rect m4 56.3 74.0 57.91 74.8
rect m4 57.43 74.0 57.91 78.0
stack 1 2 56.6 70.6
rect m3 56.3 70.2 58.9 71.0

# rf_out from C1 to C2
rect m4 53.93 76.5 54.41 77.8
rect m4 50.5 77.3 54.41 77.8
rect m4 50.5 77.3 51.5 79.2

# gate2 to Cg2 and Rgp
rect m4 32.2 61.1 32.8 90.3
rect m4 32.2 88.5 63.0 90.0
stack 2 3 32.5 $track(gate2)
rect m2 32.3 [expr {$track(gate2) - 0.2}] [lindex $res_end(gate2,rgp) 0] [expr {$track(gate2) + 0.2}]

# rf_pad and iref_n to Rgn
rect m4 0.6 41.8 1.5 $track(rf_pad)
stack 2 3 1.05 $track(rf_pad)
rect m2 [lindex $res_end(rf_pad,rgn) 0] [expr {$track(rf_pad) - 0.2}] 1.2 [expr {$track(rf_pad) + 0.2}]
rect m4 2.8 47.7 3.8 $track(iref_n)
stack 2 3 3.3 $track(iref_n)
rect m2 3.1 [expr {$track(iref_n) - 0.2}] [lindex $res_end(iref_n,rgn) 0] [expr {$track(iref_n) + 0.2}]

# pw to Cbn, and in metal 5 to Rbn
mcon 9.415 36.815 9.585 36.985
stack 1 3 9.5 36.9
rect m4 9.0 29.8 10.0 37.5
rect m4 4.3 36.3 10.0 37.5
via 4 5.1 36.9 1.18 1.18 0
rect m4 4.45 36.25 5.75 37.55
rect m5 4.3 36.1 5.9 92.2
via 4 5.1 $track(pw) 1.18 1.18 0
rect m4 4.45 [expr {$track(pw) - 0.65}] 5.75 [expr {$track(pw) + 0.65}]
stack 2 3 5.1 $track(pw) 0.4 0.4
rect m2 [lindex $res_end(pw,rbn) 0] [expr {$track(pw) - 0.2}] 5.3 [expr {$track(pw) + 0.2}]

# vdd from the deep n-well ring and mirror_p to the resistors
mcon 29.915 52.815 30.085 52.985
via 1 30.0 52.9 0.3 0.3
rect m2 29.8 52.6 36.0 53.2
rect m3 35.2 52.5 36.0 $track(vdd)
via 2 35.6 52.9 0.4 0.4
via 2 35.6 86.7 0.4 0.28
via 2 35.6 $track(vdd) 0.4 0.28
rect m2 [lindex $res_end(vdd,rn1) 0] [expr {$track(vdd) - 0.2}] 35.8 [expr {$track(vdd) + 0.2}]

# Rgp's feed down to the gain step's pass, and iref_p from the mirror row to it
rect m3 36.6 87.0 37.4 [expr {$track(iref_p) + 0.3}]
via 2 37.0 $track(iref_p) 0.4 0.28
rect m2 37.2 87.12 38.7 87.48
rect m2 36.8 [expr {$track(iref_p) - 0.2}] [lindex $res_end(iref_p,rgp) 0] [expr {$track(iref_p) + 0.2}]

# nw to Rbp, and in metal 5 to Cbp. The via 4 lands on a tab above the top
# unit, because it may not overlap the contact inside the MIM cell.
mcon 33.015 88.515 33.185 88.685
rect m1 32.95 88.45 33.25 [expr {$track(nw) + 0.2}]
via 1 33.1 $track(nw) 0.26 0.26 0.07
rect m2 [expr {[lindex $res_end(nw,rbp) 0] - 0.2}] [expr {$track(nw) - 0.2}] 40.26 [expr {$track(nw) + 0.2}]
stack 2 3 40.0 $track(nw)
rect m4 39.3 [expr {$track(nw) - 0.71}] 40.7 [expr {$track(nw) + 0.71}]
via 4 40.0 $track(nw) 1.18 1.18 0
rect m5 39.2 [expr {$track(nw) - 0.8}] 102.8 [expr {$track(nw) + 0.8}]
rect m5 101.2 [expr {$track(nw) - 0.8}] 102.8 114.6
rect m4 100.5 112.6 103.5 114.5
via 4 102.0 113.55 1.18 1.18 0

# GAIN STEP
# The steering pair sits between Cfold, C1 and Cdec, where the fold, the tank
# and the vss strip of Cfold meet it. Its n-well is a second one on nw, fed from
# M2's tap ring. The pass sits under the gate2 strap, between iref_p and Rgp's
# feed. The buffer, the pull-up and Cst fill the corner below Cdec, where gate2
# is reached on the lowest Cg2 unit and vdd by the vdd column carried down.
# steer runs in metal 2 up the gap west of Cdec, Cfold and C1 to all three.
at 0 0

# Steering pair: 13 fingers of 6 um, sources on the even strips. Drains on
# strips 1 and 3 (four fingers) go to the tank, the other five to vss.
set pair_x 53.4
set pair_y 58.9
put steer_pair $pair_x $pair_y
proc pair_strip {k} { expr {$::pair_x - 4.16 + 0.64 * $k} }
for {set k 0} {$k <= 13} {incr k} {
    set x [pair_strip $k]
    if {$k % 2 == 0} {
        strip_via $x [expr {$pair_y - 2.75}] [expr {$pair_y - 1.95}]
    } else {
        strip_via $x [expr {$pair_y + 1.7}] [expr {$pair_y + 2.5}]
    }
}
# fold strap, west under Cfold, then under steer in metal 1 to the fold route,
# which it meets 1.34 um clear of Cfold's plate (capm.11)
set fold_y [expr {$pair_y - 2.35}]
rect m2 39.3 [expr {$pair_y - 2.8}] [expr {[pair_strip 12] + 0.2}] [expr {$pair_y - 1.9}]
via 1 39.55 $fold_y 0.26 0.26 0.06
rect m1 37.95 [expr {$fold_y - 0.19}] 39.74 [expr {$fold_y + 0.19}]
via 1 38.15 $fold_y 0.26 0.26 0.06
stack 2 3 38.15 $fold_y
# tank strap, up into C1's plate
rect m2 [expr {[pair_strip 1] - 0.2}] [expr {$pair_y + 1.65}] [expr {[pair_strip 3] + 0.2}] [expr {$pair_y + 2.55}]
stack 2 3 50.5 [expr {$pair_y + 2.1}]
rect m4 50.2 [expr {$pair_y + 1.8}] 50.8 64.0
# vss strap, down onto Cfold's vss strip
rect m2 [expr {[pair_strip 5] - 0.2}] [expr {$pair_y + 1.65}] [expr {[pair_strip 13] + 0.2}] [expr {$pair_y + 2.55}]
stack 2 3 55.0 [expr {$pair_y + 2.1}]
rect m4 54.7 58.0 55.3 [expr {$pair_y + 2.4}]
# gate bars under and over the fingers, and the steer feed
set bar [expr {$pair_y - 3.435}]
rect m1 [expr {$pair_x - 4.0}] $bar [expr {$pair_x + 4.0}] [expr {$bar + 0.23}]
rect m1 [expr {$pair_x - 4.0}] [expr {$pair_y + 3.205}] [expr {$pair_x + 4.0}] [expr {$pair_y + 3.435}]
rect m1 [expr {$pair_x - 4.0}] [expr {$bar - 0.7}] [expr {$pair_x - 3.68}] [expr {$bar + 0.23}]
via 1 [expr {$pair_x - 3.84}] [expr {$bar - 0.5}] 0.26 0.26 0.06
rect m2 38.7 [expr {$bar - 0.7}] [expr {$pair_x - 3.64}] [expr {$bar - 0.3}]
# its own n-well and tap on nw, from M2's tap ring in metal 1
set pair_well [list 48.2 [expr {$pair_y - 3.7}] 58.1 [expr {$pair_y + 3.7}]]
rect nwell {*}$pair_well
tap n 48.465 [expr {$pair_y - 3.3}] 48.635 [expr {$pair_y + 3.3}]
rect li 48.465 [expr {$pair_y + 3.2}] 48.635 [expr {$pair_y + 4.3}]
mcon 48.465 [expr {$pair_y + 4.05}] 48.635 [expr {$pair_y + 4.22}]
mcon 33.015 [expr {$pair_y + 4.05}] 33.185 [expr {$pair_y + 4.22}]
rect m1 32.955 [expr {$pair_y + 3.99}] 48.695 [expr {$pair_y + 4.28}]

# Pass from iref_p to Rgp's feed: 20 fingers of 5 um, the feed on the even
# strips, iref_p on the odd ones
set pass_x 42.8
set pass_y 80.6
put gate2_pass $pass_x $pass_y
proc pass_strip {k} { expr {$::pass_x - 4.8 + 0.48 * $k} }
for {set k 0} {$k <= 20} {incr k} {
    set x [pass_strip $k]
    if {$k % 2 == 0} {
        strip_via $x [expr {$pass_y - 2.1}] [expr {$pass_y - 1.1}]
    } else {
        strip_via $x [expr {$pass_y + 1.1}] [expr {$pass_y + 2.1}]
    }
}
rect m2 36.7 [expr {$pass_y - 2.15}] [expr {[pass_strip 20] + 0.2}] [expr {$pass_y - 1.05}]
rect m3 36.6 [expr {$pass_y - 2.0}] 37.4 87.3
via 2 37.0 [expr {$pass_y - 1.6}] 0.28 0.4
rect m2 [expr {[pass_strip 1] - 0.2}] [expr {$pass_y + 1.05}] [expr {[pass_strip 19] + 0.2}] [expr {$pass_y + 2.15}]
rect m2 38.3 [expr {$pass_y + 1.9}] 38.7 87.48
# gate bars below and above, joined by side rails
set low [expr {$pass_y - 2.89}]
set high [expr {$pass_y + 2.66}]
rect m1 37.35 $low 48.2 [expr {$low + 0.23}]
rect m1 37.35 $high 48.2 [expr {$high + 0.23}]
rect m1 37.35 $low 37.6 [expr {$high + 0.23}]
rect m1 47.95 $low 48.2 [expr {$high + 0.23}]
rect m1 38.7 [expr {$low - 0.4}] 39.1 [expr {$low + 0.23}]
via 1 38.9 [expr {$low - 0.2}] 0.26 0.26 0.06

# p-tap beside the pass, on the vss spine (LU.2)
tap p 40.0 76.95 47.5 77.12
mcon 47.2 76.95 47.37 77.12
rect m1 47.1 76.85 59.9 77.2
stack 1 2 59.6 77.0 0.4 0.4

# steer up the gap west of Cdec, Cfold and C1
rect m2 38.7 32.4 39.1 [expr {$low - 0.1}]

# Cst on the corner below Cdec, its bottom plate on the vss spine
mim cst 47.9 20.6
rect m3 58.2 12.0 58.9 29.0
rect m2 36.8 32.4 39.1 32.8
stack 2 3 37.0 32.6 0.4 0.4
rect m4 36.7 25.7 37.3 32.9
rect m4 36.7 25.7 38.6 26.3

# vdd column carried down from the deep n-well ring
rect m3 35.2 0.5 36.0 52.6

# Pull-up and buffer pfets in a vdd n-well, buffer nfet beside it; east of
# them the second inverter, its pfet in a vdd n-well of its own
set dev_y 4.6
put gate2_up 40.0 $dev_y
put buffer_p 44.6 $dev_y
put buffer_n 51.0 $dev_y
put steer_b_n 53.5 $dev_y
put steer_b_p 57.8 $dev_y
set vdd_well [list 37.9 1.2 45.6 [expr {$dev_y + 4.1}]]
set vdd_well_east [list 54.5 1.2 61.1 [expr {$dev_y + 4.1}]]
rect nwell {*}$vdd_well
rect nwell {*}$vdd_well_east
tap n 38.3 [expr {$dev_y + 3.515}] 45.2 [expr {$dev_y + 3.685}]
tap n 54.9 [expr {$dev_y + 3.515}] 60.7 [expr {$dev_y + 3.685}]
mcon 38.415 [expr {$dev_y + 3.515}] 38.585 [expr {$dev_y + 3.685}]
via 1 38.5 [expr {$dev_y + 3.6}] 0.26 0.26 0.06
mcon 60.315 [expr {$dev_y + 3.515}] 60.485 [expr {$dev_y + 3.685}]
via 1 60.4 [expr {$dev_y + 3.6}] 0.26 0.26 0.06
rect m2 35.4 [expr {$dev_y + 3.4}] 38.7 [expr {$dev_y + 3.8}]
via 2 35.6 [expr {$dev_y + 3.6}] 0.28 0.28

# vdd along the top of both wells in metal 2, clear of the steer pads below it
rect m2 38.5 [expr {$dev_y + 3.45}] 61.0 [expr {$dev_y + 3.85}]

# vdd strap: the buffer pfet's source
strip_via 44.28 [expr {$dev_y - 1.6}] [expr {$dev_y - 1.1}]
rect m2 35.4 [expr {$dev_y - 1.65}] 44.48 [expr {$dev_y - 1.05}]
via 2 35.6 [expr {$dev_y - 1.35}] 0.28 0.28

# gate2: pull-up drains, east in metal 4 onto the lowest Cg2 unit
foreach x {39.36 40.64} {
    strip_via $x [expr {$dev_y - 2.4}] [expr {$dev_y - 1.95}]
}
rect m2 39.16 [expr {$dev_y - 2.45}] 40.84 [expr {$dev_y - 1.9}]
stack 2 3 40.0 [expr {$dev_y - 2.175}] 0.5 0.3
rect m4 39.7 [expr {$dev_y - 2.5}] 63.5 [expr {$dev_y - 1.85}]

# steer: buffer drains, pull-up gates, and up to Cst's plate
foreach x {44.92 50.52 51.48} {
    strip_via $x [expr {$dev_y + 1.0}] [expr {$dev_y + 1.5}]
}
rect m2 44.72 [expr {$dev_y + 0.95}] 51.68 [expr {$dev_y + 1.55}]
stack 2 3 48.1 [expr {$dev_y + 1.25}] 0.4 0.4
set up_gate [expr {$dev_y + 2.705}]
rect m1 38.9 $up_gate 41.15 [expr {$up_gate + 0.23}]
rect m1 38.9 [expr {$dev_y - 2.935}] 41.15 [expr {$dev_y - 2.705}]
rect m1 44.445 [expr {$dev_y + 2.205}] 44.755 [expr {$dev_y + 2.5}]
rect m1 41.0 $up_gate 41.6 [expr {$up_gate + 0.6}]
via 1 41.3 [expr {$up_gate + 0.3}] 0.26 0.26 0.06
rect m2 41.1 [expr {$up_gate + 0.1}] 48.3 [expr {$up_gate + 0.5}]
stack 2 3 48.1 [expr {$up_gate + 0.3}] 0.4 0.4
rect m4 47.8 [expr {$dev_y + 0.95}] 48.4 11.8

# steer east in metal 3 to the second inverter's gates
rect m3 47.9 [expr {$up_gate + 0.05}] 56.3 [expr {$up_gate + 0.55}]
rect m1 53.35 [expr {$dev_y + 2.16}] 53.65 [expr {$up_gate + 0.5}]
stack 1 2 53.5 [expr {$up_gate + 0.3}]
rect m1 55.42 $up_gate 60.19 [expr {$up_gate + 0.23}]
rect m1 55.42 [expr {$dev_y - 2.935}] 60.19 [expr {$dev_y - 2.705}]
stack 1 2 56.0 [expr {$up_gate + 0.3}]

# steer_b: the second inverter's drains to the pull-up's sources, in metal 3
foreach x {38.72 40.0 41.28 53.74 55.88 57.16 58.44 59.72} {
    strip_via $x [expr {$dev_y + 0.1}] [expr {$dev_y + 0.6}]
}
rect m2 38.52 [expr {$dev_y + 0.05}] 41.48 [expr {$dev_y + 0.65}]
rect m2 53.54 [expr {$dev_y + 0.05}] 53.94 [expr {$dev_y + 0.65}]
rect m2 55.68 [expr {$dev_y + 0.05}] 59.92 [expr {$dev_y + 0.65}]
foreach x {41.25 53.74 56.0} {
    via 2 $x [expr {$dev_y + 0.35}] 0.28 0.28
}
rect m3 41.0 [expr {$dev_y + 0.15}] 56.3 [expr {$dev_y + 0.55}]

# the second inverter's pfet sources up to the vdd strap
foreach x {55.24 56.52 57.8 59.08 60.36} {
    strip_via $x [expr {$dev_y + 1.2}] [expr {$dev_y + 1.7}]
}
rect m2 55.04 [expr {$dev_y + 1.15}] 61.0 [expr {$dev_y + 1.75}]
rect m2 60.2 [expr {$dev_y + 1.15}] 61.0 [expr {$dev_y + 3.85}]

# gain_low: both buffer gates on one metal 1 loop
set in_low [expr {$dev_y - 2.435}]
rect m1 44.445 $in_low 52.73 [expr {$in_low + 0.23}]
rect m1 52.5 $in_low 52.73 [expr {$dev_y + 2.39}]
rect m1 50.1 [expr {$dev_y + 2.16}] 52.73 [expr {$dev_y + 2.39}]

# buffer nfet sources down to the ring, and the second inverter's nfet
# source straight down to it in metal 1
foreach x {50.04 51.0 51.96} {
    strip_via $x [expr {$dev_y - 1.6}] [expr {$dev_y - 1.1}]
}
rect m2 49.84 [expr {$dev_y - 1.65}] 52.16 [expr {$dev_y - 1.05}]
rect m2 50.8 -2.3 51.2 [expr {$dev_y - 1.05}]
via 1 51.0 -2.0 0.26 0.26 0.06
rect m1 53.1 -2.0 53.42 [expr {$dev_y - 1.6}]

# SUBSTRATE RING
set ring {-2.0 -2.0 122.5 115.0}
lassign $ring x1 y1 x2 y2
tap_ring p $x1 $y1 $x2 $y2
foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
    rect mcon [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    rect m1 [expr {$a - 0.5}] [expr {$b - 0.5}] [expr {$c + 0.5}] [expr {$d + 0.5}]
}
foreach x {60.0 70.0 80.0 90.0 100.0 110.0 120.0} {
    stack 1 2 $x $y1 0.6 0.6
}
via 1 -2.0 [expr {[lindex $m1_origin 1] + $row_a - 1.4}] 0.26 1.2 0

# PORTS
pin rf_pad m4 0.6 50.0 1.5 51.0
pin rf_out m4 53.93 70.0 54.41 71.0
pin vdd m3 35.2 60.0 36.0 61.0
pin vss m1 -2.5 50.0 -1.5 51.0
pin iref_n m4 2.8 60.0 3.8 61.0
pin iref_p m2 37.5 87.12 38.2 87.48
pin src m3 11.2 32.6 12.2 33.4
pin fold m3 5.0 56.2 6.0 57.0
pin tank m3 33.6 75.0 34.6 76.0
pin pw m5 4.3 70.0 5.9 71.0
pin nw m2 34.0 [expr {$track(nw) - 0.2}] 35.0 [expr {$track(nw) + 0.2}]
pin tapn m2 15.0 [expr {$track(tapn) - 0.2}] 16.0 [expr {$track(tapn) + 0.2}]
pin tapp m1 22.0 93.9 23.0 94.5
pin gain_low m1 46.0 [expr {$in_low}] 47.0 [expr {$in_low + 0.23}]

# WELLS
well_report pwell $pwell
well_report nwell $nwell
well_report nwell_pair $pair_well
well_report nwell_vdd $vdd_well
well_report nwell_vdd_east $vdd_well_east

gds write [file join $out lna_core.gds]
quit -noprompt
