# ==============================================================================
# lna_trim_dac.tcl  trim DAC layout, common-centroid unit array
# ==============================================================================

file delete -force lna_trim_dac.mag
load lna_trim_dac -force
# Coordinates are in um on the 5 nm grid, which the generators' strap
# edges need.
units microns
snap internal
drc off

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

proc mcon {x y} {
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# horizontal metal2 track of width 0.5
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make $index
}

# device placed with its origin at (x, y); dx dy is the origin's offset from
# the lower left corner where gencell puts the cell
proc device {type name x y dx dy args} {
    box [format %.3f [expr {$x - $dx}]] [format %.3f [expr {$y - $dy}]] \
        [format %.3f [expr {$x - $dx}]] [format %.3f [expr {$y - $dy}]]
    magic::gencell sky130::sky130_fd_pr__${type} $name {*}$args
}

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------
# Rows r0 (top) to r3 of the map below sit on array rows 4 to 1, with a dummy
# row below and above and a dummy column on each side. R reference, C core,
# K cascode, F buffer, digits the switched bits. Each group is point-symmetric
# about the centre, except that the single R and bit 0 units share the two
# middle cells, and one core and one buffer unit share a pair.

set map {
    {3 C 2 K 2 F 3}
    {F 3 C R C 3 1}
    {1 3 C 0 F 3 F}
    {3 F 2 K 2 C 3}
}

set pitch_x 3.4
set pitch_y 18.6
set columns 9
set rows    6

# track heights in a row, from the unit origin
array set track_y {VDD 7.0 IREF 5.9 ICORE 4.8 ICAS 3.7 IBUF 2.6}
set slice_y {1.2 -1.4 -4.0 -6.6}

# left spines, metal3
array set spine_x {IBUF -3.2 ICAS -4.4 ICORE -5.6 VDD -7.0}
array set spine_w {IBUF 0.8 ICAS 0.8 ICORE 0.8 VDD 1.2}

# switch column
set xp [expr {($columns - 1) * $pitch_x + 1.8 + 1.4 + 1.1}]
set xn [expr {$xp + 2.6}]
set xm [expr {($xp + $xn) / 2.0}]
for {set bit 0} {$bit < 4} {incr bit} {
    set on_x($bit) [expr {$xn + 2.2 + $bit}]
}
set iref_x  [expr {$xn + 6.2}]
set right_x [expr {$iref_x + 0.8}]

set unit {w 16 l 2 nf 1 guard 0 topc 1 botc 0}

# unit array layout
set count(C) 0; set count(K) 0; set count(F) 0
for {set bit 0} {$bit < 4} {incr bit} { set count($bit) 0 }
set dummies 0
set gates {}
for {set k 0} {$k < $rows} {incr k} {
    set y [expr {$k * $pitch_y}]
    set used($k) {VDD}
    set slot 0
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {$i * $pitch_x}]
        if {$k == 0 || $k == $rows - 1 || $i == 0 || $i == $columns - 1} {
            set kind D
        } else {
            set kind [lindex $map [expr {$rows - 2 - $k}] [expr {$i - 1}]]
        }
        switch $kind {
            D { set name xdummy[incr dummies]; set drain VDD; set gate VDD }
            R { set name xref; set drain IREF; set gate IREF }
            C { set name xcore[incr count(C)]; set drain ICORE; set gate IREF }
            K { set name xcas[incr count(K)]; set drain ICAS; set gate IREF }
            F { set name xbuf[incr count(F)]; set drain IBUF; set gate IREF }
            default {
                set name xunit${kind}_[incr count($kind)]
                set drain ICORE
                set gate GATE${kind}_$count($kind)
                set ys [expr {$y + [lindex $slice_y $slot]}]
                lappend gates [list $kind $count($kind) $ys]
                incr slot
            }
        }
        device pfet_01v8 $name $x $y 1.47 8.49 {*}$unit

        # source and drain straps widened for via1
        rect metal1 [expr {$x - 1.3}] [expr {$y - 8.18}] [expr {$x - 1.0}] [expr {$y + 7.82}]
        rect metal1 [expr {$x + 1.0}] [expr {$y - 8.18}] [expr {$x + 1.3}] [expr {$y + 7.82}]
        via1 [expr {$x - 1.145}] [expr {$y + $track_y(VDD)}]

        if {$kind eq "D"} {
            # dummy: gate, source and drain joined to the tap strap above
            via1 [expr {$x + 1.145}] [expr {$y + $track_y(VDD)}]
            rect metal1 [expr {$x - 1.3}] [expr {$y + 7.5}] [expr {$x + 1.3}] [expr {$y + 9.2}]
            continue
        }

        via1 [expr {$x + 1.145}] [expr {$y + $track_y($drain)}]
        if {$drain ni $used($k)} { lappend used($k) $drain }
        if {$gate eq "IREF"} {
            set gate_y [expr {$y + $track_y(IREF)}]
            if {"IREF" ni $used($k)} { lappend used($k) IREF }
            if {![info exists iref_left($k)]} { set iref_left($k) $x }
        } else {
            set gate_y [expr {$ys - 0.18}]
            track $gate_y [expr {$x - 0.25}] [expr {$xm + 0.2}]
        }
        rect metal1 [expr {$x - 0.2}] [expr {$gate_y - 0.2}] [expr {$x + 0.2}] [expr {$y + 8.1}]
        via1 $x $gate_y
    }
}

