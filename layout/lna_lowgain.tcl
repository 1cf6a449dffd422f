# ==============================================================================
# lna_lowgain.tcl  low-gain path layout from the kit generators
# ==============================================================================

file delete -force lna_lowgain.mag
load lna_lowgain -force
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

proc pin {name index layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make $index
}

# Internal net that the switch bench probes, labelled so that the probe
# still finds it under a layout fault.
proc name {net layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $net c $layer
}

# via1 (and via2) over x1 y1 x2 y2, each metal 0.05 um beyond its vias
proc vias {x1 y1 x2 y2 top} {
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
    if {$top eq "metal3"} {
        rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        rect via2 $x1 $y1 $x2 $y2
    }
}

# Places a generated device by the centre of its bounding box, turned a
# quarter clockwise if asked. Every generator used here is symmetric about
# its own origin.
proc place {name x y turn type args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type} $name {*}$args
    select cell $name
    if {$turn} { clockwise 90 }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx != 0} { move [expr {$dx < 0 ? "w" : "e"}] [format %.3f [expr {abs($dx)}]] }
    if {$dy != 0} { move [expr {$dy < 0 ? "s" : "n"}] [format %.3f [expr {abs($dy)}]] }
    select clear
}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# Two MIM columns of two 30 um units fill the top: GATE over TAP on the
# left, DRAIN over FBC on the right, top plates up. One device row runs
# under them on the VSS rail: the three long resistors stacked on their
# sides at the left, then the shunt, the switches and the two feedback
# resistors. The TAP strip (metal3) keeps 1.4 um below the right column's
# capm for capm.11.

set width     64.92
set rail_top  2.0
set row_y     5.0
set column_y  8.7
set top       [expr {$column_y + 63.2}]

set stack_x   12.16
set stack_dy  2.01
set rsh_x     26.255
set msh_x     30.425
set mf_x      35.995
set rfl_x     {43.225 50.915}

set tap_y1    7.2
set tap_y2    8.1
set bus_y1    2.2
set bus_y2    2.75

# MOS geometry from the centre: strip pitch, diffusion half height, gate
# pad rows and the ring's bottom row
set pitch     0.48
set diff_half 1.0
set pad_low   1.16
set pad_high  1.39
set ring_low  1.87
set ring_high 1.70

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The generator joins a column's top plates on metal4 and brings the bottom
# plates up to a metal4 strip on the column's right side.

set left_x  15.93
set right_x [expr {$width - 15.93}]
set mid_y   [expr {$column_y + 31.6}]
place xcx $left_x  $mid_y 0 cap_mim_m3_1 w 30 l 30 nx 1 ny 2
place xcy $right_x $mid_y 0 cap_mim_m3_1 w 30 l 30 nx 1 ny 2

# ------------------------------------------------------------------------------
# Long resistors
# ------------------------------------------------------------------------------
# xrsw at the bottom, xrfg in the middle and xrtap on top. The left ends of
# xrsw and xrtap are VSS, taken to a metal1 bar on the rings' left sides.

set stack_y [list [expr {$row_y - $stack_dy}] $row_y [expr {$row_y + $stack_dy}]]
foreach name {xrsw xrfg xrtap} y $stack_y {
    place $name $stack_x $y 1 res_high_po_0p35 l 18.5 guard 1
    rect mcon [expr {$stack_x - 11.98}] [expr {$y - 0.6}] [expr {$stack_x - 11.81}] [expr {$y + 0.6}]
}
set left_pad  [list [expr {$stack_x - 11.3}] [expr {$stack_x - 9.195}]]
set right_pad [list [expr {$stack_x + 9.195}] [expr {$stack_x + 11.3}]]
lassign $left_pad lp1 lp2
lassign $right_pad rp1 rp2
lassign $stack_y y_rsw y_rfg y_rtap

rect metal1 [expr {$stack_x - 12.045}] 0 [expr {$stack_x - 11.745}] [expr {$y_rtap + 0.7}]
foreach y [list $y_rsw $y_rtap] {
    rect metal1 [expr {$stack_x - 12.045}] [expr {$y - 0.125}] [expr {$lp1 + 0.1}] [expr {$y + 0.125}]
}

# LG along the middle resistor to the left edge
vias [expr {$lp1 + 0.25}] [expr {$y_rfg - 0.13}] [expr {$lp2 - 0.25}] [expr {$y_rfg + 0.13}] metal2
rect metal2 0 [expr {$y_rfg - 0.2}] [expr {$lp2 - 0.2}] [expr {$y_rfg + 0.2}]

# ------------------------------------------------------------------------------
# Gate shunt resistor
# ------------------------------------------------------------------------------
# Upright, SHN at the top end and TAP at the bottom end, whose stack runs up
# on metal3 into the TAP strip.

