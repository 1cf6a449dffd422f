# ==============================================================================
# lna_core.tcl  drawn core: the eight leaves placed and wired
# ==============================================================================

load lna_core -force
units microns
snap internal
drc off

foreach leaf {lna_amp lna_buffer lna_trim_dac lna_esd_diodes lna_esd_clamp lna_decap lna_mode lna_lowgain} {
    gds read ../../gds/$leaf.gds
}
load lna_core

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc unpaint {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    erase $layer
}

# A via area with its two metals, the metals 0.1 um larger all round
proc via_area {cut lower upper x1 y1 x2 y2} {
    rect $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $cut $x1 $y1 $x2 $y2
}

# getcell orientations (v mirrors y, 90 turns clockwise, 270 turns
# anticlockwise, 90v swaps x and y)
proc turned {orient x y} {
    switch $orient {
        0   { return [list $x $y] }
        v   { return [list $x [expr {-$y}]] }
        90  { return [list $y [expr {-$x}]] }
        90v { return [list $y $x] }
        270 { return [list [expr {-$y}] $x] }
    }
}

# leaf with its own origin at (x, y)
proc place_leaf {name cell orient x y} {
    global placed
    box 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    identify $name
    select clear
    set placed($name) [list $cell $orient $x $y]
}

# leaf box in core coordinates
proc to_core {name x1 y1 x2 y2} {
    global placed
    lassign $placed($name) cell orient x y
    lassign [turned $orient $x1 $y1] ax ay
    lassign [turned $orient $x2 $y2] bx by
    return [list [expr {$x + min($ax, $bx)}] [expr {$y + min($ay, $by)}] \
                 [expr {$x + max($ax, $bx)}] [expr {$y + max($ay, $by)}]]
}

# port label box of a leaf
proc leaf_pin {name label} {
    global placed
    set cell [lindex $placed($name) 0]
    load $cell
    box 0 0 0 0
    findlabel $label
    set local [box values]
    load lna_core
    if {$local eq {0 0 0 0}} {
        error "$cell has no label $label"
    }
    return [to_core $name {*}$local]
}

# cell outline of a leaf
proc leaf_outline {name} {
    global placed
    set cell [lindex $placed($name) 0]
    load $cell
    select top cell
    set local [box values]
    select clear
    load lna_core
    return [to_core $name {*}$local]
}

# bounding box of one layer of a leaf
proc leaf_layer {name layer} {
    global placed
    set cell [lindex $placed($name) 0]
    load $cell
    select top cell
    select area $layer
    set local [select bbox]
    select clear
    box 0 0 0 0
    load lna_core
    if {$local eq {0 0 0 0}} {
        error "$cell has no $layer"
    }
    return [to_core $name {*}$local]
}

# The port shape is painted in the core itself, over the leaf's metal, so
# that the label lies on a drawn shape of the top cell.
proc core_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# The buffer is mirrored in y over the amplifier's cascode gate MIMs, so
# that its IN lies beside DRAIN. The DAC lies under the amplifier with its
# output columns facing up. The clamp stands with its shunt at the bottom,
# where the supply enters, with the protection junctions under its two
# metal3 sheets, the nfet under VSS and the pfet under VDD.
place_leaf xamp   lna_amp        0    29.82  66.92
place_leaf xbuf   lna_buffer     v    96.82 175.52
place_leaf xdac   lna_trim_dac   90   47.82  48.52
place_leaf xclamp lna_esd_clamp  90v 151.40  15.20
place_leaf xesd   lna_esd_diodes 0   157.30   7.225

# The decoupling stands right of the clamp and the buffer with its VDD rail
# facing the clamp's VDD sheet.
place_leaf xdecap lna_decap      270 253.12   0.00

# The mode leaf lies 2 um under the DAC, its right edge short of the DAC's
# IREF pin. It is mirrored in y, so that its VSS rail faces the DAC and LG
# leaves at its top edge, and the core grows below y 0.
place_leaf xmode  lna_mode       v    93.50   5.42

