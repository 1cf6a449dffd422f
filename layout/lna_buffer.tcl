# ==============================================================================
# lna_buffer.tcl  source follower and sink mirror layout
# ==============================================================================

file delete -force lna_buffer.mag
load lna_buffer -force
# Coordinates are in um on the 5 nm grid.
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

proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# stacked bus on metal2 to metal4, vias all along
proc bus {x1 y1 x2 y2 layers} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
    if {"metal3" in $layers} {
        rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    if {"metal4" in $layers} {
        rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make $index
}

# Places a generated device with its bounding box's lower left corner at
# (left, bottom) and returns the bounding box.
proc device {type name left bottom args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type} $name {*}$args
    select cell $name
    lassign [box values] x1 y1
    set dx [expr {$left - $x1}]
    set dy [expr {$bottom - $y1}]
    if {$dx != 0} { move [expr {$dx < 0 ? "w" : "e"}] [format %.3f [expr {abs($dx)}]] }
    if {$dy != 0} { move [expr {$dy < 0 ? "s" : "n"}] [format %.3f [expr {abs($dy)}]] }
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

# The nfet's guard ring is 0.17 um wide and centred on the device origin
# (x, y) at its lower left. Strip k is at x + 0.57 + k pitch, the diffusion spans
# y + 0.785 to y + 2.785, and gate pads sit at y + 0.51 and y + 3.06.
proc nfet {name x y args} {
    device nfet_01v8 $name [expr {$x - 0.265}] [expr {$y - 0.265}] {*}$args guard 1
}

# source and drain strip widened for via1, with its metal2
proc strip {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y + 0.785}] [expr {$x + 0.15}] [expr {$y + 2.785}]
    rect metal2 [expr {$x - 0.15}] [expr {$y + 0.785}] [expr {$x + 0.15}] [expr {$y + 2.785}]
    rect via1   [expr {$x - 0.13}] [expr {$y + 0.815}] [expr {$x + 0.13}] [expr {$y + 2.755}]
}

# guard ring tie along the top of a ring from x1 to x2
proc ring_tie {x1 x2 y} {
    rect mcon [expr {$x1 + 0.1}] [expr {$y + 3.485}] [expr {$x2 - 0.1}] [expr {$y + 3.655}]
}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# The coupling capacitor sits under the follower, whose source bus lies on its
# top edge. The filter capacitor sits under the sink, and the filter resistor
# runs down its right side below the diode.

set pitch_rf   0.48
set pitch_sink 0.79

set follower_nf 50
set sink_nf     40