place xrsh $rsh_x $row_y 0 res_high_po_1p41 l 0.51 guard 1
vias [expr {$rsh_x - 0.35}] [expr {$row_y - 2.0}] [expr {$rsh_x + 0.35}] [expr {$row_y - 0.7}] metal3
rect metal3 [expr {$rsh_x - 0.4}] [expr {$row_y - 2.05}] [expr {$rsh_x + 0.4}] $tap_y2
vias [expr {$rsh_x - 0.35}] [expr {$row_y + 1.95}] [expr {$rsh_x + 0.35}] [expr {$row_y + 2.21}] metal2

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# xmsh and xmf share their gate straps. With L 0.15 um the generator puts the
# contacts of alternate fingers at alternate ends, so both pad rows are
# strapped across the two devices and joined by a bar left of xmsh, where
# FBG arrives. Odd strips of xmf (TAP) and even strips of xmsh (SHN) rise
# on metal2 to their buses; the other strips drop, xmf's to the FBSW bus and
# xmsh's to its ring tie (VSS).

place xmsh $msh_x $row_y 0 nfet_01v8 w 2 l 0.15 nf 5  guard 1
place xmf  $mf_x  $row_y 0 nfet_01v8 w 2 l 0.15 nf 10 guard 1

set bar_x1 27.9
set bar_x2 28.3
set strap_x2 [expr {$mf_x + 2.16 + 0.15}]
rect metal1 $bar_x1 [expr {$row_y + $pad_low}] $strap_x2 [expr {$row_y + $pad_high}]
rect metal1 $bar_x1 [expr {$row_y - $pad_high}] $strap_x2 [expr {$row_y - $pad_low}]
rect metal1 $bar_x1 [expr {$row_y - $pad_high}] $bar_x2 [expr {$row_y + $pad_high}]

proc strips {x nf up_parity up_y down_y} {
    global pitch row_y diff_half
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        set y1 [expr {$row_y - $diff_half}]
        set y2 [expr {$row_y + $diff_half}]
        rect metal1 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] $y2
        rect metal2 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] $y2
        rect via1   [expr {$xs - 0.13}] [expr {$y1 + 0.03}] [expr {$xs + 0.13}] [expr {$y2 - 0.03}]
        if {$k % 2 == $up_parity} {
            rect metal2 [expr {$xs - 0.15}] $y2 [expr {$xs + 0.15}] $up_y
        } else {
            rect metal2 [expr {$xs - 0.15}] $down_y [expr {$xs + 0.15}] $y1
        }
    }
}

# ring tie along the bottom row, and metal1 down to the rail at both ends
proc ring_tie {x half} {
    global row_y ring_low ring_high rail_top
    set y1 [expr {$row_y - $ring_low}]
    set y2 [expr {$row_y - $ring_high}]
    rect mcon   [expr {$x - $half + 0.3}] $y1 [expr {$x + $half - 0.3}] $y2
    rect metal1 [expr {$x - $half}] [expr {$y1 - 0.115}] [expr {$x + $half}] [expr {$y2 + 0.115}]
    foreach edge [list [expr {$x - $half}] [expr {$x + $half - 0.3}]] {
        rect metal1 $edge $rail_top [expr {$edge + 0.3}] $y2
    }
}

set bus_top [expr {$tap_y1 + 0.6}]
strips $msh_x 5  0 $bus_top [expr {$row_y - $ring_low - 0.1}]
strips $mf_x  10 1 $bus_top $bus_y1
ring_tie $msh_x 1.855
ring_tie $mf_x  3.055

# xmsh's dropped strips land on the ring tie
for {set k 1} {$k <= 5} {incr k 2} {
    set xs [expr {$msh_x + ($k - 2.5) * $pitch}]
    rect via1 [expr {$xs - 0.13}] [expr {$row_y - $ring_low - 0.045}] [expr {$xs + 0.13}] [expr {$row_y - $ring_high + 0.045}]
}

# SHN bus to the top of the shunt resistor, TAP bus up into the strip
set shn_x2 [expr {$msh_x + 1.5 * $pitch + 0.15}]
rect metal2 [expr {$rsh_x - 0.4}] $tap_y1 $shn_x2 $bus_top
set tap_x1 [expr {$mf_x - 4 * $pitch - 0.15}]
set tap_x2 [expr {$mf_x + 4 * $pitch + 0.15}]
rect metal2 $tap_x1 $tap_y1 $tap_x2 $bus_top
rect via2 [expr {$tap_x1 + 0.1}] [expr {$tap_y1 + 0.1}] [expr {$tap_x2 - 0.1}] [expr {$bus_top - 0.1}]

# ------------------------------------------------------------------------------
# Feedback resistors
# ------------------------------------------------------------------------------
# Upright, FBSW at the bottom end on the FBSW bus and FBC at the top end,
# stacked up into the right column's bottom plate.