# The low-gain leaf stands over the amplifier, mirrored in y, so that its
# GATE and DRAIN pins face the amplifier's from 4 um above its top edge.
place_leaf xlow   lna_lowgain    v    30.00 208.80

# ------------------------------------------------------------------------------
# Substrate islands
# ------------------------------------------------------------------------------
# Every leaf but the clamp stands on an isosub island (81/53) of its own, so
# that its VSS reaches the clamp's through the core's metal alone. Magic's
# extraction would otherwise join the leaves' VSS through their substrate
# taps, and LVS could not see a missing cut or strap. The amplifier's island
# stops 1 um short of the buffer's, which overlaps its outline, and of the
# island that the amplifier draws under Cb.
lassign [leaf_outline xamp]      amp_x1 amp_y1 amp_x2 amp_y2
lassign [leaf_outline xbuf]      buf_x1 buf_y1 buf_x2 buf_y2
lassign [leaf_layer xamp isosub] cb_x1 cb_y1 cb_x2 cb_y2
rect    isosub $amp_x1 $amp_y1 $amp_x2 $amp_y2
unpaint isosub [expr {$buf_x1 - 1.0}] [expr {$buf_y1 - 1.0}] $buf_x2 $buf_y2
unpaint isosub [expr {$cb_x1 - 1.0}] [expr {$cb_y1 - 1.0}] [expr {$cb_x2 + 1.0}] [expr {$cb_y2 + 1.0}]
foreach name {xbuf xdac xesd xdecap xmode xlow} {
    rect isosub {*}[leaf_outline $name]
}

# ------------------------------------------------------------------------------
# DRAIN to IN
# ------------------------------------------------------------------------------
# IN is metal1 under the buffer's own metal2, so the link drops to metal1
# just outside the buffer. It lands on the load resistor's DRAIN contact
# stack, 1.3 um right of the DRAIN pin and 0.3 um under the resistor's VDD
# stack, and leaves the gap between pin and stack to the VDD strap.
lassign [leaf_pin xamp DRAIN] drain_x1 drain_y1 drain_x2 drain_y2
lassign [leaf_pin xbuf IN]    in_x1 in_y1 in_x2 in_y2
lassign [leaf_pin xamp VDD]   vdd_x1 vdd_y1 vdd_x2 vdd_y2

set link_x1 [expr {$drain_x2 + 1.3}]
set link_y2 [expr {$drain_y2 + 5.33}]
set stack_x1 [expr {$in_x1 - 1.45}]
set stack_x2 [expr {$in_x1 + 0.15}]
rect metal3 $link_x1 [expr {$in_y1 - 0.52}] [expr {$in_x1 + 0.1}] $link_y2
rect metal1 $stack_x1 $in_y1 [expr {$in_x1 + 0.3}] $in_y2
via_area via1 metal1 metal2 [expr {$stack_x1 + 0.15}] [expr {$in_y1 + 0.2}] [expr {$stack_x2 - 0.1}] [expr {$in_y2 - 0.2}]
via_area via2 metal2 metal3 [expr {$stack_x1 + 0.15}] [expr {$in_y1 + 0.2}] [expr {$stack_x2 - 0.1}] [expr {$link_y2 - 0.15}]

# ------------------------------------------------------------------------------
# VDD
# ------------------------------------------------------------------------------
# metal4 from the clamp's VDD rail over the buffer's VSS bar to the buffer's
# VDD bar, and on to the amplifier's VDD pin. It crosses the amplifier's
# DRAIN feed to its load resistor, so it is kept 0.6 um wide there.
lassign [leaf_pin xbuf VDD]      bvdd_x1 bvdd_y1 bvdd_x2 bvdd_y2
lassign [leaf_pin xclamp VDD]    cvdd_x1 cvdd_y1 cvdd_x2 cvdd_y2
lassign [leaf_outline xclamp]    clamp_x1 clamp_y1 clamp_x2 clamp_y2

