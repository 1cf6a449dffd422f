# ==============================================================================
# lna_esd_clamp.tcl  RC-triggered power clamp layout
# ==============================================================================

load lna_esd_clamp -force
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
proc place {name device cx cy parameters {rotation 0}} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$rotation != 0} {
        rotate $rotation
        select cell $name
    }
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
# Everything right of the clamp moves with its finger count.
set fingers    64
set pitch      0.48
set half       [expr {$fingers / 2 * $pitch}]

set vss_top     3.0
set vdd_bottom 21.6
set height     24.6

set clamp_x [expr {$half + 1.35}]    ;  set clamp_y 12.3
set pfet_x  [expr {$clamp_x + $half + 3.65}]  ;  set pfet_y 15.0
set nfet_x  [expr {$pfet_x + 3.95}]  ;  set nfet_y  12.0
set cap_x   [expr {$pfet_x + 31.2}]  ;  set cap_y    9.3
set res_x   [expr {$pfet_x + 33.2}]  ;  set res_y   18.55
set width   [expr {$pfet_x + 61.7}]

set sheet_x0 [expr {$clamp_x - $half - 0.75}]
set sheet_x1 [expr {$clamp_x + $half + 0.75}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
place xshunt  sky130_fd_pr__nfet_01v8 $clamp_x $clamp_y [list w 10 l 0.15 nf $fingers guard 1]
place xdrivep sky130_fd_pr__pfet_01v8 $pfet_x $pfet_y {w 10 l 0.18 nf 4 guard 1}
place xdriven sky130_fd_pr__nfet_01v8 $nfet_x $nfet_y {w 5 l 0.15 nf 2 guard 1}
place xcap    sky130_fd_pr__nfet_01v8 $cap_x $cap_y {w 10 l 12 nf 4 guard 1 botc 0}
place xres    sky130_fd_pr__res_high_po_0p35 $res_x $res_y {l 50 nx 5 guard 1} 90

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
foreach {y0 y1} [list 0 $vss_top $vdd_bottom $height] {
    foreach layer {metal1 metal2 metal3} {
        rect $layer 0 $y0 $width $y1
    }
    rect via1 0.1 [expr {$y0 + 0.1}] [expr {$width - 0.1}] [expr {$y1 - 0.1}]
    rect via2 0.1 [expr {$y0 + 0.1}] [expr {$width - 0.1}] [expr {$y1 - 0.1}]
}

# ------------------------------------------------------------------------------
# Clamp
# ------------------------------------------------------------------------------
# Every diffusion strip carries metal1 and metal2 over its whole length, with
# via1 all along. The inner odd strips are VDD and take via2 on their upper
# half, the even strips (both ends among them) are VSS and take via2 on their
# lower half, so each metal3 sheet feeds its strips from its own rail.
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$clamp_x + ($k - $fingers / 2) * $pitch}]
    rect metal1 [expr {$x - 0.15}] [expr {$clamp_y - 5.0}] [expr {$x + 0.15}] [expr {$clamp_y + 5.0}]
    rect metal2 [expr {$x - 0.15}] [expr {$clamp_y - 5.0}] [expr {$x + 0.15}] [expr {$clamp_y + 5.0}]
    rect via1   [expr {$x - 0.13}] [expr {$clamp_y - 4.97}] [expr {$x + 0.13}] [expr {$clamp_y + 4.97}]
    if {$k % 2} {
        rect via2 [expr {$x - 0.14}] [expr {$clamp_y + 0.25}] [expr {$x + 0.14}] [expr {$clamp_y + 4.875}]
    } else {
        rect via2 [expr {$x - 0.14}] [expr {$clamp_y - 4.875}] [expr {$x + 0.14}] [expr {$clamp_y - 0.25}]
    }
}
rect metal3 $sheet_x0 [expr {$clamp_y + 0.2}] $sheet_x1 $vdd_bottom
rect metal3 $sheet_x0 $vss_top $sheet_x1 [expr {$clamp_y - 0.2}]

# gate contacts alternate top and bottom, strapped by two bars and a spine
set gate_x0 [expr {$clamp_x + $half + 1.1}]
set gate_x1 [expr {$clamp_x + $half + 1.4}]
rect metal1 [expr {$clamp_x - $half + 0.575}] [expr {$clamp_y + 5.16}] $gate_x1 [expr {$clamp_y + 5.39}]
rect metal1 [expr {$clamp_x - $half + 0.095}] [expr {$clamp_y - 5.39}] $gate_x1 [expr {$clamp_y - 5.16}]
rect metal1 $gate_x0 [expr {$clamp_y - 5.39}] $gate_x1 [expr {$clamp_y + 5.39}]

# guard ring to VSS on all four sides
# The gate bars cross the right side, so its strap stops between them and
# reaches VSS through the last diffusion strip, which is a VSS strip.
set ring_x0 [expr {$clamp_x - $half - 0.655}]
set ring_x1 [expr {$clamp_x + $half + 0.655}]
set ring_y0 [expr {$clamp_y - 5.87}]
set ring_y1 [expr {$clamp_y + 5.87}]
set last_x  [expr {$clamp_x + $half}]
rect mcon   [expr {$clamp_x - $half - 0.175}] $ring_y0 [expr {$clamp_x + $half + 0.175}] [expr {$ring_y0 + 0.17}]
rect metal1 $sheet_x0 $vss_top $sheet_x1 [expr {$clamp_y - 5.67}]