foreach x $rfl_x k {1 2} {
    place xrfl$k $x $row_y 0 res_high_po_5p73 l 0.51 guard 1
    vias [expr {$x - 2.5}] [expr {$row_y - 2.15}] [expr {$x + 2.5}] [expr {$row_y - 1.7}] metal2
    rect metal2 [expr {$x - 2.55}] $bus_y1 [expr {$x + 2.55}] [expr {$row_y - 1.65}]
    vias [expr {$x - 2.5}] [expr {$row_y + 0.45}] [expr {$x + 2.5}] [expr {$row_y + 2.05}] metal3
}
rect metal3 [expr {[lindex $rfl_x 0] - 2.6}] [expr {$row_y + 0.35}] [expr {[lindex $rfl_x 1] + 2.6}] [expr {$column_y + 0.8}]

# ------------------------------------------------------------------------------
# Resistor rings
# ------------------------------------------------------------------------------
# The bottom rows of the upright resistors' rings sit on the rail.

foreach {x half} [list $rsh_x 1.355 [lindex $rfl_x 0] 3.515 [lindex $rfl_x 1] 3.515] {
    rect mcon   [expr {$x - $half + 0.3}] [expr {$row_y - 2.985}] [expr {$x + $half - 0.3}] [expr {$row_y - 2.815}]
    rect metal1 [expr {$x - $half + 0.2}] [expr {$row_y - 3.05}] [expr {$x + $half - 0.2}] [expr {$row_y - 2.75}]
}

# ------------------------------------------------------------------------------
# Nets between the rows
# ------------------------------------------------------------------------------

# FBG from the middle resistor to the gate bar
vias [expr {$rp1 + 0.25}] [expr {$y_rfg - 0.13}] [expr {$rp2 - 0.25}] [expr {$y_rfg + 0.13}] metal2
rect metal2 [expr {$rp1 + 0.2}] [expr {$y_rfg - 0.2}] $bar_x2 [expr {$y_rfg + 0.2}]
rect via1 [expr {$bar_x1 + 0.07}] [expr {$y_rfg - 0.13}] [expr {$bar_x2 - 0.07}] [expr {$y_rfg + 0.13}]

# FBSW bus from the bottom resistor to the feedback resistors
vias [expr {$rp1 + 0.25}] [expr {$y_rsw - 0.13}] [expr {$rp2 - 0.25}] [expr {$y_rsw + 0.13}] metal2
rect metal2 [expr {$rp1 + 0.2}] $bus_y1 [expr {$rp2 - 0.2}] [expr {$y_rsw + 0.18}]
rect metal2 [expr {$rp1 + 0.2}] $bus_y1 [expr {[lindex $rfl_x 1] + 2.55}] $bus_y2

# TAP strip from the top resistor over the shunt to xmf, and up into the
# left column's bottom plate
vias [expr {$rp1 + 0.25}] [expr {$tap_y1 + 0.05}] [expr {$rp2 - 0.25}] [expr {$tap_y1 + 0.35}] metal3
rect metal1 [expr {$rp1 + 0.2}] [expr {$y_rtap - 0.125}] [expr {$rp2 - 0.2}] [expr {$tap_y1 + 0.4}]
rect metal3 [expr {$rp1 + 0.1}] $tap_y1 [expr {$tap_x2 + 0.05}] $tap_y2
rect metal3 [expr {$rp1 + 0.1}] $tap_y1 31.5 [expr {$column_y + 0.8}]

# ------------------------------------------------------------------------------
# Rail and ports
# ------------------------------------------------------------------------------
# GATE and DRAIN are tabs from the top plates to the top edge, 40 um apart.

rect metal1 0 0 $width $rail_top

set plate_top [expr {$mid_y + 30.605}]
foreach {net x} {GATE 10.94 DRAIN 50.94} {
    rect metal4 $x [expr {$plate_top - 0.5}] [expr {$x + 0.52}] $top
}

pin GATE  1 metal4 10.94 [expr {$top - 0.5}] 11.46 $top
pin DRAIN 2 metal4 50.94 [expr {$top - 0.5}] 51.46 $top
pin LG    3 metal2 0 [expr {$y_rfg - 0.2}] 0.4 [expr {$y_rfg + 0.2}]
pin VSS   4 metal1 0 0 $width $rail_top

name TAP  metal3 [expr {$rp2 + 0.5}] $tap_y1 [expr {$rp2 + 1.0}] $tap_y2
name FBSW metal2 35.0 $bus_y1 35.5 $bus_y2

save lna_lowgain
# The generators give each device cell a FIXED_BBOX property, which Magic
# writes as a boundary shape (235/4). The DRC of the flattened core reads
# each one as a new boundary of its one flat cell, so none is written.
foreach cell [cellname list children lna_lowgain] {
    cellname property $cell FIXED_BBOX {}
}
gds write lna_lowgain.gds
quit -noprompt