rect metal4 $vdd_x1 [expr {$bvdd_y1 + 0.4}] $vdd_x2 $vdd_y2
via_area via3 metal3 metal4 [expr {$vdd_x1 + 0.6}] [expr {$bvdd_y1 + 3.4}] [expr {$vdd_x2 - 0.1}] [expr {$vdd_y2 - 0.1}]
rect metal4 $vdd_x1 [expr {$bvdd_y1 + 0.4}] $bvdd_x1 [expr {$bvdd_y1 + 1.0}]
rect metal4 $bvdd_x1 $bvdd_y1 $cvdd_x2 [expr {$bvdd_y1 + 1.8}]
rect via3 [expr {$bvdd_x1 + 0.1}] [expr {$bvdd_y1 + 0.1}] [expr {$bvdd_x2 - 0.1}] [expr {$bvdd_y1 + 1.7}]
rect metal4 [expr {$bvdd_x2 + 0.2}] [expr {$bvdd_y1 - 0.3}] $cvdd_x2 [expr {$bvdd_y1 + 6.4}]
rect metal4 $cvdd_x1 [expr {$clamp_y2 - 6.0}] $cvdd_x2 $bvdd_y1
rect via3 [expr {$cvdd_x1 + 0.1}] [expr {$clamp_y2 - 5.9}] [expr {$cvdd_x2 - 0.1}] [expr {$clamp_y2 - 0.1}]

# ------------------------------------------------------------------------------
# VSS
# ------------------------------------------------------------------------------
# The clamp's VSS rail runs straight into the buffer's VSS bar. A metal3 rail
# between the amplifier and the DAC joins the clamp to the amplifier's VSS
# bar and replica MIM plate, and to the DAC's VSS.
lassign [leaf_pin xbuf VSS]       bvss_x1 bvss_y1 bvss_x2 bvss_y2
lassign [leaf_pin xclamp VSS]     cvss_x1 cvss_y1 cvss_x2 cvss_y2
lassign [leaf_pin xamp VSS]       avss_x1 avss_y1 avss_x2 avss_y2
lassign [leaf_outline xdac]       dac_x1 dac_y1 dac_x2 dac_y2

foreach layer {metal2 metal3} {
    rect $layer $cvss_x1 [expr {$clamp_y2 - 1.0}] $cvss_x2 [expr {$bvss_y1 + 1.0}]
}

set rail_y1 [expr {$dac_y2 + 0.3}]
set rail_y2 [expr {$amp_y1 - 0.1}]
rect metal3 $avss_x1 $rail_y1 $cvss_x2 $rail_y2
rect metal3 $avss_x1 $rail_y1 [expr {$avss_x1 + 6.0}] $avss_y2
via_area via1 metal1 metal2 [expr {$avss_x1 + 0.1}] [expr {$avss_y1 + 0.15}] [expr {$avss_x2 - 0.1}] [expr {$avss_y2 - 0.15}]
rect via2 [expr {$avss_x1 + 0.1}] [expr {$avss_y1 + 0.15}] [expr {$avss_x2 - 0.1}] [expr {$avss_y2 - 0.15}]

lassign [leaf_pin xdac VSS] dvss_x1 dvss_y1 dvss_x2 dvss_y2
set strap_x1 [expr {$dac_x1 - 3.3}]
set strap_x2 [expr {$dac_x1 - 1.7}]
rect metal1 $strap_x1 [expr {$dvss_y1 - 0.1}] $dvss_x2 [expr {$dvss_y2 + 0.5}]
via_area via1 metal1 metal2 [expr {$strap_x1 + 0.1}] $dvss_y1 [expr {$strap_x2 - 0.1}] [expr {$dvss_y2 + 0.4}]
rect via2 [expr {$strap_x1 + 0.1}] $dvss_y1 [expr {$strap_x2 - 0.1}] [expr {$dvss_y2 + 0.4}]
rect metal3 $strap_x1 [expr {$dvss_y1 - 0.1}] $strap_x2 $rail_y2

