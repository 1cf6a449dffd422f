# ==============================================================================
# lna_decap.tcl  supply decoupling layout, MOS rows under MIM
# ==============================================================================

load lna_decap -force
snap internal

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# The generators centre each device on its cell origin, so every device is
# placed by its centre.
proc place {name device cx cy parameters} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set dx [expr {$cx - ($x0 + $x1) * 0.0025}]
    set dy [expr {$cy - ($y0 + $y1) * 0.0025}]
    move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
    select clear
}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# Rows share their guard ring edges, so the row pitch is the ring's height
# less one ring width.
set rows       5
set fingers    127
set width_f    8.0
set length     1.02
set pitch      [expr {$length + 0.29}]
set row_pitch  9.57
set half       [expr {$fingers / 2.0 * $pitch}]

set width      169.0
set height     54.12
set vss_top    3.0
set vdd_bottom 51.12
set centre_x   [expr {$width / 2}]
set row_y0     7.67

set mim_w      25.2
set mim_l      21.9
set mim_bottom 4.2
set mim_gap    1.6
set mim_left   0.5
set mim_pitch  [expr {$mim_w + 3.06}]
set mim_mid    [expr {$mim_bottom + $mim_l + $mim_gap / 2}]
set mim_top    [expr {$mim_bottom + 2 * $mim_l + $mim_gap}]

proc gate_x {k} {
    global centre_x fingers pitch
    return [expr {$centre_x + ($k - ($fingers - 1) / 2.0) * $pitch}]
}

proc strip_x {k} {
    global centre_x fingers pitch
    return [expr {$centre_x + ($k - $fingers / 2.0) * $pitch}]
}

