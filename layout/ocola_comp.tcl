# ============================================================================
# ocola_comp.tcl   Layout of the StrongARM offset comparator
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ocola_comp {
    variable cards  {}
    variable cells  {}
    variable tracks {}
    variable risers {}
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

# instance name -> {d g s b model w l nf}, from the cell's device cards
proc ocola_comp::read_cards {path} {
    set file [open $path]
    set lines {}
    foreach line [split [read $file] \n] {
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    close $file
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![regexp {^x} [lindex $words 0]] || ![string match sky130_fd_pr__*fet* [lindex $words 5]]} {
            continue
        }
        set device [dict create nf 1]
        foreach key {d g s b model} word [lrange $words 1 5] {
            dict set device $key $word
        }
        foreach word [lrange $words 6 end] {
            regexp {^(\w+)=(\S+)$} $word -> key value
            dict set device $key $value
        }
        dict set result [lindex $words 0] $device
    }
    return $result
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

proc ocola_comp::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# bounding box of one layer of a cell, in microns
proc ocola_comp::extent {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set found [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $found
}

# A kit cell of nf fingers with its gate pads on one side, and its geometry
# relative to the cell: contact columns at the generator's finger pitch,
# diffusion and pad heights.
proc ocola_comp::generate {model w l nf side} {
    variable cells
    set key [list $model $w $l $nf $side]
    if {![dict exists $cells $key]} {
        set cell [draw::device $model w $w l $l nf $nf guard 0 \
            topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]
        set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
        lassign [extent $cell ${kind}diff] dx1 dy1 dx2 dy2
        lassign [extent $cell ${kind}diffc] cx1
        lassign [extent $cell polycont] px1 py1 px2 py2
        set pitch [expr {$l + 0.29}]
        set columns [lmap index [range [expr {$nf + 1}]] {expr {$cx1 + 0.085 + $index * $pitch}}]
        dict set cells $key [dict create cell $cell columns $columns pitch $pitch \
            centre [expr {($dx1 + $dx2) / 2.0}] bottom $dy1 top $dy2 \
            padLow [expr {$py1 - 0.03}] padHigh [expr {$py2 + 0.03}] bbox [draw::bounds $cell]]
    }
    return [dict get $cells $key]
}

# Places the schematic's device with its diffusion centred on x and its
# bottom at y. Columns take source and drain in turn from the left (order
# ds starts with the drain), unless nets lists them; gates lists the nets of
# the fingers. Returns the columns and gates with their nets in place.
proc ocola_comp::mos {name x y side {order sd} {nets {}} {gates {}}} {
    variable cards
    set card [dict get $cards $name]
    dict with card {}
    set finger [expr {$w / $nf}]
    if {$nets ne ""} {
        set nf [expr {[llength $nets] - 1}]
    }
    set geometry [generate $model $finger $l $nf $side]
    dict with geometry {}
    set dx [expr {$x - $centre}]
    set dy [expr {$y - $bottom}]
    draw::place $cell [expr {[lindex $bbox 0] + $dx}] [expr {[lindex $bbox 1] + $dy}]

    if {$nets eq ""} {
        set nets [lmap index [range [expr {$nf + 1}]] {
            expr {($index % 2 == 0) == ($order eq "sd") ? $s : $d}}]
        set gates [lrepeat $nf $g]
    }
    set placed {}
    foreach column $columns net $nets {
        lappend placed [list [expr {$column + $dx}] $net]
    }
    set pads {}
    foreach column [lrange $columns 0 end-1] net $gates {
        lappend pads [list [expr {$column + $pitch / 2.0 + $dx}] $net]
    }
    dict create columns $placed gates $pads pitch $pitch \
        bottom [expr {$bottom + $dy}] top [expr {$top + $dy}] \
        padLow [expr {$padLow + $dy}] padHigh [expr {$padHigh + $dy}]
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Metal1 stubs run straight from a terminal to a metal2 track of its net,
# and metal3 risers join the tracks of one net. Tracks are drawn last, each
# from its first to its last via.

proc ocola_comp::via1 {x y} {
    draw::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc ocola_comp::on_track {net x y} {
    variable tracks
    set key [format %.3f $y]
    set nets [expr {[dict exists $tracks $key] ? [dict get $tracks $key] : {}}]
    dict lappend nets $net $x
    dict set tracks $key $nets
}

# A level is a track height, or {metal1 y} for a tap strip that the stub
# joins without a via.
proc ocola_comp::stub {net x low high level} {
    if {[llength $level] == 2} {
        set y [lindex $level 1]
        draw::rect metal1 [expr {$x - 0.13}] [expr {min($y, $low)}] [expr {$x + 0.13}] [expr {max($y, $high)}]
        return
    }
    set y $level
    if {$y < $low || $y > $high} {
        set near [expr {$y < $low ? $low + 0.1 : $high - 0.1}]
        draw::rect metal1 [expr {$x - 0.13}] [expr {min($y - 0.16, $near)}] [expr {$x + 0.13}] [expr {max($y + 0.16, $near)}]
    }
    via1 $x $y
    on_track $net $x $y
}

# source and drain columns to the levels of one channel, gates to another
proc ocola_comp::connect {device columnLevels {gateLevels {}}} {
    dict with device {}
    foreach column $columns {
        lassign $column x net
        if {[dict exists $columnLevels $net]} {
            stub $net $x $bottom $top [dict get $columnLevels $net]
        }
    }
    foreach gate $gates {
        lassign $gate x net
        if {[dict exists $gateLevels $net]} {
            stub $net $x $padLow $padHigh [dict get $gateLevels $net]
        }
    }
}

proc ocola_comp::riser {net x args} {
    variable risers
    foreach y $args {
        draw::stack 2 3 $x $y
        on_track $net $x $y
    }
    set low  [tcl::mathfunc::min {*}$args]
    set high [tcl::mathfunc::max {*}$args]
    foreach other $risers {
        lassign $other name ox olow ohigh
        if {abs($ox - $x) < 0.8 && $olow < $high + 0.55 && $ohigh > $low - 0.55} {
            error "ocola_comp: riser of $net at $x is too close to that of $name"
        }
    }
    lappend risers [list $net $x $low $high]
    draw::rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
}

# metal2 tracks, 0.3 um wide, 0.25 um past their outer vias
proc ocola_comp::draw_tracks {} {
    variable tracks
    dict for {y nets} $tracks {
        set spans [lsort -real -index 1 [lmap {net xs} $nets {
            list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]}]]
        foreach span $spans next [lrange $spans 1 end] {
            lassign $span net x1 x2
            if {$next ne "" && [lindex $next 1] < $x2 + 0.14} {
                error "ocola_comp: tracks of $net and [lindex $next 0] meet at y = $y"
            }
            draw::rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        }
    }
}

# A dummy finger's gate pad joins the outer column, which shares its net
# with the column inside.
proc ocola_comp::tie_dummies {device} {
    dict with device {}
    foreach end {0 end} side {1 -1} {
        set column [lindex $columns $end 0]
        set gate   [lindex $gates $end 0]
        draw::rect metal1 [expr {$column - 0.115}] [expr {$top - 0.1}] [expr {$column + 0.115}] $padHigh
        draw::rect metal1 [expr {$column - $side * 0.115}] $padLow [expr {$gate + $side * 0.23}] $padHigh
    }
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
