# ============================================================================
# ocola_comp.tcl   Layout of the StrongARM offset comparator
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ocola_comp {
    source [file join [file dirname [file normalize [info script]]] tracks.tcl]
}

# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
# Mirrored about x = 0. From the bottom: substrate ties, the logic's nfets,
# its pfets, the latch pfets and precharge in the same n-well, and the input
# pair between the cross-coupled nfets. Channels between the rows hold the
# metal2 tracks.

namespace eval ocola_comp {

set cards [read_cards [file join $draw::root cells ocola_comp.spice]]
draw::begin ocola_comp

set edge 7.9
set top  25.2

# logic columns, an nfet below each pfet with the same gate
set logic {xa1 -6.0 xr1 -4.8 xr2 -3.6 xe1 -2.4 xv1 -1.2 xv2 1.2 xo1 2.4 xs2 3.6 xs1 4.8 xa2 6.0}

# ----------------------------------------------------------------------------
# Logic nfets and the tail
# ----------------------------------------------------------------------------

set below {vss {metal1 0.4} set 2.0 enb 2.0 eval 2.0 state 2.0 stateb 1.4 tail 1.4 dout 1.4 reset 1.4}
set gates {x 4.4 set 4.4 en 4.4 clk 4.4 eval 4.4 reset 4.4 y 4.4 state 5.0 stateb 5.6 enb 6.2}
foreach {name x} $logic {
    connect [mos ${name}n $x 2.6 top] $below $gates
}
connect [mos xtail 0 2.6 top ds] $below $gates

# ----------------------------------------------------------------------------
# Logic pfets
# ----------------------------------------------------------------------------

set above {set 9.3 stateb 9.3 enb 9.3 v1 9.3 dout 9.3 state 9.3 reset 9.3 r1 9.9 eval 9.9 s1 9.9 vdd 10.5}
foreach {name x} $logic {
    connect [mos ${name}p $x 7.0 bottom] $above $gates
}

# ----------------------------------------------------------------------------
# Latch pfets and precharge
# ----------------------------------------------------------------------------

set below {vdd 10.5 x 11.1 y 11.1 p 11.7 q 11.7}
set gates {x 15.1 eval 15.7 y 16.3}
foreach {name x order} {xpc3 -3.6 sd xpc1 -2.4 sd xlp1 -1.2 sd xlp2 1.2 ds xpc2 2.4 ds xpc4 3.6 ds} {
    connect [mos $name $x 12.3 top $order] $below $gates
}
draw::rect nwell [expr {-$edge - 0.1}] 6.4 [expr {$edge + 0.1}] 15.0
foreach x {-7.5 7.5} {
    draw::tap n [expr {$x - 0.3}] 6.6 [expr {$x + 0.3}] 14.4
    via1 $x 10.5
    on_track vdd $x 10.5
}

# ----------------------------------------------------------------------------
# Input pair and cross-coupled nfets
# ----------------------------------------------------------------------------
# The pair is one row D A A B B B B A A D in common centroid, A being xin1
# and B xin2. Metal2 lines over the row carry p, tail, q and the latch nodes.
# The tail line runs between p and q, and the latch nodes take the upper
# track in one channel and the lower one in the other, so that both sides
# of the latch see the same coupling.

set lines {p 17.6 tail 18.2 q 18.8 x 19.4 y 19.4}
set gates {inp 22.8 y 23.4 x 24.0 inn 24.6}
set pair [mos xin1 0 17.0 top sd \
    {tail tail p tail q tail q tail p tail tail} \
    {tail inp inp inn inn inn inn inp inp tail}]
connect $pair $lines $gates
tie_dummies $pair

# q's line runs as far left as p's runs right
on_track q [expr {-[lindex [dict get $pair columns] 8 0]}] 18.8
connect [mos xln1 -5.6 17.0 top ds] $lines $gates
connect [mos xln2  5.6 17.0 top sd] $lines $gates

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------
# The dout riser stands on the buffer's drains, which leaves the state riser
# its spacing.

riser x      -6.4  4.4 11.1 15.1 19.4 24.0
riser p      -5.5  11.7 17.6
riser set    -4.6  2.0 4.4 9.3
riser stateb -3.0  1.4 5.6 9.3
riser enb    -1.8  2.0 6.2 9.3
riser tail   -0.6  1.4 18.2
riser eval    0.6  2.0 4.4 9.9 15.7
riser dout    2.62 1.4 9.3
riser state   3.45 2.0 5.0 9.3
riser reset   4.6  1.4 4.4 9.3
riser q       5.5  11.7 18.8
riser y       6.4  4.4 11.1 16.3 19.4 23.4
draw_tracks

# ----------------------------------------------------------------------------
# Substrate ties and ports
# ----------------------------------------------------------------------------

draw::tap p -$edge 0 $edge 0.8
draw::tap p -$edge $top $edge [expr {$top + 0.8}]
foreach x [list [expr {-$edge + 0.3}] [expr {$edge - 0.3}]] {
    draw::stack 1 3 $x 0.4
    draw::stack 1 3 $x [expr {$top + 0.4}]
    draw::rect metal3 [expr {$x - 0.25}] 0.15 [expr {$x + 0.25}] [expr {$top + 0.65}]
}

draw::pin vss  metal3 [expr {-$edge + 0.05}] 1.0 [expr {-$edge + 0.55}] 2.0
draw::pin vdd  metal2 -7.2 10.35 -6.7 10.65
draw::pin dout metal3 2.37 5.0 2.87 6.0
draw::pin inp  metal2 -3.0 22.65 -2.5 22.95
draw::pin inn  metal2 -1.0 24.45 -0.5 24.75
draw::pin en   metal2 -2.55 4.25 -2.25 4.55
draw::pin clk  metal2 -1.35 4.25 -1.05 4.55

draw::finish

}

quit -noprompt