proc row_y {r} {
    global row_y0 row_pitch
    return [expr {$row_y0 + $r * $row_pitch}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
for {set r 0} {$r < $rows} {incr r} {
    place xrow[expr {$r + 1}] sky130_fd_pr__nfet_01v8 $centre_x [row_y $r] \
        [list w $width_f l $length nf $fingers guard 1]
}

# The generator puts the bottom plate contacts on the right of each unit, so
# the capacitor plates sit 0.73 um left of the array's centre.
set mim_cx [expr {$mim_left + (6 * $mim_w + 5 * 3.06) / 2 + 0.73}]
place xmim sky130_fd_pr__cap_mim_m3_1 $mim_cx $mim_mid \
    [list w $mim_w l $mim_l nx 6 ny 2 bconnect 0]

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
# The VSS rail carries metal4 as well, clear of the MIM top plates, so that
# the core can reach it from above across the VDD rail.
foreach layer {metal1 metal2 metal3} {
    rect $layer 0 0 $width $vss_top
}
rect metal4 0 0.2 $width 2.8
rect via1 0.1 0.1 [expr {$width - 0.1}] 2.6
rect via2 0.1 0.1 [expr {$width - 0.1}] 2.6
rect via3 0.1 0.3 [expr {$width - 0.1}] 2.7

foreach layer {metal1 metal2 metal3 metal4} {
    rect $layer 0 $vdd_bottom $width $height
}
foreach layer {via1 via2 via3} {
    rect $layer 0.1 [expr {$vdd_bottom + 0.1}] [expr {$width - 0.1}] [expr {$height - 0.1}]
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------
# The rings of all rows merge into one. Its bottom edge lies in the VSS rail
# and its two sides carry metal1 columns down into it.
set ring_y0 [expr {[row_y 0] - 4.87}]
set ring_y1 [expr {[row_y [expr {$rows - 1}]] + 4.87}]
set ring_xl [expr {$centre_x - $half - 0.655}]
set ring_xr [expr {$centre_x + $half + 0.485}]

rect mcon $ring_xl $ring_y0 [expr {$ring_xr + 0.17}] [expr {$ring_y0 + 0.17}]
foreach x [list $ring_xl $ring_xr] {
    rect mcon   $x [expr {$ring_y0 + 0.17}] [expr {$x + 0.17}] [expr {$ring_y1 - 0.17}]
    rect metal1 [expr {$x - 0.03}] 0 [expr {$x + 0.2}] [expr {$ring_y1 - 0.14}]
}

# ------------------------------------------------------------------------------
# Gate bars (VDD)
# ------------------------------------------------------------------------------
# Every finger is contacted at both ends. The bars between rows join the top
# contacts of one row to the bottom contacts of the next. The top and bottom
# bars are fed from the straps alone, because metal1 joined to the rail is
# wide metal and would need 0.28 um to the source and drain strips.
set bar_x0 [expr {[gate_x 0] - $length / 2 + 0.02}]
set bar_x1 [expr {[gate_x [expr {$fingers - 1}]] + $length / 2 - 0.02}]

set bars [list [list [expr {[row_y 0] - 4.48}] [expr {[row_y 0] - 4.16}]]]
for {set r 0} {$r < $rows - 1} {incr r} {
    lappend bars [list [expr {[row_y $r] + 4.16}] [expr {[row_y [expr {$r + 1}]] - 4.16}]]
}
lappend bars [list [expr {[row_y [expr {$rows - 1}]] + 4.16}] [expr {[row_y [expr {$rows - 1}]] + 4.48}]]
foreach bar $bars {
    lassign $bar y0 y1
    rect metal1 $bar_x0 $y0 $bar_x1 $y1
}

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
# A VDD strap in metal2 runs over every gate from the lowest bar into the top
# rail, with via1 on each bar. A VSS strap runs over every source and drain
# strip from the bottom rail to the top row, with via1 along each strip.
set strap_top [expr {[row_y [expr {$rows - 1}]] + 4.0}]
for {set k 0} {$k < $fingers} {incr k} {
    set x [gate_x $k]
    rect metal2 [expr {$x - 0.3}] [lindex $bars 0 0] [expr {$x + 0.3}] [expr {$vdd_bottom + 0.5}]
    foreach bar $bars {
        lassign $bar y0 y1
        rect via1 [expr {$x - 0.2}] [expr {$y0 + 0.02}] [expr {$x + 0.2}] [expr {$y1 - 0.02}]
    }
}
for {set k 0} {$k <= $fingers} {incr k} {
    set x [strip_x $k]
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $strap_top
    for {set r 0} {$r < $rows} {incr r} {
        set y [row_y $r]
        rect metal1 [expr {$x - 0.15}] [expr {$y - 4.0}] [expr {$x + 0.15}] [expr {$y + 4.0}]
        rect via1   [expr {$x - 0.13}] [expr {$y - 3.95}] [expr {$x + 0.13}] [expr {$y + 3.95}]
    }
    # via2 to the MIM bottom plates in the gap between the two unit rows
    rect via2 [expr {$x - 0.14}] [expr {$mim_mid - 0.65}] [expr {$x + 0.14}] [expr {$mim_mid + 0.65}]
}

# ------------------------------------------------------------------------------
# MIM plates
# ------------------------------------------------------------------------------
# The bottom plates (metal3) merge with the VSS rail into one sheet. The top
# plates (metal4) of each column are joined to each other and to the VDD
# rail over their whole width. Metal4 bands between the unit rows and under
# the rail join the columns past the bottom plate contacts.
rect metal3 [expr {$mim_left - 0.2}] 0 [expr {$mim_left + 6 * $mim_w + 5 * 3.06 + 1.66}] [expr {$mim_top + 0.2}]
for {set c 0} {$c < 6} {incr c} {
    set x0 [expr {$mim_left + $c * $mim_pitch + 0.2}]
    set x1 [expr {$x0 + $mim_w - 0.4}]
    rect metal4 $x0 [expr {$mim_bottom + $mim_l - 0.5}] $x1 [expr {$mim_bottom + $mim_l + $mim_gap + 0.5}]
    rect metal4 $x0 [expr {$mim_top - 0.5}] $x1 [expr {$vdd_bottom + 0.5}]
}
rect metal4 [expr {$mim_left + 0.2}] [expr {$mim_mid - 0.34}] [expr {$mim_left + 6 * $mim_w + 5 * 3.06 - 0.2}] [expr {$mim_mid + 0.34}]
rect metal4 0 [expr {$mim_top + 0.6}] $width $vdd_bottom

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
box 0 [um $vdd_bottom] [um $width] [um $height]
label VDD c metal3
port make
box 0 0 [um $width] [um $vss_top]
label VSS c metal3
port make

save lna_decap
# The generators give each device cell a FIXED_BBOX property, which Magic
# writes as a boundary shape (235/4). The DRC of the flattened core reads
# each one as a new boundary of its one flat cell, so none is written.
foreach cell [cellname list children lna_decap] {
    cellname property $cell FIXED_BBOX {}
}
gds write lna_decap.gds
quit -noprompt