# ------------------------------------------------------------------------------
# Protection junctions to the clamp sheets
# ------------------------------------------------------------------------------
# The junctions' metal3 collectors run up into the clamp's metal3 sheets and
# rails over their whole width, 0.5 um into the sheets.
lassign [leaf_pin xesd VSS] evss_x1 evss_y1 evss_x2 evss_y2
lassign [leaf_pin xesd VDD] evdd_x1 evdd_y1 evdd_x2 evdd_y2
set sheet_y [expr {$clamp_y1 + 1.1}]
rect metal3 $cvss_x1 $evss_y1 [expr {$cvss_x1 + 12.1}] $sheet_y
rect metal3 [expr {$cvdd_x2 - 12.1}] $evdd_y1 $cvdd_x2 $sheet_y

# ------------------------------------------------------------------------------
# Decoupling to the supply entries
# ------------------------------------------------------------------------------
# VDD joins the clamp's VDD sheet over its whole length on metal3, under the
# IBUF route. VSS comes back from the far rail on a metal5 sheet that covers
# the decoupling and runs over the clamp, with via4 along the whole rail, and
# drops to the clamp's VSS sheet where the clamp has no metal4, between the
# junctions and the IBUF route.
lassign [leaf_pin xdecap VDD] pvdd_x1 pvdd_y1 pvdd_x2 pvdd_y2
lassign [leaf_pin xdecap VSS] pvss_x1 pvss_y1 pvss_x2 pvss_y2
lassign [leaf_outline xdecap] decap_x1 decap_y1 decap_x2 decap_y2
rect metal3 [expr {$cvdd_x2 - 0.5}] $clamp_y1 [expr {$pvdd_x1 + 0.5}] [expr {$buf_y1 - 0.6}]

set sheet_y1 [expr {$clamp_y1 + 0.8}]
set sheet_y2 50.0
rect metal4 [expr {$cvss_x1 + 0.1}] $sheet_y1 [expr {$cvdd_x1 - 3.0}] $sheet_y2
rect via3   [expr {$cvss_x1 + 0.2}] [expr {$sheet_y1 + 0.1}] [expr {$cvss_x2 - 0.2}] [expr {$sheet_y2 - 0.1}]
rect via4   [expr {$cvss_x1 + 0.5}] [expr {$sheet_y1 + 0.5}] [expr {$cvdd_x1 - 3.5}] [expr {$sheet_y2 - 0.5}]
rect via4   [expr {$pvss_x1 + 0.5}] [expr {$decap_y1 + 0.5}] [expr {$pvss_x2 - 0.5}] [expr {$decap_y2 - 0.5}]
rect metal5 [expr {$cvss_x1 + 0.1}] $sheet_y1 $pvss_x2 $sheet_y2
rect metal5 $decap_x1 $decap_y1 $pvss_x2 $decap_y2

# ------------------------------------------------------------------------------
# Bias currents
# ------------------------------------------------------------------------------
# The DAC columns run the full length of the turned DAC, so ICORE is taken
# under the amplifier's IBIAS column, ICAS under its ICAS pin, and IBUF and
# the DAC's VDD at the far end, 0.4 um inside the cell.
lassign [leaf_pin xdac ICORE] icore_x1 icore_y1 icore_x2 icore_y2
lassign [leaf_pin xdac ICAS]  icas_x1 icas_y1 icas_x2 icas_y2
lassign [leaf_pin xdac IBUF]  ibuf_x1 ibuf_y1 ibuf_x2 ibuf_y2
lassign [leaf_pin xdac VDD]   dvdd_x1 dvdd_y1 dvdd_x2 dvdd_y2
lassign [leaf_pin xamp IBIAS] ibias_x1 ibias_y1 ibias_x2 ibias_y2
lassign [leaf_pin xamp ICAS]  acas_x1 acas_y1 acas_x2 acas_y2
lassign [leaf_pin xbuf IBIAS] bias_x1 bias_y1 bias_x2 bias_y2
set end_x2 [expr {$dac_x2 - 0.4}]
set end_x1 [expr {$end_x2 - 0.9}]