set x_follower1 1.5
set x_follower2 [expr {$x_follower1 + 1.14 + $follower_nf * $pitch_rf + 1.6}]
set x_sink      [expr {$x_follower2 + 1.14 + $follower_nf * $pitch_rf + 1.6}]
set x_spine     [expr {$x_sink + 1.14 + $sink_nf * $pitch_sink + 0.8}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Each is a 2 x 2 array of units. The generator joins a column's units on
# metal4 but not the columns: the bottom plates are joined by one metal3 sheet
# and the top plates by a metal4 bus on the array's top edge, reached through
# stubs on the 0.52 um spine of each column.

proc mim_array {name left bottom unit} {
    lassign [device cap_mim_m3_1 $name $left $bottom w $unit l $unit nx 2 ny 2] x1 y1 x2 y2
    rect metal3 $x1 $y1 $x2 [expr {$y2 - 0.6}]
    set centres {}
    foreach column {0 1} {
        set centre [expr {$x1 + $column * ($unit + 3.06) + 0.2 + $unit / 2.0}]
        rect metal4 [expr {$centre - 0.5}] [expr {$y2 - 0.3}] [expr {$centre + 0.5}] [expr {$y2 + 0.5}]
        lappend centres $centre
    }
    return [list $x1 $y1 $x2 $y2 {*}$centres]
}

# 1.4 um between the arrays, for capm.11
lassign [mim_array xcc 0 0 25] cc_x1 cc_y1 cc_x2 top cc_c0 cc_c1
lassign [mim_array xcfl [expr {$cc_x2 + 1.4}] [expr {$top - 38.2}] 17.5] cf_x1 cf_y1 cf_x2 cf_y2 cf_c0 cf_c1

set y_row      [expr {$top + 3.4}]
set x_resistor [expr {$cf_x2 + 0.56}]
set x_diode    [expr {$x_resistor - 0.62}]
set y_resistor [expr {$y_row - 30.975}]

# ------------------------------------------------------------------------------
# Follower
# ------------------------------------------------------------------------------
# Even strips are SOURCE and run down on metal2 into the source bus. Odd
# strips are drains and run up into the VDD bus.

foreach {name x} [list xmf1 $x_follower1 xmf2 $x_follower2] {
    nfet $name $x $y_row w 2 l 0.15 nf $follower_nf
    for {set k 0} {$k <= $follower_nf} {incr k} {
        set xs [expr {$x + 0.57 + $k * $pitch_rf}]
        strip $xs $y_row
        if {$k % 2} {
            rect metal2 [expr {$xs - 0.15}] [expr {$y_row + 2.785}] [expr {$xs + 0.15}] [expr {$y_row + 4.0}]
        } else {
            rect metal2 [expr {$xs - 0.15}] [expr {$top + 2.7}] [expr {$xs + 0.15}] [expr {$y_row + 0.785}]
        }
    }
    ring_tie $x [expr {$x + 1.14 + $follower_nf * $pitch_rf}] $y_row
}

# Gate contacts alternate between the bottom and the top poly rows, so both
# rows are strapped and joined at the left edge and between the two halves.
set gate_right [expr {$x_follower2 + 0.81 + ($follower_nf - 1) * $pitch_rf + 0.145}]
rect metal1 0.0 [expr {$y_row + 0.395}] $gate_right [expr {$y_row + 0.625}]
rect metal1 0.0 [expr {$y_row + 2.945}] $gate_right [expr {$y_row + 3.175}]
rect metal1 0.0 [expr {$y_row + 0.395}] 0.6 [expr {$y_row + 3.175}]
set x_middle [expr {$x_follower2 - 0.8}]
rect metal1 [expr {$x_middle - 0.2}] [expr {$y_row + 0.395}] [expr {$x_middle + 0.2}] [expr {$y_row + 3.175}]

# source bus on the coupling capacitor's top plates, drain bus above
# Metal3 must stay 1.34 um from any capm it does not belong to (capm.11), so
# the source bus starts on metal4 and takes metal2 and metal3 0.4 um higher.
set source_right [expr {$x_sink + 0.57 + ($sink_nf - 1) * $pitch_sink + 0.35}]
rect metal4 0.4 [expr {$top + 0.3}] [expr {$cc_x2 - 1.3}] [expr {$top + 2.7}]
bus 0.4 [expr {$top + 0.7}] [expr {$cc_x2 - 1.3}] [expr {$top + 2.7}] {metal2 metal3 metal4}
rect metal2 0.4 [expr {$top + 0.7}] $source_right [expr {$top + 2.7}]
bus 0.4 [expr {$y_row + 4.0}] [expr {$x_sink - 1.0}] [expr {$y_row + 6.0}] {metal2 metal3}

# ------------------------------------------------------------------------------
# Sink mirror
# ------------------------------------------------------------------------------
# Sink: even strips are VSS and run up into the VSS bus, odd strips are
# SOURCE and run down into the source bus.

nfet xms $x_sink $y_row w 2 l 0.5 nf $sink_nf
for {set k 0} {$k <= $sink_nf} {incr k} {
    set xs [expr {$x_sink + 0.57 + $k * $pitch_sink}]
    strip $xs $y_row
    if {$k % 2} {
        rect metal2 [expr {$xs - 0.15}] [expr {$top + 2.7}] [expr {$xs + 0.15}] [expr {$y_row + 0.785}]
    } else {
        rect metal2 [expr {$xs - 0.15}] [expr {$y_row + 2.785}] [expr {$xs + 0.15}] [expr {$y_row + 4.0}]
        via1 $xs [expr {$y_row + 3.57}]
    }
}
ring_tie $x_sink [expr {$x_sink + 1.14 + $sink_nf * $pitch_sink}] $y_row

# sink gate bars and the SINKG spine down to the filter capacitor's bus
rect metal1 [expr {$x_sink + 0.735}] [expr {$y_row + 0.395}] [expr {$x_spine + 0.2}] [expr {$y_row + 0.625}]
rect metal1 [expr {$x_sink + 0.735}] [expr {$y_row + 2.945}] [expr {$x_spine + 0.2}] [expr {$y_row + 3.175}]
rect metal1 [expr {$x_spine - 0.2}] [expr {$top + 1.0}] [expr {$x_spine + 0.2}] [expr {$y_row + 3.175}]
via1 $x_spine [expr {$top + 1.2}]
via2 $x_spine [expr {$top + 1.2}]
via3 $x_spine [expr {$top + 1.2}]
rect metal4 [expr {$cf_c0 - 0.5}] [expr {$top + 0.3}] [expr {$x_spine + 0.3}] [expr {$top + 1.5}]

# diode: strip 0 is VSS, strip 1 is IBIAS and joins the top gate pad
nfet xmd $x_diode $y_row w 2 l 0.5 nf 1
set x_diode_source [expr {$x_diode + 0.57}]
set x_ibias        [expr {$x_diode + 1.36}]
strip $x_diode_source $y_row
strip $x_ibias $y_row
rect metal2 [expr {$x_diode_source - 0.15}] [expr {$y_row + 2.785}] [expr {$x_diode_source + 0.15}] [expr {$y_row + 4.0}]
via1 $x_diode_source [expr {$y_row + 3.57}]
rect metal1 [expr {$x_diode + 0.96}] [expr {$y_row + 2.785}] [expr {$x_ibias + 0.15}] [expr {$y_row + 3.175}]
ring_tie $x_diode [expr {$x_diode + 1.93}] $y_row

# guard ring line over every ring top, and the VSS bus
rect metal1 [expr {$x_follower1 - 0.2}] [expr {$y_row + 3.42}] [expr {$x_diode + 2.13}] [expr {$y_row + 3.72}]
bus [expr {$x_sink - 0.4}] [expr {$y_row + 4.0}] [expr {$x_diode + 2.2}] [expr {$y_row + 6.0}] {metal2 metal3}

# ------------------------------------------------------------------------------
# Gate filter
# ------------------------------------------------------------------------------
# The resistor's top end is SINKG, taken left to the spine on metal1. Its
# bottom end is IBIAS, taken up to the diode on metal2. Its ring is joined to
# the diode's ring on local interconnect.

device res_high_po_0p35 xrfl [expr {$x_resistor - 0.265}] [expr {$y_resistor - 0.265}] l 25 guard 1
rect metal1 [expr {$x_spine - 0.2}] [expr {$y_row - 1.75}] [expr {$x_resistor + 0.865}] [expr {$y_row - 1.45}]
rect metal1 [expr {$x_resistor + 0.59}] [expr {$y_resistor + 0.595}] [expr {$x_resistor + 0.89}] [expr {$y_resistor + 2.7}]
rect via1   [expr {$x_ibias - 0.13}] [expr {$y_resistor + 1.52}] [expr {$x_ibias + 0.13}] [expr {$y_resistor + 1.78}]
rect metal2 [expr {$x_ibias - 0.15}] [expr {$y_resistor + 1.4}] [expr {$x_ibias + 0.15}] [expr {$y_row + 0.785}]
rect locali [expr {$x_diode + 1.845}] [expr {$y_row - 0.77}] [expr {$x_diode + 2.015}] [expr {$y_row + 0.085}]

# filter capacitor's bottom plate to the VSS bus on metal3
foreach x [list [expr {$cf_x1 + 0.5}] [expr {$cf_c1 - 3.0}]] {
    rect metal3 $x [expr {$top - 1.0}] [expr {$x + 1.5}] [expr {$y_row + 6.0}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set right [expr {$x_resistor + 2.2}]
rect metal2 [expr {$x_ibias - 0.15}] [expr {$y_resistor + 4.0}] $right [expr {$y_resistor + 4.6}]

pin IN    1 metal1 0.0 [expr {$y_row + 0.395}] 0.6 [expr {$y_row + 3.175}]
pin OUT   2 metal3 $cc_x1 $cc_y1 $cc_x2 [expr {$cc_y1 + 0.6}]
pin IBIAS 3 metal2 [expr {$right - 0.6}] [expr {$y_resistor + 4.0}] $right [expr {$y_resistor + 4.6}]
pin VDD   4 metal3 0.4 [expr {$y_row + 4.0}] [expr {$x_sink - 1.0}] [expr {$y_row + 6.0}]
pin VSS   5 metal3 [expr {$x_sink - 0.4}] [expr {$y_row + 4.0}] [expr {$x_diode + 2.2}] [expr {$y_row + 6.0}]

save lna_buffer
# The generators give each device cell a FIXED_BBOX property, which Magic
# writes as a boundary shape (235/4). The DRC of the flattened core reads
# each one as a new boundary of its one flat cell, so none is written.
foreach cell [cellname list children lna_buffer] {
    cellname property $cell FIXED_BBOX {}
}
gds write lna_buffer.gds
quit -noprompt