# shared tracks of each row
set array_right [expr {($columns - 1) * $pitch_x + 1.5}]
for {set k 0} {$k < $rows} {incr k} {
    set y [expr {$k * $pitch_y}]
    foreach net $used($k) {
        set ty [expr {$y + $track_y($net)}]
        if {$net eq "IREF"} {
            track $ty [expr {$iref_left($k) - 0.25}] [expr {$iref_x + 0.3}]
            via2 $iref_x $ty
            continue
        }
        set x2 $array_right
        if {$net eq "VDD" && $k > 0 && $k < $rows - 1} {
            set x2 [expr {$xp - 0.59}]
            via1 [expr {$xp - 0.79}] $ty
        }
        track $ty [expr {$spine_x($net) - 0.3}] $x2
        via2 $spine_x($net) $ty
    }
}

# tap straps between rows, n-well over the array
set bottom [expr {-$pitch_y + 8.9}]
set top    [expr {($rows - 1) * $pitch_y + 9.5}]
for {set k -1} {$k < $rows} {incr k} {
    set y [expr {$k * $pitch_y}]
    rect nsubdiff     -1.5 [expr {$y + 8.9}]   $array_right [expr {$y + 9.5}]
    rect nsubdiffcont -1.3 [expr {$y + 9.115}] [expr {$array_right - 0.2}] [expr {$y + 9.285}]
    rect locali       -1.4 [expr {$y + 9.03}]  [expr {$array_right - 0.1}] [expr {$y + 9.37}]
    rect viali        -1.2 [expr {$y + 9.115}] [expr {$array_right - 0.3}] [expr {$y + 9.285}]
    rect metal1       -1.5 [expr {$y + 9.0}]   $array_right [expr {$y + 9.4}]
}
rect nwell -1.8 [expr {$bottom - 0.3}] [expr {$array_right + 0.3}] [expr {$top + 0.3}]

# output spines
foreach net {IBUF ICAS ICORE VDD} {
    set half [expr {$spine_w($net) / 2.0}]
    rect metal3 [expr {$spine_x($net) - $half}] $bottom [expr {$spine_x($net) + $half}] $top
}

# ------------------------------------------------------------------------------
# Switch column
# ------------------------------------------------------------------------------
# A slice is a pfet beside an nfet with joined gates. For a switch the pfet
# pulls the unit gate to VDD and the nfet passes IREF; for an inverter the
# nfet source goes to VSS. Every pfet ring sits on one VDD rail, and the nfet
# rings are joined by a continuous tap down their right side.