# ICORE down the IBIAS column and across the VSS rail
rect metal3 $ibias_x1 [expr {$rail_y2 + 0.4}] $ibias_x2 $ibias_y2
rect metal4 $ibias_x1 $icore_y1 $ibias_x2 [expr {$rail_y2 + 1.4}]
rect via3 [expr {$ibias_x1 + 0.1}] [expr {$rail_y2 + 0.5}] [expr {$ibias_x2 - 0.1}] [expr {$rail_y2 + 1.3}]
rect via3 [expr {$ibias_x1 + 0.1}] [expr {$icore_y1 + 0.1}] [expr {$ibias_x2 - 0.1}] [expr {$icore_y2 - 0.1}]

# ICAS up to its pin
set cas_x1 [expr {$acas_x2 - 1.0}]
rect metal4 $cas_x1 $icas_y1 $acas_x2 $acas_y2
rect via3 [expr {$cas_x1 + 0.1}] [expr {$icas_y1 + 0.1}] [expr {$acas_x2 - 0.1}] [expr {$icas_y2 - 0.1}]
rect metal3 $cas_x1 $acas_y1 $acas_x2 $acas_y2
rect via2 [expr {$acas_x1 + 0.115}] [expr {$acas_y1 + 0.2}] [expr {$acas_x2 - 0.115}] [expr {$acas_y2 - 0.2}]
rect via3 [expr {$cas_x1 + 0.1}] [expr {$acas_y1 + 0.1}] [expr {$acas_x2 - 0.1}] [expr {$acas_y2 - 0.1}]

# DAC VDD over the clamp's VSS rail
rect metal4 [expr {$end_x1 - 0.1}] $dvdd_y1 $cvdd_x2 $dvdd_y2
rect via3 $end_x1 [expr {$dvdd_y1 + 0.1}] $end_x2 [expr {$dvdd_y2 - 0.1}]
rect via3 [expr {$cvdd_x1 + 0.1}] [expr {$dvdd_y1 + 0.1}] [expr {$cvdd_x2 - 0.1}] [expr {$dvdd_y2 - 0.1}]

# IBUF over the clamp and up the buffer's right edge
set riser_x1 [expr {$bias_x2 + 0.7}]
set riser_x2 [expr {$bias_x2 + 2.5}]
rect metal4 [expr {$end_x1 - 0.1}] [expr {$ibuf_y1 - 0.2}] $riser_x2 [expr {$ibuf_y2 + 0.2}]
rect via3 $end_x1 [expr {$ibuf_y1 + 0.1}] $end_x2 [expr {$ibuf_y2 - 0.1}]
rect metal4 $riser_x1 [expr {$ibuf_y1 - 0.2}] $riser_x2 [expr {$bias_y2 + 0.2}]
rect metal2 $bias_x1 [expr {$bias_y1 - 0.2}] $riser_x2 [expr {$bias_y2 + 0.2}]
rect metal3 $riser_x1 [expr {$bias_y1 - 0.2}] $riser_x2 [expr {$bias_y2 + 0.2}]
rect via2 [expr {$riser_x1 + 0.3}] [expr {$bias_y1 - 0.1}] [expr {$riser_x2 - 0.1}] [expr {$bias_y2 + 0.1}]
rect via3 [expr {$riser_x1 + 0.3}] [expr {$bias_y1 - 0.1}] [expr {$riser_x2 - 0.1}] [expr {$bias_y2 + 0.1}]

# ------------------------------------------------------------------------------
# Mode leaf
# ------------------------------------------------------------------------------
lassign [leaf_pin xdac IREF]      iref_x1 iref_y1 iref_x2 iref_y2
lassign [leaf_pin xmode IREFI]    irefi_x1 irefi_y1 irefi_x2 irefi_y2
lassign [leaf_pin xmode VDD]      mvdd_x1 mvdd_y1 mvdd_x2 mvdd_y2
lassign [leaf_pin xmode VSS]      mvss_x1 mvss_y1 mvss_x2 mvss_y2
lassign [leaf_outline xmode]      mode_x1 mode_y1 mode_x2 mode_y2

