# ==============================================================================
# lna_mode.tcl  mode inputs and bias power-down layout
# ==============================================================================

file delete -force lna_mode.mag
load lna_mode -force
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

proc pin {name index layer x1 y1 x2 y2} {
    box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make $index
}

# device centred at (x, y); gencell puts the lower left corner of its fixed
# box, whose half-sizes are hx and hy, at the cursor box
proc device {type name x y hx hy args} {
    box [format %.3f [expr {$x - $hx}]] [format %.3f [expr {$y - $hy}]] \
        [format %.3f [expr {$x - $hx}]] [format %.3f [expr {$y - $hy}]]
    magic::gencell sky130::sky130_fd_pr__${type} $name {*}$args
}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# A column holds a pfet over an nfet: pfets in a row under the VDD rail,
# nfets in a row on the VSS rail, and a channel of metal2 tracks between
# them. Gates and drains come into the channel on metal1 bars, the gate on
# the device's centre line and the drain 0.59 to its right, inside the ring.
# The big reference switch sits alone at the right end, clear of the n-well,
# and reaches into the channel. The low-gain switch and the stand-in diode
# fill an extension at the left end, where there is no n-well.

set left        13.0
set pitch       2.1
set width       [expr {$left + 20.5}]
set vss_top     2.0
set ring_bottom 1.9
set ring_top    10.22

set columns {A B C D E F G H}
set k 0
foreach column $columns {
    set x($column) [expr {$left + 1.2 + $k * $pitch}]
    incr k
}
set x(I) [expr {$x(H) + 2.8}]

# channel tracks
array set track {ENI 7.6 ENB 7.0 T3 6.4 T4 5.8 T5 5.2 IBUF 4.6 IREF 4.0}

# generator geometry from the centre: ring edge on the rail side, fixed box
# half height, strap ends, gate pad edge toward the channel and the ring's
# metal1 row
array set p_small {lift 1.16 half 1.075 strap_low -0.24 strap_high 0.6  pad -0.445 ring_metal 0.96}
array set p_large {lift 1.58 half 1.495 strap_low -0.66 strap_high 1.02 pad -0.865 ring_metal 1.38}
array set n_small {lift 0.925 half 0.84 strap_low -0.365 strap_high 0.055 pad 0.215}

proc pfet {name column w {source VDD}} {
    global x ring_top p_small p_large
    upvar #0 [expr {$w > 1 ? "p_large" : "p_small"}] geometry
    set cx $x($column)
    set cy [expr {$ring_top - $geometry(lift)}]
    device pfet_01v8 $name $cx $cy 0.79 $geometry(half) \
        w $w l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100
    if {$source eq "VDD"} {
        rect metal1 [expr {$cx - 0.335}] [expr {$cy + $geometry(strap_high) - 0.1}] \
            [expr {$cx - 0.105}] [expr {$cy + $geometry(ring_metal) + 0.05}]
    }
    return [list $cx [expr {$cy + $geometry(strap_low)}] [expr {$cy + $geometry(strap_high)}] \
                [expr {$cy + $geometry(pad)}]]
}

proc nfet {name column} {
    global x ring_bottom n_small
    set cx $x($column)
    set cy [expr {$ring_bottom + $n_small(lift)}]
    device nfet_01v8 $name $cx $cy 0.79 $n_small(half) \
        w 0.42 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
    rect metal1 [expr {$cx - 0.335}] [expr {$cy - 0.8}] [expr {$cx - 0.105}] [expr {$cy + $n_small(strap_low) + 0.1}]
    return [list $cx [expr {$cy + $n_small(strap_low)}] [expr {$cy + $n_small(strap_high)}] \
                [expr {$cy + $n_small(pad)}]]
}

# drain jumper from the right strap to the bar, and the bar to y
proc drain {device y} {
    lassign $device cx low high
    rect metal1 [expr {$cx + 0.105}] $low [expr {$cx + 0.705}] $high
    rect metal1 [expr {$cx + 0.475}] [expr {min($y, $low)}] [expr {$cx + 0.705}] [expr {max($y, $high)}]
}

# gate bar from the pad to y
proc gate {device y} {
    lassign $device cx low high pad
    rect metal1 [expr {$cx - 0.145}] [expr {min($y, $pad)}] [expr {$cx + 0.145}] [expr {max($y, $pad)}]
}

proc track {net x1 x2} {
    global track
    rect metal2 $x1 [expr {$track($net) - 0.2}] $x2 [expr {$track($net) + 0.2}]
}

# ------------------------------------------------------------------------------
# Inverter columns
# ------------------------------------------------------------------------------
# column, pfet, nfet, gate track, output track

foreach {column p_name n_name input output} {
    A xenp1 xenn1 T5 ENB
    B xenp2 xenn2 ENB ENI
    C xlgp1 xlgn1 T3 T4
} {
    set p [pfet $p_name $column 0.84]
    set n [nfet $n_name $column]
    gate $p [lindex $n 3]
    drain $p [lindex $n 1]
    drain $n [lindex $p 1]
    via1 $x($column) $track($input)
    via1 [expr {$x($column) + 0.59}] $track($output)
}