rect mcon   [expr {$clamp_x - $half - 0.175}] [expr {$ring_y1 - 0.17}] [expr {$clamp_x + $half + 0.175}] $ring_y1
rect metal1 [expr {$ring_x0 - 0.03}] [expr {$ring_y1 - 0.2}] [expr {$ring_x1 + 0.03}] [expr {$ring_y1 + 0.03}]

rect mcon   $ring_x0 [expr {$clamp_y - 5.35}] [expr {$ring_x0 + 0.17}] [expr {$clamp_y + 5.35}]
rect metal1 [expr {$ring_x0 - 0.03}] $vss_top [expr {$ring_x0 + 0.2}] [expr {$ring_y1 + 0.03}]

rect mcon   [expr {$ring_x1 - 0.17}] [expr {$clamp_y - 4.98}] $ring_x1 [expr {$clamp_y + 4.98}]
rect metal1 [expr {$last_x - 0.15}] [expr {$clamp_y - 5.0}] [expr {$ring_x1 + 0.06}] [expr {$clamp_y + 5.0}]

# ------------------------------------------------------------------------------
# Gate driver
# ------------------------------------------------------------------------------
set gate_bar_y0 13.0
set gate_bar_y1 13.3

# pfet: strips 0, 2 and 4 are VDD, strips 1 and 3 drive GATE
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$pfet_x + ($k - 2) * $pitch}]
    rect metal1 [expr {$x - 0.15}] [expr {$pfet_y - 5.0}] [expr {$x + 0.15}] [expr {$pfet_y + 5.0}]
    if {$k % 2} {
        rect via1 [expr {$x - 0.13}] [expr {$gate_bar_y0 + 0.02}] [expr {$x + 0.13}] [expr {$gate_bar_y1 - 0.02}]
    } else {
        rect metal2 [expr {$x - 0.15}] 14.0 [expr {$x + 0.15}] $vdd_bottom
        rect via1   [expr {$x - 0.13}] 14.05 [expr {$x + 0.13}] [expr {$pfet_y + 4.97}]
    }
}
rect mcon   [expr {$pfet_x - 1.135}] [expr {$pfet_y + 5.745}] [expr {$pfet_x + 1.135}] [expr {$pfet_y + 5.915}]
rect metal1 [expr {$pfet_x - 1.2}] [expr {$pfet_y + 5.715}] [expr {$pfet_x + 1.2}] $vdd_bottom

# nfet: strips 0 and 2 are VSS, strip 1 drives GATE
for {set k 0} {$k <= 2} {incr k} {
    set x [expr {$nfet_x + ($k - 1) * $pitch}]
    rect metal1 [expr {$x - 0.15}] [expr {$nfet_y - 2.5}] [expr {$x + 0.15}] [expr {$nfet_y + 2.5}]
    if {$k % 2} {
        rect via1 [expr {$x - 0.13}] [expr {$gate_bar_y0 + 0.02}] [expr {$x + 0.13}] [expr {$gate_bar_y1 - 0.02}]
    } else {
        rect metal2 [expr {$x - 0.15}] $vss_top [expr {$x + 0.15}] 12.5
        rect via1   [expr {$x - 0.13}] [expr {$nfet_y - 2.47}] [expr {$x + 0.13}] 12.45
    }
}
rect mcon   [expr {$nfet_x - 0.655}] [expr {$nfet_y - 3.37}] [expr {$nfet_x + 0.655}] [expr {$nfet_y - 3.2}]
rect metal1 [expr {$nfet_x - 0.75}] $vss_top [expr {$nfet_x + 0.75}] [expr {$nfet_y - 3.17}]

# GATE bar from both drains to the clamp's gate spine
rect metal2 [expr {$gate_x0 - 0.05}] $gate_bar_y0 [expr {$nfet_x + 0.2}] $gate_bar_y1
rect via1   [expr {$gate_x0 + 0.02}] [expr {$gate_bar_y0 + 0.02}] [expr {$gate_x1 - 0.02}] [expr {$gate_bar_y1 - 0.02}]

# TRIGGER spine between the two devices, with both gate bars of each
set trigger_x0 [expr {$pfet_x + 2.05}]
set trigger_x1 [expr {$pfet_x + 2.35}]
rect metal1 $trigger_x0 [expr {$nfet_y - 2.89}] $trigger_x1 [expr {$pfet_y + 5.435}]
rect metal1 [expr {$pfet_x - 0.385}] [expr {$pfet_y + 5.205}] $trigger_x1 [expr {$pfet_y + 5.435}]
rect metal1 [expr {$pfet_x - 0.865}] [expr {$pfet_y - 5.435}] $trigger_x1 [expr {$pfet_y - 5.205}]
rect metal1 $trigger_x0 [expr {$nfet_y + 2.66}] [expr {$nfet_x + 0.385}] [expr {$nfet_y + 2.89}]
rect metal1 $trigger_x0 [expr {$nfet_y - 2.89}] [expr {$nfet_x - 0.095}] [expr {$nfet_y - 2.66}]