proc slice {p_name p_w n_name n_w yc p_shift} {
    global xp xn xm
    set p_dy [expr {$p_w > 0.5 ? 1.075 : 0.865}]
    device pfet_01v8 $p_name $xp [expr {$yc + $p_shift}] 0.79 $p_dy \
        w $p_w l 0.15 nf 1 guard 1 topc 1 botc 0
    device nfet_01v8 $n_name $xn $yc 0.79 0.84 \
        w $n_w l 0.15 nf 1 guard 1 topc 1 botc 0

    # pfet source to its ring, output bar, gate bar
    mcon [expr {$xp - 0.79}] [expr {$yc - 0.18}]
    rect metal1 [expr {$xp - 0.905}] [expr {$yc - 0.33}] [expr {$xp - 0.105}] [expr {$yc - 0.03}]
    rect metal1 [expr {$xp + 0.105}] [expr {$yc - 0.33}] [expr {$xn - 0.105}] [expr {$yc - 0.03}]
    rect metal1 [expr {$xp - 0.145}] [expr {$yc + 0.25}] [expr {$xn + 0.145}] [expr {$yc + 0.45}]
}

# switches, beside the row of their unit
set low  1e9
set high -1e9
foreach entry $gates {
    lassign $entry bit index ys
    slice xoff${bit}_$index 0.42 xpass${bit}_$index 0.42 $ys 0
    via1 $xm [expr {$ys - 0.18}]

    rect metal1 [expr {$xn + 0.145}] [expr {$ys + 0.25}] [expr {$xn + 1.5}] [expr {$ys + 0.45}]
    via1 [expr {$xn + 1.3}] [expr {$ys + 0.35}]
    rect metal2 [expr {$xn + 1.1}] [expr {$ys + 0.15}] [expr {$on_x($bit) + 0.2}] [expr {$ys + 0.55}]
    via2 $on_x($bit) [expr {$ys + 0.35}]

    rect metal1 [expr {$xn + 0.105}] [expr {$ys - 0.8}] [expr {$xn + 0.335}] [expr {$ys - 0.3}]
    rect metal1 [expr {$xn + 0.105}] [expr {$ys - 0.8}] [expr {$xn + 1.5}] [expr {$ys - 0.4}]
    via1 [expr {$xn + 1.3}] [expr {$ys - 0.6}]
    rect metal2 [expr {$xn + 1.1}] [expr {$ys - 0.8}] [expr {$iref_x + 0.2}] [expr {$ys - 0.4}]
    via2 $iref_x [expr {$ys - 0.6}]

    if {![info exists on_high($bit)] || $ys + 0.35 > $on_high($bit)} {
        set on_high($bit) [expr {$ys + 0.35}]
    }
    set low  [expr {min($low, $ys - 0.6)}]
    set high [expr {max($high, $ys)}]
}
set iref_low $low

# trim inverters, two a bit, below the switches
set inverter_top [expr {$pitch_y - 9.2}]
for {set bit 0} {$bit < 4} {incr bit} {
    set y1 [expr {$inverter_top - 5.6 * $bit}]
    set y2 [expr {$y1 - 2.8}]
    slice xinp$bit 0.84 xinn$bit 0.42 $y1 -0.23
    slice xenp$bit 0.84 xenn$bit 0.42 $y2 -0.23
    foreach yc [list $y1 $y2] {
        mcon [expr {$xn + 0.79}] [expr {$yc - 0.18}]
        rect metal1 [expr {$xn + 0.105}] [expr {$yc - 0.33}] [expr {$xn + 0.905}] [expr {$yc - 0.03}]
    }

    # trim pin to the first gate
    rect metal1 [expr {$xn + 0.145}] [expr {$y1 + 0.25}] [expr {$xn + 1.5}] [expr {$y1 + 0.45}]
    via1 [expr {$xn + 1.3}] [expr {$y1 + 0.35}]
    rect metal2 [expr {$xn + 1.1}] [expr {$y1 + 0.15}] $right_x [expr {$y1 + 0.55}]
    pin TRIM$bit [expr {$bit + 2}] metal2 [expr {$right_x - 0.4}] [expr {$y1 + 0.15}] $right_x [expr {$y1 + 0.55}]

    # first output down to the second gate
    via1 $xm [expr {$y1 - 0.18}]
    rect metal2 [expr {$xm - 0.2}] [expr {$y2 + 0.35}] [expr {$xm + 0.2}] [expr {$y1 - 0.18}]
    via1 $xm [expr {$y2 + 0.35}]

    # second output to the ON line
    rect metal1 [expr {$xm - 0.2}] [expr {$y2 - 0.8}] [expr {$xm + 0.2}] [expr {$y2 - 0.03}]
    via1 $xm [expr {$y2 - 0.6}]
    rect metal2 [expr {$xm - 0.2}] [expr {$y2 - 0.8}] [expr {$on_x($bit) + 0.2}] [expr {$y2 - 0.4}]
    via2 $on_x($bit) [expr {$y2 - 0.6}]
    set on_low($bit) [expr {$y2 - 0.6}]
    set low [expr {min($low, $y2 - 0.23)}]
}

