# ==============================================================================
# lna_amp.tcl  cascode LNA core layout from the kit generators
# ==============================================================================

load lna_amp -force

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
set finger_w   2.0      ;# every MOS finger but the diode
set gate_l     0.15
set m1_w       420      ;# input device
set m1_rows    5
set m2_w       180      ;# cascode
set m2_rows    3
set m1r_w      14       ;# replica of M1
set m2r_w      6        ;# replica of M2
set ms_w       1.2      ;# cascode gate diode, one finger

set cex_side   7        ;# gate-source MIM
set cf_side    20       ;# feedback MIM
set cd_side    18.6     ;# tank MIM
set crep_side  30       ;# replica decoupling MIM
set ccas_unit  22.5     ;# cascode gate MIM, 2 x 2 units

set rf_l       8.905    ;# res_high_po 1.41 um
set rl_l       1.255    ;# res_high_po 5.73 um
set rb_l       12       ;# res_high_po 0.35 um
set rs_l       42.75    ;# res_high_po 1.41 um
set rcas_l     20.185   ;# res_high_po 1.41 um

set m1_nf  [expr {round($m1_w / $finger_w)}]
set m2_nf  [expr {round($m2_w / $finger_w)}]
set m1r_nf [expr {round($m1r_w / $finger_w)}]
set m2r_nf [expr {round($m2r_w / $finger_w)}]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
set pitch      0.48     ;# finger pitch at L 0.15 with contacts
set m1_pitch   3.6      ;# M1 row to row, two gate contacts deep on each side
set row_pitch  3.2      ;# other rows
set x_main     40.0     ;# left diffusion edge of M1 and M2
set y_main     12.0     ;# centre of the first M1 row
set x_replica  35.3     ;# centre of both replicas
set stripe_w   1.2
set stripe_p   2.56

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc grid {v} { format %.3f [expr {round($v*200.0)/200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# centre of an instance, in um
proc centre {name} {
    select cell $name
    set b [box values]
    select clear
    return [list [expr {([lindex $b 0]+[lindex $b 2])/400.0}] \
                 [expr {([lindex $b 1]+[lindex $b 3])/400.0}]]
}

# generate a device, turn it and move its origin to x y
proc place {name x y turn device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    switch $turn {
        mirror { sideways }
        rotate { clockwise 90 }
    }
    select clear
    lassign [centre $name] cx cy
    select cell $name
    move e [grid [expr {$x-$cx}]]um
    move n [grid [expr {$y-$cy}]]um
    select clear
}

proc nrow {name nf x y} {
    global finger_w gate_l
    place $name $x $y none sky130_fd_pr__nfet_01v8 w $finger_w l $gate_l nf $nf \
        guard 0 topc 1 botc 1
}

proc strips {x nf} {
    global pitch
    set s {}
    for {set k 0} {$k <= $nf} {incr k} { lappend s [expr {$x + ($k - $nf/2.0)*$pitch}] }
    return $s
}

proc fingers {x nf} {
    global pitch
    set f {}
    for {set i 0} {$i < $nf} {incr i} { lappend f [expr {$x + ($i - ($nf-1)/2.0)*$pitch}] }
    return $f
}

# Gate strap between rows. The generator contacts alternate fingers at
# alternate ends, so every finger gets a contact at both ends here and the
# strap joins them in poly, li, metal1 and metal2. Where the strap is tall
# enough each finger end gets a second contact behind the first, because the
# 152 ohm of one poly contact is more than the finger's own share of Rg.
proc ladder {below above ylo yhi xl xr} {
    set all [lsort -real [concat $below $above]]
    set f0  [lindex $all 0]
    set f1  [lindex $all end]
    set h   [expr {$yhi - $ylo}]
    set deep [expr {([llength $below] && [llength $above]) ? $h >= 1.35 : $h >= 0.67}]
    rect poly [expr {$f0-0.165}] $ylo [expr {$f1+0.165}] $yhi
    foreach f $below {
        rect polycont [expr {$f-0.085}] [expr {$ylo+0.08}] [expr {$f+0.085}] [expr {$ylo+0.25}]
        rect viali    [expr {$f-0.085}] [expr {$ylo+0.08}] [expr {$f+0.085}] [expr {$ylo+0.25}]
        if {$deep} {
            rect polycont [expr {$f-0.085}] [expr {$ylo+0.42}] [expr {$f+0.085}] [expr {$ylo+0.59}]
        }
    }
    foreach f $above {
        rect polycont [expr {$f-0.085}] [expr {$yhi-0.25}] [expr {$f+0.085}] [expr {$yhi-0.08}]
        rect viali    [expr {$f-0.085}] [expr {$yhi-0.25}] [expr {$f+0.085}] [expr {$yhi-0.08}]
        if {$deep} {
            rect polycont [expr {$f-0.085}] [expr {$yhi-0.59}] [expr {$f+0.085}] [expr {$yhi-0.42}]
        }
    }
    rect li     [expr {$f0-0.165}] [expr {$ylo+0.08}] [expr {$f1+0.165}] [expr {$yhi-0.08}]
    rect metal1 $xl [expr {$ylo+0.05}] $xr [expr {$yhi-0.05}]
    rect via1   [expr {$xl+0.1}] [expr {$ylo+0.1}] [expr {$xr-0.1}] [expr {$yhi-0.1}]
    rect metal2 $xl [expr {$ylo-0.06}] $xr [expr {$yhi+0.06}]
}

# strap j lies below row j, the last one above the last row
proc strap_span {rows j} {
    if {$j == 0} {
        set y [expr {[lindex $rows 0] - 2.09}]
        return [list $y [expr {$y+0.98}]]
    }
    if {$j == [llength $rows]} {
        set y [expr {[lindex $rows end] + 2.09}]
        return [list [expr {$y-0.98}] $y]
    }
    return [list [expr {[lindex $rows $j-1]+1.11}] [expr {[lindex $rows $j]-1.11}]]
}

# fingers spread over rows, the first rows one longer
proc row_split {nf rows} {
    set split {}
    for {set j 0} {$j < $rows} {incr j} {
        lappend split [expr {$nf/$rows + ($j < $nf % $rows ? 1 : 0)}]
    }
    return $split
}

# rows are aligned on their left diffusion edge
proc row_x {nf} {
    global x_main pitch
    return [expr {$x_main + ($nf*$pitch + 0.29)/2.0}]
}

proc row_fingers {nf} {
    return [fingers [row_x $nf] $nf]
}

# metal1 to metal4 column joining the gate straps
proc trunk {x1 y1 x2 y2} {
    foreach layer {metal1 metal2 metal3 metal4} { rect $layer $x1 $y1 $x2 $y2 }
    foreach via {via1 via2 via3} {
        rect $via [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
    }
}

# Source and drain buses of one row in metal2. Even strips take the lower
# half and odd strips the upper half, or in a shielded row even strips take
# both outer buses and odd strips the middle one, so that the gate straps
# face the outer net only.
proc buses {x nf y {shield 0} {lower_x1 ""} {upper_x1 ""}} {
    set s [strips $x $nf]
    if {$shield} {
        set bands {{-0.9 -0.45} {0.45 0.9}}
        set middle {-0.31 0.31}
    } else {
        set bands {{-0.9 -0.07}}
        set middle {0.07 0.9}
    }
    set k 0
    foreach xs $s {
        set spans [expr {$k % 2 == 0 ? $bands : [list $middle]}]
        foreach span $spans {
            lassign $span y1 y2
            rect metal1 [expr {$xs-0.13}] [expr {$y+$y1}] [expr {$xs+0.13}] [expr {$y+$y2}]
            rect via1   [expr {$xs-0.13}] [expr {$y+$y1+0.05}] [expr {$xs+0.13}] [expr {$y+$y2-0.05}]
        }
        incr k
    }
    set x1 [expr {[lindex $s 0]-0.13}]
    set x2 [expr {[lindex $s end]+0.13}]
    if {$lower_x1 eq ""} { set lower_x1 $x1 }
    if {$upper_x1 eq ""} { set upper_x1 $x1 }
    foreach span $bands {
        lassign $span y1 y2
        rect metal2 $lower_x1 [expr {$y+$y1}] $x2 [expr {$y+$y2}]
    }
    lassign $middle y1 y2
    rect metal2 $upper_x1 [expr {$y+$y1}] $x2 [expr {$y+$y2}]
}

# via2 from a metal3 stripe to one bus of a row
proc tap_bus {x y bus} {
    switch $bus {
        lo  { set span {-0.85 -0.12} }
        hi  { set span {0.12 0.85} }
        slo { set span {-0.85 -0.5} }
        shi { set span {0.5 0.85} }
        mid { set span {-0.26 0.26} }
    }
    lassign $span y1 y2
    rect via2 [expr {$x-0.5}] [expr {$y+$y1}] [expr {$x+0.5}] [expr {$y+$y2}]
}

# substrate tap bar, 0.53 um across, tied up to metal1
proc ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    if {[expr {$x2-$x1}] > [expr {$y2-$y1}]} {
        rect psubdiffcont [expr {$x1+0.12}] [expr {$y1+0.18}] [expr {$x2-0.12}] [expr {$y2-0.18}]
        rect li     [expr {$x1+0.04}] [expr {$y1+0.18}] [expr {$x2-0.04}] [expr {$y2-0.18}]
        rect viali  [expr {$x1+0.2}]  [expr {$y1+0.18}] [expr {$x2-0.2}]  [expr {$y2-0.18}]
        rect metal1 [expr {$x1+0.14}] [expr {$y1+0.12}] [expr {$x2-0.14}] [expr {$y2-0.12}]
    } else {
        rect psubdiffcont [expr {$x1+0.18}] [expr {$y1+0.12}] [expr {$x2-0.18}] [expr {$y2-0.12}]
        rect li     [expr {$x1+0.18}] [expr {$y1+0.04}] [expr {$x2-0.18}] [expr {$y2-0.04}]
        rect viali  [expr {$x1+0.18}] [expr {$y1+0.2}]  [expr {$x2-0.18}] [expr {$y2-0.2}]
        rect metal1 [expr {$x1+0.12}] [expr {$y1+0.14}] [expr {$x2-0.12}] [expr {$y2-0.14}]
    }
}

# via stack on a contact pad, from metal1 up to the named metal
proc stack {x y hw hh top} {
    rect metal1 [expr {$x-$hw}] [expr {$y-$hh-0.05}] [expr {$x+$hw}] [expr {$y+$hh+0.05}]
    rect via1   [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
    set hw [expr {max($hw, 0.2)}]
    rect metal2 [expr {$x-$hw-0.1}] [expr {$y-$hh-0.1}] [expr {$x+$hw+0.1}] [expr {$y+$hh+0.1}]
    if {$top eq "metal2"} return
    rect via2   [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
    rect metal3 [expr {$x-$hw-0.1}] [expr {$y-$hh-0.1}] [expr {$x+$hw+0.1}] [expr {$y+$hh+0.1}]
    if {$top eq "metal3"} return
    rect via3   [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
    rect metal4 [expr {$x-$hw-0.1}] [expr {$y-$hh-0.1}] [expr {$x+$hw+0.1}] [expr {$y+$hh+0.1}]
}

# contact centre of a res_high_po placed at y, measured from its drawn body
proc res_end {y l side} {
    set half [expr {($l-0.16)/2.0 + 1.08}]
    if {$side eq "top"} { return [expr {$y+$half}] }
    return [expr {$y-$half}]
}

# ------------------------------------------------------------------------------
# M1 rows
# ------------------------------------------------------------------------------
set m1_split [row_split $m1_nf $m1_rows]
set m1_y {}
set m1_ends {}
for {set j 0} {$j < $m1_rows} {incr j} {
    set n [lindex $m1_split $j]
    set y [expr {$y_main + $j*$m1_pitch}]
    lappend m1_y $y
    nrow xm1_$j $n [row_x $n] $y
    buses [row_x $n] $n $y 1
    lappend m1_ends [expr {[lindex [strips [row_x $n] $n] end] + 0.13}]
}
set m1_right [tcl::mathfunc::min {*}$m1_ends]
set m1_outer [tcl::mathfunc::max {*}$m1_ends]

# gate straps and the trunk on the feed side
set gate_x1 [expr {$x_main - 2.4}]
set gate_x2 [expr {$x_main - 0.8}]
set m1_lo   [expr {[lindex $m1_y 0] - 2.09}]
set m1_hi   [expr {[lindex $m1_y end] + 2.09}]
for {set j 0} {$j <= $m1_rows} {incr j} {
    lassign [strap_span $m1_y $j] ylo yhi
    set below [expr {$j > 0 ? [row_fingers [lindex $m1_split $j-1]] : {}}]
    set above [expr {$j < $m1_rows ? [row_fingers [lindex $m1_split $j]] : {}}]
    ladder $below $above $ylo $yhi $gate_x1 $m1_outer
}

set gate_y1 [expr {$m1_lo - 0.06}]
set gate_y2 [expr {$m1_hi + 0.06}]
trunk $gate_x1 $gate_y1 $gate_x2 $gate_y2

# ------------------------------------------------------------------------------
# M2 rows above M1, replicas beside the middle rows
# ------------------------------------------------------------------------------
set m2_split [row_split $m2_nf $m2_rows]
set m2_y {}
set m2_ends {}
for {set j 0} {$j < $m2_rows} {incr j} {
    set n [lindex $m2_split $j]
    set y [expr {[lindex $m1_y end] + 6.0 + $j*$row_pitch}]
    lappend m2_y $y
    nrow xm2_$j $n [row_x $n] $y
    buses [row_x $n] $n $y
    lappend m2_ends [expr {[lindex [strips [row_x $n] $n] end] + 0.13}]
}
set m2_right [tcl::mathfunc::min {*}$m2_ends]
set m2_outer [tcl::mathfunc::max {*}$m2_ends]

set m1_mid [expr {$m1_rows / 2}]
set m2_mid [expr {$m2_rows / 2}]
set m1r_y  [lindex $m1_y $m1_mid]
set m2r_y  [lindex $m2_y $m2_mid]
nrow xm1r $m1r_nf $x_replica $m1r_y
nrow xm2r $m2r_nf $x_replica $m2r_y

set ibias_x1 [expr {$x_replica - 3.3}]
set ibias_x2 [expr {$x_replica - 2.5}]
set rrep_x1  $x_replica
set rrep_x2  [expr {$x_replica + 0.8}]
set ring_x1  [expr {$ibias_x1 - 1.4}]
buses $x_replica $m1r_nf $m1r_y 0 [expr {$ring_x1 + 0.14}]
buses $x_replica $m2r_nf $m2r_y 0 "" $ibias_x1

# cascode gate straps, shared with the replica, and the trunk
set vcas_x1     [expr {$m2_outer + 0.6}]
set vcas_x2     [expr {$vcas_x1 + 1.6}]
set m2r_fingers [fingers $x_replica $m2r_nf]
set m2r_left    [expr {[lindex [strips $x_replica $m2r_nf] 0] - 0.13}]
set m2_lo       [expr {[lindex $m2_y 0] - 2.09}]
set m2_hi       [expr {[lindex $m2_y end] + 2.09}]
for {set j 0} {$j <= $m2_rows} {incr j} {
    lassign [strap_span $m2_y $j] ylo yhi
    set below [expr {$j > 0 ? [row_fingers [lindex $m2_split $j-1]] : {}}]
    set above [expr {$j < $m2_rows ? [row_fingers [lindex $m2_split $j]] : {}}]
    set xl $x_main
    if {$j == $m2_mid} {
        set above [concat $m2r_fingers $above]
        set xl $m2r_left
    }
    if {$j == $m2_mid + 1} {
        set below [concat $m2r_fingers $below]
        set xl $m2r_left
    }
    ladder $below $above $ylo $yhi $xl $vcas_x2
}
set vcas_y1 [expr {$m2_lo - 0.06}]
set vcas_y2 [expr {$m2_hi + 0.06}]
trunk $vcas_x1 $vcas_y1 $vcas_x2 $vcas_y2

# replica M1 gate straps, fed from IBIAS on the left
set m1r_fingers [fingers $x_replica $m1r_nf]
set m1r_right   [expr {[lindex [strips $x_replica $m1r_nf] end] + 0.13}]
ladder {} $m1r_fingers [expr {$m1r_y-2.09}] [expr {$m1r_y-1.11}] $ibias_x1 $m1r_right
ladder $m1r_fingers {} [expr {$m1r_y+1.11}] [expr {$m1r_y+2.09}] $ibias_x1 $m1r_right

# ------------------------------------------------------------------------------
# Substrate ring and tap row
# ------------------------------------------------------------------------------
set ring_x2 [expr {max($m1_outer, $vcas_x2) + 1.0}]
set ring_y1 [expr {$m1_lo - 1.03}]
set ring_y2 [expr {$m2_hi + 1.03}]
ptap $ring_x1 $ring_y1 [expr {$ring_x1+0.53}] $ring_y2
ptap [expr {$ring_x2-0.53}] $ring_y1 $ring_x2 $ring_y2
ptap $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1+0.53}]
ptap $ring_x1 [expr {$ring_y2-0.53}] $ring_x2 $ring_y2
set tap_y [expr {($m1_hi + $m2_lo)/2.0 - 0.265}]
ptap $ring_x1 $tap_y $ring_x2 [expr {$tap_y+0.53}]

# replica M1 source to the ring
rect via1 [expr {$ring_x1+0.14}] [expr {$m1r_y-0.85}] [expr {$ring_x1+0.4}] [expr {$m1r_y-0.15}]

# ------------------------------------------------------------------------------
# Metal3 stripes: SOURCE, CASN and DRAIN
# ------------------------------------------------------------------------------
set source_y1 6.4
set source_y2 8.2
set drain_y1  [expr {$ring_y2 + 0.7}]
set drain_y2  [expr {$drain_y1 + 3.0}]
for {set i 0} {1} {incr i} {
    set x [expr {$x_main + $stripe_p/2.0 + $i*$stripe_p}]
    set in_m1 [expr {$x + 0.555 <= $m1_right}]
    set in_m2 [expr {$x + 0.555 <= $m2_right}]
    if {!$in_m1 && !$in_m2} break
    set x1 [expr {$x - $stripe_w/2.0}]
    set x2 [expr {$x + $stripe_w/2.0}]
    if {$i % 2 == 0} {
        if {$in_m1} {
            rect metal3 $x1 $source_y1 $x2 [expr {[lindex $m1_y end] + 0.95}]
            foreach y $m1_y { tap_bus $x $y slo; tap_bus $x $y shi }
        }
        if {$in_m2} {
            rect metal3 $x1 [expr {[lindex $m2_y 0] - 0.1}] $x2 $drain_y2
            foreach y $m2_y { tap_bus $x $y hi }
        }
    } else {
        set y1 [expr {$in_m1 ? [lindex $m1_y 0] - 0.4 : [lindex $m2_y 0] - 1.0}]
        set y2 [expr {$in_m2 ? [lindex $m2_y end] + 0.1 : [lindex $m1_y end] + 1.0}]
        rect metal3 $x1 $y1 $x2 $y2
        if {$in_m1} { foreach y $m1_y { tap_bus $x $y mid } }
        if {$in_m2} { foreach y $m2_y { tap_bus $x $y lo } }
    }
}

# replica link RREP and bias column IBIAS
rect metal3 $rrep_x1 [expr {$m1r_y+0.07}] $rrep_x2 [expr {$m2r_y-0.07}]
rect via2 [expr {$rrep_x1+0.05}] [expr {$m1r_y+0.12}] [expr {$rrep_x2-0.05}] [expr {$m1r_y+0.85}]
rect via2 [expr {$rrep_x1+0.05}] [expr {$m2r_y-0.85}] [expr {$rrep_x2-0.05}] [expr {$m2r_y-0.12}]

set ibias_top [expr {$m2r_y + 3.3}]
rect metal3 $ibias_x1 [expr {$m1r_y-2.15}] $ibias_x2 $ibias_top
foreach y [list [expr {$m1r_y-1.6}] [expr {$m1r_y+1.6}]] {
    rect via2 [expr {$ibias_x1+0.05}] [expr {$y-0.35}] [expr {$ibias_x2-0.05}] [expr {$y+0.35}]
}
rect via2 [expr {$ibias_x1+0.05}] [expr {$m2r_y+0.12}] [expr {$ibias_x2-0.05}] [expr {$m2r_y+0.85}]

# ------------------------------------------------------------------------------
# Gate-source MIM under M1, its bottom plate on the SOURCE bus
# ------------------------------------------------------------------------------
set cex_x [expr {$gate_x1 + $cex_side/2.0 - 0.2}]
set cex_y [expr {$source_y2 - $cex_side/2.0 - 1.2}]
place xcex $cex_x $cex_y none sky130_fd_pr__cap_mim_m3_1 w $cex_side l $cex_side
rect metal3 [expr {$cex_x - $cex_side/2.0 - 0.93}] $source_y1 [expr {$ring_x2 - 0.5}] $source_y2
rect metal4 $gate_x1 [expr {$cex_y + $cex_side/2.0 - 0.8}] $gate_x2 $gate_y2

# ------------------------------------------------------------------------------
# Feedback MIM and bias resistor on the gate side
# ------------------------------------------------------------------------------
set cf_x [expr {$ring_x1 - 5.1 - $cf_side/2.0 - 0.93}]
set cf_y [expr {$gate_y1 + $cf_side/2.0}]
place xcf $cf_x $cf_y none sky130_fd_pr__cap_mim_m3_1 w $cf_side l $cf_side
set cf_strip [expr {$cf_x + $cf_side/2.0 + 0.43}]
set link_y1  [expr {$gate_y1 + 2.0}]
rect metal4 $cf_strip $link_y1 $gate_x2 [expr {$link_y1 + 1.6}]

set rb_x [expr {$ring_x1 - 2.3}]
set rb_y [expr {$link_y1 + 1.6 + 1.4 + ($rb_l-0.16)/2.0 + 1.08}]
place xrb $rb_x $rb_y none sky130_fd_pr__res_high_po_0p35 l $rb_l guard 1 \
    viagl 100 viagr 100
set rb_lo [res_end $rb_y $rb_l bot]
set rb_hi [res_end $rb_y $rb_l top]
stack $rb_x $rb_lo 0.13 0.5 metal4
rect metal4 [expr {$rb_x-0.4}] $link_y1 [expr {$rb_x+0.4}] $rb_lo
stack $rb_x $rb_hi 0.13 0.5 metal4

# IBIAS bar to the replica decoupling MIM
set ibias_bar_y1 [expr {$ibias_top - 1.6}]
rect via3 [expr {$ibias_x1+0.05}] [expr {$ibias_bar_y1+0.1}] [expr {$ibias_x2-0.05}] [expr {$ibias_top-0.1}]
rect metal4 [expr {$rb_x-0.4}] $rb_hi [expr {$rb_x+0.4}] $ibias_top

set crep_x [expr {$cf_x - $cf_side/2.0 - 0.93 - 1.6 - $crep_side/2.0 - 0.93}]
set crep_y [expr {$ibias_top - $crep_side/2.0 + 0.4}]
place xcrep $crep_x $crep_y mirror sky130_fd_pr__cap_mim_m3_1 w $crep_side l $crep_side
rect metal4 [expr {$crep_x + $crep_side/2.0 - 2.0}] $ibias_bar_y1 $ibias_x2 $ibias_top

# ------------------------------------------------------------------------------
# Feedback resistor from DRAIN down to the feedback MIM
# ------------------------------------------------------------------------------
# The FB end keeps 1.34 um of MIM spacing above the feedback MIM.
set rf_x [expr {$cf_x}]
set rf_y [expr {$cf_y + $cf_side/2.0 + 2.05 + ($rf_l-0.16)/2.0 + 1.08}]
place xrf $rf_x $rf_y none sky130_fd_pr__res_high_po_1p41 l $rf_l guard 1 \
    viagl 100 viagr 100
set rf_lo [res_end $rf_y $rf_l bot]
set rf_hi [res_end $rf_y $rf_l top]
stack $rf_x $rf_lo 0.5 0.5 metal4
rect metal4 [expr {$rf_x-0.6}] [expr {$cf_y + $cf_side/2.0 - 1.0}] [expr {$rf_x+0.6}] $rf_lo
stack $rf_x $rf_hi 0.5 0.5 metal3
rect metal3 [expr {$rf_x-0.6}] [expr {min($rf_hi, $drain_y1)}] [expr {$rf_x+0.6}] [expr {max($rf_hi, $drain_y2)}]

# ------------------------------------------------------------------------------
# DRAIN bus, tank MIM and load resistor
# ------------------------------------------------------------------------------
set drain_x1 [expr {$rf_x - 0.8}]
set drain_x2 [expr {$ring_x2 + 1.5}]
rect metal3 $drain_x1 $drain_y1 $drain_x2 $drain_y2

set cd_x [expr {$x_main + $cd_side/2.0 - 4.0}]
set cd_y [expr {$drain_y2 + 1.4 + $cd_side/2.0 + 0.2}]
place xcd $cd_x $cd_y none sky130_fd_pr__cap_mim_m3_1 w $cd_side l $cd_side
set cd_bottom [expr {$cd_y - $cd_side/2.0}]
rect metal4 [expr {$cd_x - 8.0}] [expr {$drain_y1 + 0.2}] [expr {$cd_x + 5.0}] [expr {$cd_bottom + 0.6}]
rect via3   [expr {$cd_x - 7.9}] [expr {$drain_y1 + 0.3}] [expr {$cd_x + 4.9}] [expr {$drain_y2 - 0.2}]
set vdd_x1 [expr {$cd_x + $cd_side/2.0 + 0.43}]
set vdd_x2 [expr {$vdd_x1 + 2.0}]
rect metal3 [expr {$vdd_x1 - 0.2}] [expr {$cd_bottom + 2.0}] $vdd_x2 [expr {$cd_y + $cd_side/2.0 - 2.0}]

set rl_x [expr {$vdd_x2 + 1.0 + 3.7}]
set rl_y [expr {$drain_y2 + 1.0 + 3.6}]
place xrl $rl_x $rl_y none sky130_fd_pr__res_high_po_5p73 l $rl_l guard 1 \
    viagl 100 viagr 100
set rl_lo [res_end $rl_y $rl_l bot]
set rl_hi [res_end $rl_y $rl_l top]
stack $rl_x $rl_lo 2.5 0.5 metal3
rect metal3 [expr {$rl_x-2.6}] $drain_y1 [expr {$rl_x-1.0}] $rl_lo
stack $rl_x $rl_hi 2.5 0.5 metal3
rect metal3 [expr {$vdd_x1 - 0.2}] [expr {$rl_hi-0.6}] [expr {$rl_x+2.6}] [expr {$rl_hi+0.6}]

# ------------------------------------------------------------------------------
# Cascode gate: Cb array, Rb, RS and the diode
# ------------------------------------------------------------------------------
set ccas_half [expr {$ccas_unit + 1.86 + 0.6}]
set ccas_x [expr {$ring_x2 + 3.0 + $ccas_half}]
set ccas_y [expr {$vcas_y1 + 1.5 - $ccas_unit/2.0 - 1.0}]
place xccas $ccas_x $ccas_y none sky130_fd_pr__cap_mim_m3_1 w $ccas_unit l $ccas_unit nx 2 ny 2
rect metal3 [expr {$ccas_x - $ccas_half}] [expr {$ccas_y - $ccas_half + 1.46}] \
    [expr {$ccas_x + $ccas_half}] [expr {$ccas_y + $ccas_half - 1.46}]
rect metal4 $vcas_x1 [expr {$vcas_y1 + 1.0}] [expr {$ccas_x - $ccas_half + 1.0}] [expr {$vcas_y1 + 2.6}]

# column joins of the Cb top plates, over the array
set strip_dx [expr {$ccas_unit/2.0 + 1.53 + 0.73}]
set join_y1  [expr {$ccas_y + $ccas_unit + 2.2}]
set join_y2  [expr {$join_y1 + 1.2}]
foreach x [list [expr {$ccas_x - $strip_dx}] [expr {$ccas_x + $ccas_unit + 3.06 - $strip_dx}]] {
    rect metal4 [expr {$x-0.26}] [expr {$ccas_y + $ccas_unit + 1.5}] [expr {$x+0.26}] $join_y2
}

# Cb bottom plates to VSS on the left edge, clear of the MIM layer
set ccas_left  [expr {$ccas_x - $ccas_unit - 2.46}]
set ccas_floor [expr {$ccas_y - $ccas_unit - 1.0}]
rect metal3 [expr {$ccas_left - 1.9}] [expr {$ccas_floor + 2.0}] [expr {$ccas_left + 0.2}] [expr {$ccas_floor + 5.0}]
rect via1   [expr {$ccas_left - 1.8}] [expr {$ccas_floor + 2.1}] [expr {$ccas_left - 0.8}] [expr {$ccas_floor + 4.9}]
rect via2   [expr {$ccas_left - 1.8}] [expr {$ccas_floor + 2.1}] [expr {$ccas_left - 0.8}] [expr {$ccas_floor + 4.9}]
rect metal2 [expr {$ccas_left - 1.9}] [expr {$ccas_floor + 2.0}] [expr {$ccas_left - 0.7}] [expr {$ccas_floor + 5.0}]

# RS under the array, turned on its side, and the diode beside it
set rs_y   [expr {$ccas_floor - 2.1}]
set rs_x   [expr {$ccas_left + 2.0 + ($rs_l-0.16)/2.0 + 2.99}]
place xrs $rs_x $rs_y rotate sky130_fd_pr__res_high_po_1p41 l $rs_l guard 1 \
    viagl 100 viagr 100
set rs_lo [res_end $rs_x $rs_l bot]
set rs_hi [res_end $rs_x $rs_l top]
rect via1   [expr {$rs_lo-0.5}] [expr {$rs_y-0.5}] [expr {$rs_lo+0.5}] [expr {$rs_y+0.5}]
rect metal2 [expr {$ccas_left - 1.9}] [expr {$rs_y-0.6}] [expr {$rs_lo+0.6}] [expr {$rs_y+0.6}]
rect via1   [expr {$ccas_left - 1.8}] [expr {$rs_y-0.5}] [expr {$ccas_left - 0.8}] [expr {$rs_y+0.5}]
rect metal1 [expr {$ccas_left - 1.9}] [expr {$rs_y-0.6}] [expr {$ccas_left - 0.7}] [expr {$ccas_floor + 5.0}]

set ms_x [expr {max($ccas_x + $ccas_unit + 2.46, $rs_x + ($rs_l-0.16)/2.0 + 2.99) + 3.0}]
set ms_y $rs_y
place xms $ms_x $ms_y none sky130_fd_pr__nfet_01v8 w $ms_w l $gate_l nf 1 \
    guard 1 topc 1 botc 1 viagl 100 viagr 100
# The right strip is tied to the top gate pad in li. Both gate pads are
# grown to the metal1 minimum area.
set ms_h [expr {$ms_w/2.0}]
rect li     [expr {$ms_x+0.135}] [expr {$ms_y+$ms_h-0.2}] [expr {$ms_x+0.305}] [expr {$ms_y+$ms_h+0.36}]
rect metal1 [expr {$ms_x-0.145}] [expr {$ms_y+$ms_h+0.16}] [expr {$ms_x+0.145}] [expr {$ms_y+$ms_h+0.48}]
rect metal1 [expr {$ms_x-0.145}] [expr {$ms_y-$ms_h-0.48}] [expr {$ms_x+0.145}] [expr {$ms_y-$ms_h-0.16}]
rect metal1 [expr {$ms_x-0.35}] [expr {$ms_y-$ms_h+0.05}] [expr {$ms_x-0.09}] [expr {$ms_y+$ms_h-0.05}]
rect via1   [expr {$ms_x-0.35}] [expr {$ms_y-$ms_h+0.1}] [expr {$ms_x-0.09}] [expr {$ms_y+$ms_h-0.1}]
rect metal2 [expr {$rs_hi-0.6}] [expr {$ms_y-$ms_h+0.05}] [expr {$ms_x-0.09}] [expr {$ms_y+$ms_h-0.05}]
rect via1   [expr {$rs_hi-0.5}] [expr {$rs_y-0.5}] [expr {$rs_hi+0.5}] [expr {$rs_y+0.5}]
rect metal2 [expr {$rs_hi-0.6}] [expr {$rs_y-0.6}] [expr {$rs_hi+0.6}] [expr {$rs_y+0.6}]

# Rb from ICAS up to the top plate joins
set rcas_x [expr {$ms_x}]
set rcas_y [expr {$ms_y + 5.5 + ($rcas_l-0.16)/2.0 + 1.08}]
place xrcas $rcas_x $rcas_y none sky130_fd_pr__res_high_po_1p41 l $rcas_l guard 1 \
    viagl 100 viagr 100
set rcas_lo [res_end $rcas_y $rcas_l bot]
set rcas_hi [res_end $rcas_y $rcas_l top]
rect metal1 [expr {$ms_x+0.09}] [expr {$ms_y-$ms_h+0.05}] [expr {$ms_x+0.35}] [expr {$ms_y+$ms_h-0.05}]
rect via1   [expr {$ms_x+0.09}] [expr {$ms_y-$ms_h+0.1}] [expr {$ms_x+0.35}] [expr {$ms_y+$ms_h-0.1}]
rect metal2 [expr {$ms_x+0.09}] [expr {$ms_y-$ms_h+0.05}] [expr {$ms_x+0.6}] [expr {$rcas_lo+0.6}]
rect via1   [expr {$rcas_x-0.5}] [expr {$rcas_lo-0.5}] [expr {$rcas_x+0.5}] [expr {$rcas_lo+0.5}]
rect metal2 [expr {$rcas_x-0.6}] [expr {$rcas_lo-0.6}] [expr {$rcas_x+0.6}] [expr {$rcas_lo+0.6}]
stack $rcas_x $rcas_hi 0.5 0.5 metal4
rect metal4 [expr {$rcas_x-0.6}] $rcas_hi [expr {$rcas_x+0.6}] $join_y2
rect metal4 [expr {$ccas_x - $strip_dx - 0.26}] $join_y1 [expr {$rcas_x+0.6}] $join_y2

# ------------------------------------------------------------------------------
# VSS
# ------------------------------------------------------------------------------
set vss_y1 5.0
set vss_y2 6.4
set vss_x1 [expr {$crep_x - $crep_side/2.0}]
rect metal1 $vss_x1 $vss_y1 [expr {$ccas_left - 0.7}] $vss_y2
rect metal1 $ring_x1 $vss_y1 [expr {$ring_x1+0.53}] [expr {$ring_y1+0.53}]
rect metal1 [expr {$ring_x2-0.53}] $vss_y1 $ring_x2 [expr {$ring_y1+0.53}]
rect metal1 [expr {$ccas_left - 1.9}] $vss_y1 [expr {$ccas_left - 0.7}] $vss_y2
# Cb bottom plates and the foot of RS join the bar in metal, not only
# through the substrate taps.
rect metal1 [expr {$ccas_left - 1.9}] [expr {$ccas_floor + 4.9}] [expr {$ccas_left - 0.7}] [expr {$vss_y1 + 0.1}]

# replica MIM bottom plate
rect metal3 [expr {$crep_x - 4.0}] $vss_y1 [expr {$crep_x + 2.0}] [expr {$crep_y - $crep_side/2.0}]
rect via1   [expr {$crep_x - 3.9}] [expr {$vss_y1+0.1}] [expr {$crep_x + 1.9}] [expr {$vss_y2-0.1}]
rect via2   [expr {$crep_x - 3.9}] [expr {$vss_y1+0.1}] [expr {$crep_x + 1.9}] [expr {$vss_y2-0.1}]
rect metal2 [expr {$crep_x - 4.0}] $vss_y1 [expr {$crep_x + 2.0}] $vss_y2

# Cb, RS and the diode stand on a substrate island of their own (isosub,
# 81/53) that reaches VSS only through the strap above. Their rings would
# otherwise join the bar through the substrate, and LVS could not see the
# strap missing.
rect isosub [expr {$ring_x2 + 0.5}] [expr {$rs_y - 1.55}] [expr {$rcas_x + 1.4}] [expr {$ccas_y + $ccas_half}]

# resistor rings
rect metal1 [expr {$rb_x+0.6}] [expr {$rb_y-0.3}] [expr {$ring_x1+0.3}] [expr {$rb_y+0.3}]
set rf_floor [expr {$rf_lo-1.76}]
rect metal1 [expr {$rf_x+1.2}] [expr {$rf_floor+0.15}] [expr {$rb_x-0.7}] [expr {$rf_floor+0.55}]
rect metal1 [expr {$rl_x-3.545}] [expr {$ring_y2-0.4}] [expr {$rl_x-3.23}] $rl_y
rect metal1 [expr {$ring_x2-0.53}] [expr {$ring_y2-0.4}] [expr {$rl_x-3.23}] $ring_y2
rect metal1 [expr {$ms_x-1.385}] [expr {$ms_y-0.3}] [expr {$ms_x-1.16}] $rcas_y
rect metal1 [expr {$ms_x-1.385}] [expr {$ms_y-0.3}] [expr {$ms_x-0.8}] [expr {$ms_y+0.3}]
rect metal1 [expr {$ccas_left - 1.9}] [expr {$rs_y+1.16}] [expr {$ms_x-1.16}] [expr {$rs_y+1.38}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}
pin GATE   metal4 [expr {$cf_strip+1.0}] $link_y1 [expr {$cf_strip+2.0}] [expr {$link_y1+1.6}]
pin SOURCE metal3 [expr {$ring_x2-2.0}] $source_y1 [expr {$ring_x2-1.0}] $source_y2
pin DRAIN  metal3 [expr {$drain_x2-1.2}] $drain_y1 [expr {$drain_x2-0.2}] $drain_y2
pin IBIAS  metal3 $ibias_x1 [expr {$ibias_top-1.0}] $ibias_x2 $ibias_top
pin ICAS   metal2 [expr {$ms_x+0.09}] [expr {$rcas_lo-2.0}] [expr {$ms_x+0.6}] [expr {$rcas_lo-1.0}]
pin VDD    metal3 $vdd_x1 [expr {$cd_y-1.0}] $vdd_x2 [expr {$cd_y+1.0}]
pin VSS    metal1 $vss_x1 $vss_y1 [expr {$vss_x1+2.0}] $vss_y2

select top cell
# The generators give each device cell a FIXED_BBOX property, which Magic
# writes as a boundary shape (235/4). The DRC of the flattened core reads
# each one as a new boundary of its one flat cell, so none is written.
foreach cell [cellname list children lna_amp] {
    cellname property $cell FIXED_BBOX {}
}
gds write lna_amp.gds
quit -noprompt