# ------------------------------------------------------------------------------
# Trigger capacitor
# ------------------------------------------------------------------------------
# The S/D strips run down in metal1 over the ring into the VSS rail.
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$cap_x + ($k - 2) * 12.29}]
    rect metal1 [expr {$x - 0.115}] $vss_top [expr {$x + 0.115}] [expr {$cap_y - 5.0}]
}
rect metal1 [expr {$cap_x - 25.5}] [expr {$cap_y + 5.005}] [expr {$cap_x + 24.415}] [expr {$cap_y + 5.235}]
rect mcon   [expr {$cap_x - 24.755}] [expr {$cap_y - 5.715}] [expr {$cap_x + 24.755}] [expr {$cap_y - 5.545}]
rect metal1 [expr {$cap_x - 24.815}] $vss_top [expr {$cap_x + 24.815}] [expr {$cap_y - 5.515}]
rect mcon   [expr {$cap_x - 24.755}] [expr {$cap_y + 5.545}] [expr {$cap_x + 24.755}] [expr {$cap_y + 5.715}]

# ------------------------------------------------------------------------------
# Trigger resistor
# ------------------------------------------------------------------------------
# Five straight stripes, rotated to run along x, jumpered end to end in metal1
# from VDD at the right end of the top stripe to TRIGGER at the left end of
# the bottom one.
set stripe_y {}
for {set k 0} {$k <= 4} {incr k} {
    lappend stripe_y [expr {$res_y + 1.66 - $k * 0.83}]
}
set left_x0  [expr {$res_x - 27.05}]
set left_x1  [expr {$res_x - 24.945}]
set right_x0 [expr {$res_x + 24.945}]
set right_x1 [expr {$res_x + 27.05}]
foreach {upper lower x0 x1} [list 0 1 $left_x0 $left_x1  1 2 $right_x0 $right_x1 \
                                  2 3 $left_x0 $left_x1  3 4 $right_x0 $right_x1] {
    rect metal1 $x0 [expr {[lindex $stripe_y $lower] - 0.125}] $x1 [expr {[lindex $stripe_y $upper] + 0.125}]
}
rect metal1 [expr {$right_x0 + 0.5}] [lindex $stripe_y 0] [expr {$right_x1 - 0.5}] $vdd_bottom

# guard ring to VSS along its lower side, joined to the capacitor's ring
rect mcon   [expr {$res_x - 27.25}] [expr {$res_y - 2.485}] [expr {$res_x + 27.25}] [expr {$res_y - 2.315}]
rect metal1 [expr {$res_x - 27.31}] [expr {$res_y - 2.515}] [expr {$res_x + 27.31}] [expr {$res_y - 2.285}]
rect metal1 [expr {$cap_x - 24.815}] [expr {$cap_y + 5.515}] [expr {$cap_x + 24.815}] [expr {$res_y - 2.285}]

# TRIGGER from the driver spine to the capacitor gate and the resistor end
set trigger_y0 14.3
set trigger_y1 14.6
set bottom_end [lindex $stripe_y 4]
set riser_x0 [expr {$cap_x - 25.45}]
set riser_x1 [expr {$cap_x - 25.15}]
rect metal2 [expr {$trigger_x0 - 0.05}] $trigger_y0 $riser_x1 $trigger_y1
rect metal2 $riser_x0 [expr {$trigger_y0 - 0.05}] $riser_x1 [expr {$bottom_end + 0.35}]
rect metal1 [expr {$riser_x0 - 0.05}] 14.25 [expr {$riser_x1 + 0.05}] $trigger_y1
rect metal1 [expr {$riser_x0 - 0.05}] [expr {$bottom_end - 0.18}] $left_x1 [expr {$bottom_end + 0.18}]
rect via1 [expr {$trigger_x0 + 0.02}] [expr {$trigger_y0 + 0.02}] [expr {$trigger_x1 - 0.02}] [expr {$trigger_y1 - 0.02}]
rect via1 [expr {$riser_x0 + 0.02}] [expr {$trigger_y0 + 0.02}] [expr {$riser_x1 - 0.02}] [expr {$trigger_y1 - 0.02}]
rect via1 [expr {$riser_x0 + 0.02}] [expr {$bottom_end - 0.13}] [expr {$riser_x1 - 0.02}] [expr {$bottom_end + 0.13}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
box [um $sheet_x0] [um $vdd_bottom] [um $sheet_x1] [um $height]
label VDD c metal3
port make
box [um $sheet_x0] 0 [um $sheet_x1] [um $vss_top]
label VSS c metal3
port make

save lna_esd_clamp
# The generators give each device cell a FIXED_BBOX property, which Magic
# writes as a boundary shape (235/4). The DRC of the flattened core reads
# each one as a new boundary of its one flat cell, so none is written.
foreach cell [cellname list children lna_esd_clamp] {
    cellname property $cell FIXED_BBOX {}
}
gds write lna_esd_clamp.gds
quit -noprompt