# IREFI straight up into the DAC's IREF pin
rect metal2 $irefi_x1 $irefi_y1 [expr {$iref_x2 + 0.1}] $irefi_y2
rect metal3 $iref_x1 $irefi_y1 $iref_x2 $iref_y2
rect via2 [expr {$iref_x1 + 0.11}] [expr {$irefi_y1 + 0.06}] [expr {$iref_x2 - 0.11}] [expr {$irefi_y2 - 0.06}]

# Bias lines up over the DAC on metal4, each onto its own DAC column. The
# leaf's tracks end at staggered feeds, so that the via stacks on
# neighbouring tracks keep their metal3 apart.
set feed_x1 [expr {$iref_x2 + 0.6}]
foreach net {ICORE ICAS IBUF} {
    lassign [leaf_pin xmode $net] track_x1 track_y1 track_x2 track_y2
    lassign [leaf_pin xdac $net]  column_x1 column_y1 column_x2 column_y2
    set feed_x2 [expr {$feed_x1 + 0.6}]
    set track_y [expr {($track_y1 + $track_y2) / 2.0}]
    rect metal2 $track_x1 $track_y1 [expr {$feed_x2 + 0.1}] $track_y2
    rect metal3 $feed_x1 [expr {$track_y - 0.3}] $feed_x2 [expr {$track_y + 0.3}]
    rect via2 [expr {$feed_x1 + 0.16}] [expr {$track_y - 0.14}] [expr {$feed_x2 - 0.16}] [expr {$track_y + 0.14}]
    rect via3 [expr {$feed_x1 + 0.14}] [expr {$track_y - 0.16}] [expr {$feed_x2 - 0.14}] [expr {$track_y + 0.16}]
    rect metal4 $feed_x1 [expr {$track_y - 0.3}] $feed_x2 $column_y2
    rect via3 [expr {$feed_x1 + 0.1}] [expr {$column_y1 + 0.1}] [expr {$feed_x2 - 0.1}] [expr {$column_y2 - 0.1}]
    set feed_x1 [expr {$feed_x2 + 0.6}]
}

# VDD from the leaf's rail up to the DAC's VDD column
set feed_x2 [expr {$feed_x1 + 1.0}]
rect metal1 [expr {$mvdd_x2 - 1.0}] $mvdd_y1 [expr {$feed_x2 + 0.2}] $mvdd_y2
via_area via1 metal1 metal2 [expr {$feed_x1 + 0.1}] [expr {$mvdd_y1 + 0.2}] [expr {$feed_x2 - 0.1}] [expr {$mvdd_y2 - 0.2}]
via_area via2 metal2 metal3 [expr {$feed_x1 + 0.1}] [expr {$mvdd_y1 + 0.2}] [expr {$feed_x2 - 0.1}] [expr {$mvdd_y2 - 0.2}]
rect via3 [expr {$feed_x1 + 0.1}] [expr {$mvdd_y1 + 0.2}] [expr {$feed_x2 - 0.1}] [expr {$mvdd_y2 - 0.2}]
rect metal4 $feed_x1 $mvdd_y1 $feed_x2 $dvdd_y2
rect via3 [expr {$feed_x1 + 0.1}] [expr {$dvdd_y1 + 0.1}] [expr {$feed_x2 - 0.1}] [expr {$dvdd_y2 - 0.1}]

# VSS from the leaf's rail to the junctions' west VSS column, which runs
# the full height of their leaf on metal3
set tie_x1 [expr {$feed_x2 + 1.0}]
set tie_x2 [expr {$tie_x1 + 1.6}]
rect metal1 [expr {$mvss_x2 - 1.0}] $mvss_y1 [expr {$tie_x2 + 0.1}] $mvss_y2
via_area via1 metal1 metal2 [expr {$tie_x1 + 0.1}] [expr {$mvss_y1 + 0.2}] [expr {$tie_x2 - 0.1}] [expr {$mvss_y2 - 0.2}]
via_area via2 metal2 metal3 [expr {$tie_x1 + 0.1}] [expr {$mvss_y1 + 0.2}] [expr {$tie_x2 - 0.1}] [expr {$mvss_y2 - 0.2}]
rect metal3 $tie_x1 $mvss_y1 [expr {$evss_x1 + 0.5}] $mvss_y2

