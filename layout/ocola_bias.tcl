# ============================================================================
# ocola_bias.tcl   Layout of the bias mirrors and common-mode replica
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ocola_bias {
    source [file join [file dirname [file normalize [info script]]] tracks.tcl]
}

# a row of devices at one pitch, dummies named d* with their gates tied
proc ocola_bias::row {names x pitch y lines gates {order sd}} {
    foreach name $names {
        set device [mos $name $x $y top $order]
        connect $device $lines $gates
        if {[string match d* $name]} {
            tie_dummies $device
        }
        set x [expr {$x + $pitch}]
    }
}

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------
# From the bottom: the tail units, the stage 1 replicas, the reference with
# the DAC diodes above it, then the pfet mirror and the bleed replica in one
# n-well with the vcm feed resistor beside them, and the two vcm capacitors.
# Metal2 lines over the tall rows carry their sources and drains.

namespace eval ocola_bias {

set cards [read_cards [file join $draw::root cells ocola_bias.spice]]

# dummies, each a row's unit with every terminal on the rail
foreach {name unit rail} {dtail xnb vss dref xref1 vss ddac xnbd1 vss dpmos xpdio1 vdd dbleed xbleed1 vdd} {
    dict set cards $name [dict merge [dict get $cards $unit] [list d $rail g $rail s $rail]]
}

draw::begin ocola_bias
set width 94.0

# ----------------------------------------------------------------------------
# Nfet mirrors
# ----------------------------------------------------------------------------
# Each mirror is interdigitated with its diode and has a dummy at each end.
# The tail units share their drain lines with the replicas beside them.

row {dtail xsinkv xnb xtail xsinkv dtail} 2.0 2.4 2.0 {vss 2.6 nbs 3.2 sinks 3.8 tail 4.4} {nb 22.8}
row {dref xref1 xref2 xsink1 xref3 xsink2 xref4 xref5 dref} 41.5 5.0 2.0 {vss 2.6 ibias 3.2 pmir 3.8} {ibias 7.8}
row {ddac xnbd1 xdrop1 xnbd2 xnbd3 xdrop2 xnbd4 ddac} 41.5 5.0 10.2 {vss 8.4 pb 9.0 nbd 9.6} {nbd 11.5}

# pb follower
connect [mos xshift 81.0 10.2 top] {pb 9.0 vdd 11.0} {bo 12.5}
draw::tap p 0 0 $width 0.8
draw::tap p 0 23.3 $width 23.9

# ----------------------------------------------------------------------------
# Stage 1 replicas
# ----------------------------------------------------------------------------
# Input replicas are single fingers, mirrored in pairs about their drains,
# because the generator staggers the gate pads of several fingers at L 0.25.

set lines {nbs 3.2 sinks 3.8 tail 4.4 nb 5.0 bo 5.6 vcm 6.2 vdd 6.8}
set gates {vcm 12.8 gate 13.4}
foreach name {xnbin xnbin xinput xinput xsinkc xsinkc xsinkc xsinkc} \
        x {17.0 18.6 20.6 22.2 24.2 25.8 27.4 29.0} \
        nets {{nbs nb} {nb nbs} {tail bo} {bo tail} {sinks vcm} {vcm sinks} {sinks vcm} {vcm sinks}} {
    connect [mos $name $x 2.0 top sd $nets vcm] $lines $gates
}
connect [mos xload 34.3 2.0 top ds] $lines $gates

# ----------------------------------------------------------------------------
# Pfet mirror and bleed replica
# ----------------------------------------------------------------------------

set pmos {dpmos xpnb xpnb xpnb xpnb xpdio1 xpnb xpnb xpnb xpnb xpnbd1
          xpnbd2 xpnb xpnb xpnb xpnb xpdio2 xpnb xpnb xpnb xpnb dpmos}
row $pmos 3.0 3.1 25.5 {vdd 26.1 pmir 26.7 nb 27.3 nbd 27.9} {pmir 46.3}
row {dbleed xbleed1 xbleed2 dbleed} 71.5 1.5 25.5 {vdd 26.1 bo 28.5} {pb 30.3}

draw::rect nwell 0.5 24.45 78.2 47.7
draw::tap n 0.8 24.65 1.4 47.4
draw::tap n 77.3 24.65 77.9 47.4
draw::tap n 0.8 24.65 77.9 25.15
draw::tap n 0.8 46.8 77.9 47.4
foreach x {1.1 77.6} {
    via1 $x 26.1
    on_track vdd $x 26.1
}

# gate feed of the load replica
set resistor [draw::device sky130_fd_pr__res_high_po_0p69 w 0.69 l 16 guard 0]
lassign [draw::bounds $resistor] x1 y1 x2 y2
draw::place $resistor [expr {89.0 - ($x2 - $x1) / 2.0}] 25.3
foreach net {gate vdd} y {26.1 45.0} {
    via1 89.0 $y
    on_track $net 89.0 $y
}

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------

riser nb     15.5   5.0 22.8 27.3
riser vcm    29.8   6.2 12.8
riser ibias  38.9   3.2 7.8
riser vss    39.9   2.6 8.4
riser nbd    59.0   9.6 11.5 27.9
riser pmir   64.0   3.8 26.7 46.3
riser vdd    84.5   6.8 11.0 26.1 45.0
riser bo     85.5   5.6 12.5 28.5
riser pb     86.5   9.0 30.3
riser gate   89.0   13.4 26.1
foreach x [list 0.4 [expr {$width - 0.4}]] {
    riser vss $x 0.4 2.6 23.6
    foreach y {0.4 23.6} {
        draw::stack 1 2 $x $y
    }
    draw::rect metal3 [expr {$x - 0.25}] 23.6 [expr {$x + 0.25}] 63.9
}
draw_tracks

# ----------------------------------------------------------------------------
# vcm capacitors
# ----------------------------------------------------------------------------
# The left one is mirrored, so that the strips joining each bottom plate to
# metal4 sit at the outer edges and the top plates face each other.

set capacitor [draw::device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
load ocola_bias
foreach x [list 17.0 [expr {$width - 16.5}]] orientation {h 0} {
    draw::box_to $x 63.4 $x 63.4
    getcell $capacitor $orientation child 0 0
}
draw::rect metal4 32.0 62.9 [expr {$width - 31.5}] 63.9
draw::rect metal3 0.15 62.9 1.5 63.9
draw::rect metal3 [expr {$width - 1.5}] 62.9 [expr {$width - 0.15}] 63.9

# The vcm riser turns to metal4 well below the capacitors, because a MIM
# wants unrelated metal3 at least 1.34 um from its top plate.
draw::rect metal3 29.55 12.8 30.05 46.6
draw::stack 3 4 29.8 46.6
draw::rect metal4 29.55 46.6 30.05 49.2

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

draw::pin vss   metal3 0.15 10.0 0.65 11.0
draw::pin ibias metal2 49.0 7.65 50.0 7.95
draw::pin nb    metal3 15.25 10.0 15.75 11.0
draw::pin nbd   metal3 58.75 15.0 59.25 16.0
draw::pin vcm   metal3 29.55 20.0 30.05 21.0
draw::pin pb    metal3 86.25 20.0 86.75 21.0
draw::pin vdd   metal3 84.25 30.0 84.75 31.0

draw::finish

}

quit -noprompt