# ------------------------------------------------------------------------------
# NOR with ENB
# ------------------------------------------------------------------------------
# The series pfets are joined drain to source across their rings on metal1.

set p [pfet xlgp2 D 1.68]
set n [nfet xlgn3 D]
gate $p [lindex $n 3]
drain $n $track(T3)
via1 $x(D) $track(ENB)
via1 [expr {$x(D) + 0.59}] $track(T3)
set stack_y [expr {[lindex $p 1] + 0.5}]
rect metal1 [expr {$x(D) + 0.105}] $stack_y [expr {$x(E) - 0.105}] [expr {$stack_y + 0.4}]

set p [pfet xlgp3 E 1.68 LGS]
set n [nfet xlgn2 E]
gate $p [lindex $n 3]
drain $p [lindex $n 1]
drain $n [lindex $p 1]
via1 $x(E) $track(T4)
via1 [expr {$x(E) + 0.59}] $track(T3)

# ------------------------------------------------------------------------------
# Cascode gate pull-down
# ------------------------------------------------------------------------------
# Column F holds an nfet alone. Its gate bar carries LG up to T3, out to the
# switch bank on the IBUF row and down to the lower edge from under the
# ICORE run.

set drop_y 3.4
set n [nfet xlgcas F]
gate $n $track(T3)
drain $n $track(T5)
via1 $x(F) $track(T3)
via1 $x(F) $track(IBUF)
via1 $x(F) $drop_y
via1 [expr {$x(F) + 0.59}] $track(T5)

# ------------------------------------------------------------------------------
# Bias power-down columns
# ------------------------------------------------------------------------------
# pfet gates on ENI and nfet gates on ENB, so the two bars of a column stop
# short of each other between the ENI and ENB tracks.

foreach {column p_name n_name p_drain n_drain} {
    G xirup   xpdcas T3 T5
    H xpucore xpdbuf T4 IBUF
} {
    set p [pfet $p_name $column 0.84]
    set n [nfet $n_name $column]
    gate $p $track(ENI)
    gate $n $track(ENB)
    drain $p $track($p_drain)
    drain $n $track($n_drain)
    via1 $x($column) $track(ENI)
    via1 $x($column) $track(ENB)
    via1 [expr {$x($column) + 0.59}] $track($p_drain)
    via1 [expr {$x($column) + 0.59}] $track($n_drain)
}

# reference switch, IREF on the left strap and IREFI on the right
set cx $x(I)
set cy [expr {$ring_bottom + 2.715}]
device nfet_01v8 xiren $cx $cy 0.965 2.63 w 4 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100
rect metal1 [expr {$cx - 0.145}] [expr {$cy + 2.005}] [expr {$cx + 0.145}] $track(ENI)
via1 $cx $track(ENI)
rect metal1 [expr {$cx - 1.6}] [expr {$track(IREF) - 0.2}] [expr {$cx - 0.28}] [expr {$track(IREF) + 0.2}]
via1 [expr {$cx - 1.4}] $track(IREF)
rect metal1 [expr {$cx + 0.28}] [expr {$track(T3) - 0.34}] [expr {$cx + 1.6}] [expr {$track(T3) + 0.06}]
via1 [expr {$cx + 1.4}] $track(T3)

# ------------------------------------------------------------------------------
# Low-gain switch and stand-in diode
# ------------------------------------------------------------------------------
# Both are rows of 2 um fingers on the VSS rail, the ring's lower contact row
# under the rail. Strips alternate between two metal2 buses, and the two
# rows of gate pads are joined by a metal1 bar beyond the ring's right side.

set finger_pitch 0.48
set bank_y       [expr {$ring_bottom + 0.085}]
set sdn_y        3.2
set icore_y      4.0
set source_y     4.2

proc bank {name x0 nf} {
    global bank_y
    device nfet_01v8 $name $x0 $bank_y 0 0 \
        w 2 l 0.15 nf $nf guard 1 topc 1 botc 1 viagb 100
}

proc strip {x0 k} {
    global finger_pitch
    return [expr {$x0 + 0.57 + $k * $finger_pitch}]
}

# via from strip k to the bus at y
proc strip_via {x0 k y} {
    set xs [strip $x0 $k]
    rect metal1 [expr {$xs - 0.13}] [expr {$y - 0.2}] [expr {$xs + 0.13}] [expr {$y + 0.2}]
    rect via1   [expr {$xs - 0.13}] [expr {$y - 0.15}] [expr {$xs + 0.13}] [expr {$y + 0.15}]
}

# Fingers 0, 2, ... are contacted below and 1, 3, ... above, so both pad
# rows get a bar out to the join. Returns the join's centre.
proc gate_join {x0 nf} {
    global bank_y finger_pitch
    set x1 [expr {$x0 + $nf * $finger_pitch + 1.49}]
    set x2 [expr {$x1 + 0.4}]
    rect metal1 [expr {$x0 + 0.665}] [expr {$bank_y + 0.395}] $x2 [expr {$bank_y + 0.625}]
    rect metal1 [expr {$x0 + 1.145}] [expr {$bank_y + 2.945}] $x2 [expr {$bank_y + 3.175}]
    rect metal1 $x1 [expr {$bank_y + 0.395}] $x2 [expr {$bank_y + 3.175}]
    return [expr {$x1 + 0.2}]
}