# ON lines and IREF line, metal3
for {set bit 0} {$bit < 4} {incr bit} {
    rect metal3 [expr {$on_x($bit) - 0.25}] [expr {$on_low($bit) - 0.2}] \
        [expr {$on_x($bit) + 0.25}] [expr {$on_high($bit) + 0.2}]
}
set iref_high [expr {($rows - 2) * $pitch_y + $track_y(IREF)}]
rect metal3 [expr {$iref_x - 0.3}] [expr {$iref_low - 0.2}] [expr {$iref_x + 0.3}] [expr {$iref_high + 0.25}]

# VDD rail over the pfet rings, continuous taps, n-well of the column
set column_low  [expr {$low - 1.5}]
set column_high [expr {$high + 1.0}]
set rail_high   [expr {($rows - 2) * $pitch_y + $track_y(VDD) + 0.2}]
rect metal1   [expr {$xp - 0.905}] $column_low [expr {$xp - 0.675}] $rail_high
rect nsubdiff [expr {$xp - 0.875}] $column_low [expr {$xp - 0.705}] $column_high
rect locali   [expr {$xp - 0.875}] $column_low [expr {$xp - 0.705}] $column_high
rect nwell    [expr {$xp - 1.1}] [expr {$column_low - 0.3}] [expr {$xp + 1.1}] [expr {$column_high + 0.3}]
rect psubdiff [expr {$xn + 0.705}] [expr {$column_low - 0.6}] [expr {$xn + 0.875}] $column_high
rect locali   [expr {$xn + 0.705}] [expr {$column_low - 0.6}] [expr {$xn + 0.875}] $column_high

# VSS tie at the foot of the nfet taps
mcon [expr {$xn + 0.79}] [expr {$column_low - 0.4}]
rect metal1 [expr {$xn + 0.6}] [expr {$column_low - 1.2}] [expr {$xn + 1.0}] [expr {$column_low - 0.25}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin IREF  1 metal3 [expr {$iref_x - 0.3}] [expr {$iref_high - 0.25}] [expr {$iref_x + 0.3}] [expr {$iref_high + 0.25}]
pin ICORE 6 metal3 [expr {$spine_x(ICORE) - 0.4}] $bottom [expr {$spine_x(ICORE) + 0.4}] [expr {$bottom + 0.8}]
pin ICAS  7 metal3 [expr {$spine_x(ICAS) - 0.4}] $bottom [expr {$spine_x(ICAS) + 0.4}] [expr {$bottom + 0.8}]
pin IBUF  8 metal3 [expr {$spine_x(IBUF) - 0.4}] $bottom [expr {$spine_x(IBUF) + 0.4}] [expr {$bottom + 0.8}]
pin VDD   9 metal3 [expr {$spine_x(VDD) - 0.6}] $bottom [expr {$spine_x(VDD) + 0.6}] [expr {$bottom + 0.8}]
pin VSS  10 metal1 [expr {$xn + 0.6}] [expr {$column_low - 1.2}] [expr {$xn + 1.0}] [expr {$column_low - 0.8}]

save lna_trim_dac
# The generators give each device cell a FIXED_BBOX property, which Magic
# writes as a boundary shape (235/4). The DRC of the flattened core reads
# each one as a new boundary of its one flat cell, so none is written.
foreach cell [cellname list children lna_trim_dac] {
    cellname property $cell FIXED_BBOX {}
}
gds write lna_trim_dac.gds
quit -noprompt