# EN and LOWGAIN down the leaf's left side to the core's lower edge
lassign [leaf_pin xmode EN]      en_x1 en_y1 en_x2 en_y2
lassign [leaf_pin xmode LOWGAIN] low_x1 low_y1 low_x2 low_y2
rect metal2 [expr {$en_x1 - 2.0}] $en_y1 $en_x2 $en_y2
rect metal2 [expr {$low_x1 - 1.0}] $low_y1 $low_x2 $low_y2

# ------------------------------------------------------------------------------
# Low-gain leaf
# ------------------------------------------------------------------------------
# GATE and DRAIN reach the amplifier on metal5, which nothing else in the
# core uses there, each from a metal4 pad in the gap under the leaf: GATE
# down to the amplifier's GATE pin, DRAIN down to the amplifier's DRAIN pin,
# which lies clear of the VDD plate above it.
lassign [leaf_pin xlow GATE]  lgate_x1 lgate_y1 lgate_x2 lgate_y2
lassign [leaf_pin xlow DRAIN] ldrain_x1 ldrain_y1 ldrain_x2 ldrain_y2
lassign [leaf_pin xlow LG]    llg_x1 llg_y1 llg_x2 llg_y2
lassign [leaf_pin xlow VSS]   lvss_x1 lvss_y1 lvss_x2 lvss_y2
lassign [leaf_pin xamp GATE]  agate_x1 agate_y1 agate_x2 agate_y2
lassign [leaf_pin xamp DRAIN] adrain_x1 adrain_y1 adrain_x2 adrain_y2
lassign [leaf_pin xmode LG]   mlg_x1 mlg_y1 mlg_x2 mlg_y2

# Every metal is painted before the cuts on it, because metal painted over
# a via in Magic replaces the via, and each via area is large enough for
# Magic to write one cut in it.
set gate_cx   [expr {($lgate_x1 + $lgate_x2) / 2.0}]
set drain_cx  [expr {($ldrain_x1 + $ldrain_x2) / 2.0}]
set agate_cx  [expr {($agate_x1 + $agate_x2) / 2.0}]
set agate_cy  [expr {($agate_y1 + $agate_y2) / 2.0}]
set adrain_cx [expr {($adrain_x1 + $adrain_x2) / 2.0}]
set adrain_cy [expr {($adrain_y1 + $adrain_y2) / 2.0}]

foreach {cx y_top} [list $gate_cx $lgate_y2 $drain_cx $ldrain_y2] {
    rect metal4 [expr {$cx - 0.8}] [expr {$y_top - 3.4}] [expr {$cx + 0.8}] $y_top
}
rect metal5 [expr {$gate_cx - 0.8}] [expr {$agate_cy - 0.8}] [expr {$gate_cx + 0.8}] [expr {$lgate_y2 - 1.4}]
rect metal5 [expr {$gate_cx - 0.8}] [expr {$agate_cy - 0.8}] [expr {$agate_cx + 0.8}] [expr {$agate_cy + 0.8}]
rect metal4 [expr {$adrain_cx - 0.8}] [expr {$adrain_y1 - 0.2}] [expr {$adrain_cx + 0.8}] [expr {$adrain_y2 - 0.05}]
rect metal5 [expr {$drain_cx - 0.8}] [expr {$ldrain_y2 - 3.0}] [expr {$adrain_cx + 0.8}] [expr {$ldrain_y2 - 1.4}]
rect metal5 [expr {$adrain_cx - 0.8}] [expr {$adrain_cy - 0.8}] [expr {$adrain_cx + 0.8}] [expr {$ldrain_y2 - 1.4}]

foreach {cx y_top} [list $gate_cx $lgate_y2 $drain_cx $ldrain_y2] {
    rect via4 [expr {$cx - 0.7}] [expr {$y_top - 2.9}] [expr {$cx + 0.7}] [expr {$y_top - 1.5}]
}
rect via4 [expr {$agate_cx - 0.7}] [expr {$agate_cy - 0.7}] [expr {$agate_cx + 0.7}] [expr {$agate_cy + 0.7}]
rect via3 [expr {$adrain_cx - 0.2}] [expr {$adrain_y1 + 0.2}] [expr {$adrain_cx + 0.2}] [expr {$adrain_y2 - 0.2}]
rect via4 [expr {$adrain_cx - 0.7}] [expr {$adrain_cy - 0.7}] [expr {$adrain_cx + 0.7}] [expr {$adrain_cy + 0.7}]