# switch, sources on even strips to VSS, drains on odd strips to SDN
set switch_x 0.6
bank xsdsw $switch_x 10
set switch_join [gate_join $switch_x 10]
for {set k 0} {$k <= 10} {incr k} {
    strip_via $switch_x $k [expr {$k % 2 ? $sdn_y : $source_y}]
}
via1 $switch_join $track(IBUF)

# switch sources down to the VSS rail
rect metal2 0.2 [expr {$source_y - 0.2}] [expr {[strip $switch_x 10] + 0.13}] [expr {$source_y + 0.2}]
rect metal2 0.2 0.8 0.6 [expr {$source_y + 0.2}]
via1 0.4 1.0

# stand-in diode, sources on even strips to SDN, drains and gates on ICORE
set diode_x 7.74
bank xsd $diode_x 7
set diode_join [gate_join $diode_x 7]
for {set k 0} {$k <= 7} {incr k} {
    strip_via $diode_x $k [expr {$k % 2 ? $icore_y : $sdn_y}]
}
via1 $diode_join $icore_y

# SDN bus across both banks
rect metal2 [expr {[strip $switch_x 1] - 0.13}] [expr {$sdn_y - 0.2}] [expr {[strip $diode_x 6] + 0.13}] [expr {$sdn_y + 0.2}]

# ICORE comes down from T4 to its run on a metal1 jog between columns G
# and H, because the ICAS track lies between the two.
set jog_x [expr {$x(G) + 1.26}]
via1 $jog_x $track(T4)
via1 $jog_x $icore_y
rect metal1 [expr {$jog_x - 0.2}] $icore_y [expr {$jog_x + 0.2}] $track(T4)
rect metal2 [expr {[strip $diode_x 1] - 0.13}] [expr {$icore_y - 0.2}] [expr {$jog_x + 0.2}] [expr {$icore_y + 0.2}]

# LG from column F to the switch gate
rect metal2 [expr {$switch_join - 0.2}] [expr {$track(IBUF) - 0.2}] [expr {$x(F) + 0.2}] [expr {$track(IBUF) + 0.2}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

set right $width
track T5   0 [expr {$x(A) + 0.2}]
track T3   0 [expr {$x(C) + 0.2}]
track ENB  [expr {$x(A) + 0.39}] [expr {$x(H) + 0.2}]
track ENI  [expr {$x(B) + 0.39}] [expr {$x(I) + 0.2}]
track T4   [expr {$x(C) + 0.39}] [expr {$x(E) + 0.2}]
track T3   [expr {$x(D) + 0.39}] [expr {$x(F) + 0.2}]
track T3   [expr {$x(G) + 0.39}] $right
track T4   [expr {$jog_x - 0.2}] $right
track T5   [expr {$x(F) + 0.39}] $right
track IBUF [expr {$x(H) + 0.39}] $right
track IREF [expr {$x(I) - 1.6}] $right

# LG down over the VSS rail to the lower edge
rect metal2 [expr {$x(F) - 0.15}] 0 [expr {$x(F) + 0.15}] $drop_y

# ------------------------------------------------------------------------------
# Rails and well
# ------------------------------------------------------------------------------
# The rings' own contact rows on the rail side lie under the rails.

rect metal1 0 0 $width $vss_top
rect metal1 0 [expr {$ring_top - 0.1}] $width [expr {$ring_top + 1.9}]
rect nwell [expr {$x(A) - 1.055}] [expr {$ring_top - 3.34}] [expr {$x(H) + 1.055}] [expr {$ring_top + 0.18}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin EN       1 metal2 0 [expr {$track(T5) - 0.2}] 0.4 [expr {$track(T5) + 0.2}]
pin LOWGAIN  2 metal2 0 [expr {$track(T3) - 0.2}] 0.4 [expr {$track(T3) + 0.2}]
foreach {net index row} {IREF 3 IREF IREFI 4 T3 ICORE 5 T4 ICAS 6 T5 IBUF 7 IBUF} {
    pin $net $index metal2 [expr {$right - 0.4}] [expr {$track($row) - 0.2}] $right [expr {$track($row) + 0.2}]
}
pin LG       8 metal2 [expr {$x(F) - 0.15}] 0 [expr {$x(F) + 0.15}] 0.4
pin VDD      9 metal1 0 [expr {$ring_top + 0.4}] $width [expr {$ring_top + 1.9}]
pin VSS     10 metal1 0 0 $width 1.5

save lna_mode
# Boundary shapes of the generator cells are not written, as in the trim DAC.
foreach cell [cellname list children lna_mode] {
    cellname property $cell FIXED_BBOX {}
}
gds write lna_mode.gds
quit -noprompt