# LG from the mode leaf under the DAC, left along the gap under the DAC on
# metal3 and up the core's west edge on metal2, clear of every leaf.
set west_x1 -2.2
set west_x2 -1.8
set lg_y1   [expr {$mlg_y2 + 0.48}]
set lg_y2   [expr {$lg_y1 + 0.4}]
rect metal2 $mlg_x1 $mlg_y1 $mlg_x2 [expr {$lg_y2 + 0.1}]
rect metal3 $west_x1 [expr {$lg_y1 - 0.04}] $mlg_x2 [expr {$lg_y2 + 0.04}]
rect metal2 $west_x1 $lg_y1 $west_x2 $llg_y2
rect metal2 $west_x1 $llg_y1 $llg_x2 $llg_y2
via_area via2 metal2 metal3 [expr {$mlg_x1 - 0.07}] [expr {$lg_y1 - 0.02}] [expr {$mlg_x2 + 0.07}] [expr {$lg_y2 + 0.02}]
via_area via2 metal2 metal3 [expr {$west_x1 - 0.02}] [expr {$lg_y1 - 0.02}] [expr {$west_x2 + 0.02}] [expr {$lg_y2 + 0.02}]

# VSS from the leaf's rail, at the top, down the west edge on metal3 to the
# VSS rail between the amplifier and the DAC
set tie_x1 -6.0
set tie_x2 -4.0
rect metal3 $tie_x1 $rail_y1 $avss_x1 $rail_y2
rect metal3 $tie_x1 $rail_y1 $tie_x2 $lvss_y2
rect metal3 $tie_x1 $lvss_y1 [expr {$lvss_x1 + 2.0}] $lvss_y2
via_area via1 metal1 metal2 [expr {$lvss_x1 + 0.3}] [expr {$lvss_y1 + 0.3}] [expr {$lvss_x1 + 1.7}] [expr {$lvss_y2 - 0.3}]
rect via2 [expr {$lvss_x1 + 0.3}] [expr {$lvss_y1 + 0.3}] [expr {$lvss_x1 + 1.7}] [expr {$lvss_y2 - 0.3}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The RF ports are labelled on the leaf pins themselves and are reached from
# above, so they carry no wire of their own. EN and LOWGAIN are labelled
# where they reach the core's lower edge, and VDD and VSS on the clamp rails
# over its shunt.
core_pin RFIN    metal4 {*}[leaf_pin xesd PAD]
core_pin GATE    metal4 {*}[leaf_pin xamp GATE]
core_pin SOURCE  metal3 {*}[leaf_pin xamp SOURCE]
core_pin DRAIN   metal3 $link_x1 [expr {$in_y1 - 0.52}] [expr {$stack_x1 - 0.1}] $link_y2
core_pin RFOUT   metal3 {*}[leaf_pin xbuf OUT]
core_pin IREF    metal2 {*}[leaf_pin xmode IREF]
core_pin EN      metal2 [expr {$en_x1 - 2.0}] $mode_y1 [expr {$en_x1 - 1.6}] $en_y2
core_pin LOWGAIN metal2 [expr {$low_x1 - 1.0}] $mode_y1 [expr {$low_x1 - 0.6}] $low_y2
foreach trim {TRIM0 TRIM1 TRIM2 TRIM3} {
    core_pin $trim metal2 {*}[leaf_pin xdac $trim]
}
core_pin VDD     metal3 $cvdd_x1 $cvdd_y1 $cvdd_x2 $cvdd_y2
core_pin VSS     metal3 $cvss_x1 $cvss_y1 $cvss_x2 $cvss_y2

select top cell
gds write lna_core.gds
quit -noprompt
