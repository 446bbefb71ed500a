# ============================================================================
# ocola_term.tcl   Layout of the input termination and its switches
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval term {}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# w, l and nf of every device card in the schematic
proc term::read_sizes {path} {
    set file [open $path]
    set sizes {}
    foreach line [split [read $file] \n] {
        if {[regexp {^(x\w+)\s} $line -> name]} {
            set values {nf 1}
            foreach {- key value} [regexp -all -inline {\m(w|l|nf)=([0-9.]+)} $line] {
                dict set values $key $value
            }
            dict set sizes $name $values
        }
    }
    close $file
    return $sizes
}

# a MOS device from the schematic, drawn as its fingers
proc term::mos {name model args} {
    variable sizes
    dict with sizes $name {}
    draw::device $model w [expr {$w / $nf}] l $l nf $nf {*}$args
}

# contact columns of a MOS cell relative to its centre
proc term::columns {cell contact nf} {
    lassign [draw::bounds $cell $contact] x1
    set pitch [expr {(-2.0 * $x1 - 0.17) / $nf}]
    set columns {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend columns [expr {$x1 + 0.085 + $index * $pitch}]
    }
    return $columns
}

# a generated cell centred on (x, y), optionally mirrored left to right
proc term::put {cell x y {flip ""}} {
    draw::box_to $x $y $x $y
    getcell $cell {*}$flip child 0 0
}

# vias from metal1 to metal2 over an area, metal1 widened to the cut
proc term::via1 {x1 y1 x2 y2} {
    draw::rect metal1 $x1 $y1 $x2 $y2
    draw::rect via1 $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
}

# Columns of a device centred at x: even ones up to metal2 over the upper
# half, odd ones down over the lower half. With a guard ring half wide, its
# two sides join the upper strap as well.
proc term::split_columns {x columns {half ""}} {
    foreach column $columns index [lsearch -all $columns *] {
        set column [expr {$x + $column}]
        if {$index % 2} {
            term::via1 [expr {$column - 0.13}] -4.5 [expr {$column + 0.13}] -1.0
        } else {
            term::via1 [expr {$column - 0.13}] 1.0 [expr {$column + 0.13}] 4.5
        }
    }
    if {$half ne ""} {
        set edge [expr {$half - 0.085}]
        foreach side [list [expr {$x - $edge}] [expr {$x + $edge}]] {
            term::via1 [expr {$side - 0.13}] 1.0 [expr {$side + 0.13}] 4.5
        }
    }
}

# vias from metal2 to metal3 over an area
proc term::via2 {x1 y1 x2 y2} {
    draw::rect metal2 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    draw::rect metal3 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    draw::rect via2 $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

draw::begin ocola_term
set term::sizes [term::read_sizes [file join $draw::root cells ocola_term.spice]]

# The series switch and the shorting nfet of each side sit in p-wells of
# their own in the deep n-well, and their guard rings are the wells' taps.
set inside {guard 1 viagl 100 viagr 100}

# Metal1 covers the gp columns (the generator's drains, which include both
# ends) in the lower half only and the inp columns in the upper half only.
# Full columns faced each other over 308 um and put 59 fF across the open
# switch, which carried data past it during calibration.
set series   [term::mos xserp sky130_fd_pr__nfet_01v8_lvt {*}$inside viadrn +45 viasrc -45]
set shorting [term::mos xshpn sky130_fd_pr__nfet_01v8_lvt {*}$inside viadrn -45 viasrc +45]
set shunt    [term::mos xshpp sky130_fd_pr__pfet_01v8 guard 0]

# calibration clamps in the substrate outside the ring, guard rings on vss
set wclamp [term::mos xwcp sky130_fd_pr__nfet_01v8 {*}$inside viadrn -45 viasrc +45]
set gclamp [term::mos xgcp sky130_fd_pr__nfet_01v8 {*}$inside viadrn -45 viasrc +45]

# cross capacitor, bottom plate on the gate line
dict with term::sizes xcxp {}
set cross [draw::device sky130_fd_pr__cap_mim_m3_1 w $w l $l]

# logic gates take their poly from one end, towards their partner
set invp [term::mos xinvp sky130_fd_pr__pfet_01v8 guard 0 topc 0]
set invn [term::mos xinvn sky130_fd_pr__nfet_01v8 guard 0]
set bufp [term::mos xbufp sky130_fd_pr__pfet_01v8 guard 0 topc 0]
set bufn [term::mos xbufn sky130_fd_pr__nfet_01v8 guard 0 botc 0]

# two termination legs and a dummy a side, one feed cell for gates and wells
dict with term::sizes xrp1 {}
set legs [draw::device sky130_fd_pr__res_high_po_5p73 w $w l $l nx 3 guard 0]
dict with term::sizes xrgp {}
set feed [draw::device sky130_fd_pr__res_high_po_0p35 w $w l $l guard 0]

# ----------------------------------------------------------------------------
# Device geometry
# ----------------------------------------------------------------------------

set seriesNf  [dict get $term::sizes xserp nf]
set seriesCol [term::columns $series ndiffc $seriesNf]
set shortCol  [term::columns $shorting ndiffc [dict get $term::sizes xshpn nf]]
set wclampCol [term::columns $wclamp ndiffc [dict get $term::sizes xwcp nf]]
set gclampCol [term::columns $gclamp ndiffc [dict get $term::sizes xgcp nf]]
set logicCol  [term::columns $bufp pdiffc 1]
set shuntCol  [term::columns $shunt pdiffc [dict get $term::sizes xshpp nf]]
lassign [draw::bounds $series psubdiffcont] - - seriesHalf seriesTop
lassign [draw::bounds $shorting psubdiffcont] - - shortHalf
lassign [draw::bounds $wclamp psubdiffcont] - - wclampHalf
lassign [draw::bounds $gclamp psubdiffcont] - - gclampHalf
lassign [draw::bounds $wclamp polycont] - - - clampPad
lassign [draw::bounds $cross] crossLeft crossBottom crossRight crossTop
lassign [draw::bounds $series polycont] - - - seriesPad
lassign [draw::bounds $shorting polycont] - - - shortPad
lassign [draw::bounds $shunt polycont] - - - shuntPad
lassign [draw::bounds $shunt pdiffc] - - - shuntDiff

# Gates with a pad at one end only sit off centre in their cells, so the
# drive's contacts and pads are taken as spans {y1 y2}.
foreach cell {invp bufp invn bufn} {
    set contact [expr {[string index $cell 3] eq "p" ? "pdiffc" : "ndiffc"}]
    set ${cell}Contact [lmap index {1 3} {lindex [draw::bounds [set $cell] $contact] $index}]
    set ${cell}Pad     [lmap index {1 3} {lindex [draw::bounds [set $cell] polycont] $index}]
}
lassign [draw::bounds $legs] legsLeft - legsRight legsTop
lassign [draw::bounds $legs ppolyres] - - - bodyTop
lassign [draw::bounds $feed] - - - feedTop
lassign [draw::bounds $feed ppolyres] - - - feedBody
set legWidth [dict get $term::sizes xrp1 w]
set headMiddle [expr {($bodyTop + $legsTop) / 2.0}]
set feedMiddle [expr {($feedBody + $feedTop) / 2.0}]

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The p half is drawn left of the centre line and mirrored onto the right.
# From the top: legs, deep n-well with its n-well ring, the shunt pfets and
# the inverters in the ring's extension, the inverter nfets. An n-well strip
# on the centre line parts the two sides, and one beside each shorting nfet
# parts its well from the switch's. The feeds and the calibration clamps
# stand outside the ring.

set strip    0.42
set riseX    [expr {-($strip + 0.45)}]
set shortX   [expr {$riseX - 0.6 - $shortHalf}]
set seriesX  [expr {$shortX - $shortHalf - 1.8 - $seriesHalf}]
set partX    [expr {$seriesX + $seriesHalf + 0.45}]
set guardX   [expr {$seriesX - $seriesHalf + 0.085}]
set ringIn   [expr {$seriesX - $seriesHalf - 0.5}]
set wellLeft [expr {$ringIn - 1.1}]
set ringOut  [expr {$wellLeft - 0.5}]
set ringMid  [expr {($ringIn + $ringOut) / 2.0}]
set wellTop  [expr {$seriesTop + 1.6}]
set feedX    [expr {$ringOut - 1.2}]
set tieX     [expr {$feedX - 1.2}]
set wclampX  [expr {$tieX - 1.6 - $wclampHalf}]
set gclampX  [expr {$wclampX - $wclampHalf - 0.6 - $gclampHalf}]
set legsX    [expr {-0.24 - $legsRight}]
set legsY    [expr {$wellTop + 1.5 + $legsTop}]
set shuntX   [expr {$shortX - 0.9}]
set shuntY   [expr {-$wellTop - 1.0 - $shuntPad - 0.6}]
set openY    [expr {$shuntY - $shuntPad - 0.35}]
set gateY    [expr {$seriesPad + 0.45}]
set closeY   [expr {$shortPad + 0.5}]
set gpX      $shuntX
set logicX   [expr {3.0 - $shuntX}]
set invpY    [expr {$shuntY + $shuntDiff - [lindex $invpContact 1]}]
set bufpY    [expr {$shuntY - ([lindex $bufpContact 0] + [lindex $bufpContact 1]) / 2.0}]
set wellEnd  [expr {$invpY + [lindex $invpContact 0] - 0.5}]
set invnY    [expr {min($wellEnd - 0.5 - [lindex $invnContact 1],
                      $invpY + [lindex $invpPad 0] - 0.5 - [lindex $invnPad 1])}]
set bottom   [expr {$invnY + [lindex $invnPad 0] - 2.4}]
set top      [expr {$legsY + $legsTop + 1.5}]
set left     [expr {$gclampX - $gclampHalf - 1.4}]
set clampY   [expr {$clampPad + 0.5}]

# inp comes down where the switch's strap and the legs' lower heads overlap
set pitch  [expr {$legWidth + 0.48}]
set dummy  [expr {$legsX + $legsLeft}]
set first  [expr {$seriesX + [lindex $seriesCol 0] + 0.04}]
set last   [expr {$seriesX + [lindex $seriesCol end] - 0.04}]
set inpX   [expr {(max($first, $dummy + $pitch + 0.3) + min($last, -0.54)) / 2.0}]

# ----------------------------------------------------------------------------
# Half: wells
# ----------------------------------------------------------------------------

cellname create ocola_term_half
load ocola_term_half

draw::rect dnwell $wellLeft [expr {-$wellTop}] 0 $wellTop
draw::rect nwell $ringOut $wellEnd $ringIn [expr {$wellTop + 0.5}]
draw::rect nwell $ringOut [expr {$wellTop - 1.1}] 0 [expr {$wellTop + 0.5}]
draw::rect nwell $ringOut $wellEnd 0 [expr {-$wellTop + 1.1}]
draw::rect nwell -$strip [expr {-$wellTop + 1.0}] 0 [expr {$wellTop - 1.0}]
draw::rect nwell $partX [expr {-$wellTop + 1.0}] [expr {$partX + 0.9}] [expr {$wellTop - 1.0}]
draw::tap n [expr {$ringOut + 0.4}] [expr {-$wellTop - 0.1}] [expr {$ringIn - 0.4}] [expr {$wellTop + 0.1}]
draw::tap n [expr {$ringOut + 0.4}] [expr {$wellTop - 0.7}] 0 [expr {$wellTop + 0.1}]
draw::tap n [expr {$ringOut + 0.4}] [expr {-$wellTop - 0.1}] 0 [expr {-$wellTop + 0.7}]

# ----------------------------------------------------------------------------
# Half: series switch
# ----------------------------------------------------------------------------

term::put $series $seriesX 0
set strap [expr {[dict get $term::sizes xserp w] / $seriesNf / 2.0 - 0.2}]
foreach x $seriesCol index [lsearch -all $seriesCol *] {
    set x [expr {$seriesX + $x}]
    if {$index % 2} {
        term::via1 [expr {$x - 0.13}] 0.45 [expr {$x + 0.13}] $strap
    } else {
        term::via1 [expr {$x - 0.13}] [expr {-$strap}] [expr {$x + 0.13}] -0.45
    }
}

# inp above, gp below
draw::rect metal2 [expr {$first - 0.2}] 0.45 [expr {$last + 0.2}] $strap
draw::rect metal2 [expr {$first - 0.2}] [expr {-$strap}] [expr {$shortX + [lindex $shortCol end-1] + 0.16}] -0.45

# gate bars over the guard ring, both joined to the feed
foreach side {1 -1} {
    draw::rect metal1 $first [expr {$side * ($seriesPad - 0.2)}] $last [expr {$side * ($seriesPad + 0.7)}]
    for {set x [expr {$first + 0.3}]} {$x < $last} {set x [expr {$x + 1.92}]} {
        draw::stack 1 2 $x [expr {$side * $gateY}]
    }
    set start [expr {$side > 0 ? $feedX - 0.2 : $ringMid - 0.2}]
    draw::rect metal2 $start [expr {$side * $gateY - 0.2}] $last [expr {$side * $gateY + 0.2}]
}
draw::rect metal2 [expr {$ringMid - 0.2}] [expr {-$gateY - 0.2}] [expr {$ringMid + 0.2}] [expr {$gateY + 0.2}]

# ----------------------------------------------------------------------------
# Half: shorting nfet
# ----------------------------------------------------------------------------
# Even columns and the guard ring are vcm and go up to a strap across the
# centre line. The odd columns go down to gp.

term::put $shorting $shortX 0
term::split_columns $shortX $shortCol $shortHalf
draw::rect metal2 [expr {$shortX - $shortHalf - 0.075}] 1.0 0 4.5

# close: gate bars, up to metal3 beside the centre line
foreach side {1 -1} {
    set y [expr {$side * $closeY}]
    set reach [expr {[lindex $shortCol end] - 0.04}]
    draw::rect metal1 [expr {$shortX - $reach}] [expr {$side * ($shortPad - 0.2)}] \
        [expr {$shortX + $reach}] [expr {$side * ($shortPad + 0.75)}]
    draw::stack 1 2 $shortX $y
    draw::rect metal2 [expr {$shortX - 0.2}] [expr {$y - 0.2}] [expr {$riseX + 0.2}] [expr {$y + 0.2}]
    draw::stack 2 3 $riseX $y
}
draw::rect metal3 [expr {$riseX - 0.2}] $shuntY [expr {$riseX + 0.2}] $closeY
draw::stack 3 4 $riseX $shuntY

# ----------------------------------------------------------------------------
# Half: calibration clamps
# ----------------------------------------------------------------------------
# Even columns are vss and go up to a strap that ends on both sides of the
# guard ring. The odd ones go down: the well clamp's to the well tie on
# metal3, the gate clamp's to the gate line over metal3.

foreach cell [list $wclamp $gclamp] device [list $wclampX $gclampX] \
        columns [list $wclampCol $gclampCol] half [list $wclampHalf $gclampHalf] {
    term::put $cell $device 0
    term::split_columns $device $columns $half
    draw::rect metal2 [expr {$device - $half - 0.075}] 1.0 [expr {$device + $half + 0.075}] 4.5
    draw::rect metal2 [expr {$device + [lindex $columns 1] - 0.16}] -4.5 \
        [expr {$device + [lindex $columns end-1] + 0.16}] -1.0

    # gate bars, close at the lower one
    set reach [expr {[lindex $columns end] - 0.04}]
    foreach side {1 -1} {
        draw::rect metal1 [expr {$device - $reach}] [expr {$side * ($clampPad - 0.2)}] \
            [expr {$device + $reach}] [expr {$side * ($clampPad + 0.75)}]
    }
    draw::stack 1 2 $device $clampY
    draw::stack 1 2 $device [expr {-$clampY}]
}

# vss straps to each other and to the substrate ring
draw::rect metal2 [expr {$left + 0.1}] 1.0 [expr {$wclampX - $wclampHalf + 0.3}] 4.5
term::via1 [expr {$left + 0.27}] 1.0 [expr {$left + 0.53}] 4.5

# close from the centre row on metal4, to both gate bars
foreach side {1 -1} {
    set y [expr {$side * $clampY}]
    draw::rect metal2 [expr {$gclampX - 0.2}] [expr {$y - 0.2}] [expr {$wclampX + 0.2}] [expr {$y + 0.2}]
    draw::stack 2 4 $wclampX $y
}
draw::rect metal4 [expr {$wclampX - 0.2}] $shuntY [expr {$wclampX + 0.2}] $clampY

# well clamp drains to the tie
term::via2 [expr {$wclampX - 0.5}] -1.4 [expr {$wclampX + 0.5}] -1.1
draw::rect metal3 [expr {$wclampX - 0.6}] -1.5 [expr {$tieX + 0.2}] -1.0

# Gate clamp drains to the gate feed on metal3, between the well tie's two
# risers
term::via2 [expr {$gclampX - 0.3}] -1.4 [expr {$gclampX + 0.3}] -1.1
draw::rect metal3 [expr {$gclampX - 0.4}] -1.5 [expr {$gclampX + 0.4}] 2.9
draw::rect metal3 [expr {$gclampX - 0.4}] 2.5 [expr {$feedX + 0.2}] 2.9
draw::rect metal3 [expr {$feedX - 0.2}] 2.5 [expr {$feedX + 0.2}] $gateY
draw::stack 2 3 $feedX $gateY

# ----------------------------------------------------------------------------
# Half: cross capacitor
# ----------------------------------------------------------------------------
# Mirrored, so that the bottom plate faces gp's riser and the top plate's
# strip the outside. The top plate is joined at the top level.

set crossX [expr {$gpX - 0.7 - $crossRight - 0.05}]
set crossY -2.85
term::put $cross $crossX $crossY h
draw::rect metal3 [expr {$crossX + 1.5}] [expr {$crossY + $crossBottom}] $gpX [expr {$crossY + $crossTop}]

# ----------------------------------------------------------------------------
# Half: gate and well feeds
# ----------------------------------------------------------------------------

term::put $feed $feedX 0
draw::stack 1 2 $feedX $gateY
draw::stack 1 2 $feedX [expr {-$feedMiddle}]
draw::rect metal2 [expr {$feedX - 0.2}] [expr {$openY - 0.2}] [expr {$feedX + 0.2}] [expr {-$feedMiddle}]

# open, along the bottom of the shunt row
draw::rect metal2 [expr {$feedX - 0.2}] [expr {$openY - 0.2}] 0 [expr {$openY + 0.2}]

# well tie from vcm on the legs' bus to the guard ring, on metal3
term::put $feed $tieX 0
draw::stack 1 3 $tieX $feedMiddle
draw::stack 1 3 $tieX [expr {-$feedMiddle}]
draw::stack 1 3 $guardX 0
draw::rect metal3 [expr {$tieX - 0.2}] $feedMiddle [expr {$tieX + 0.2}] [expr {$legsY + $headMiddle}]
draw::rect metal3 [expr {$tieX - 0.2}] [expr {-$feedMiddle}] [expr {$tieX + 0.2}] 0.2
draw::rect metal3 [expr {$tieX - 0.2}] -0.2 $guardX 0.2

# ----------------------------------------------------------------------------
# Half: shunt pfet
# ----------------------------------------------------------------------------

term::put $shunt $shuntX $shuntY
foreach x $shuntCol index [lsearch -all $shuntCol *] {
    set x [expr {$shuntX + $x}]
    if {$index % 2} {
        term::via1 [expr {$x - 0.13}] [expr {$shuntY + 0.3}] [expr {$x + 0.13}] [expr {$shuntY + $shuntDiff}]
    } else {
        term::via1 [expr {$x - 0.13}] [expr {$shuntY - $shuntDiff}] [expr {$x + 0.13}] [expr {$shuntY - 0.3}]
    }
}
set low  [expr {$shuntX + [lindex $shuntCol 0]}]
set high [expr {$shuntX + [lindex $shuntCol end]}]
draw::rect metal2 [expr {$low - 0.2}] [expr {$shuntY + 0.3}] [expr {$high + 0.2}] [expr {$shuntY + $shuntDiff}]
draw::rect metal2 [expr {$low - 0.2}] [expr {$shuntY - $shuntDiff}] 0 [expr {$shuntY - 0.3}]
term::via2 [expr {$gpX - 0.5}] [expr {$shuntY + 0.5}] [expr {$gpX + 0.5}] [expr {$shuntY + $shuntDiff - 0.2}]

# gate bars, the upper one round the outside to open
foreach side {1 -1} {
    draw::rect metal1 [expr {$low + 0.04}] [expr {$shuntY + $side * ($shuntPad - 0.2)}] \
        [expr {$high - 0.04}] [expr {$shuntY + $side * ($shuntPad + 0.6)}]
    draw::stack 1 2 $shuntX [expr {$shuntY + $side * ($shuntPad + 0.35)}]
}
set joinX [expr {$low - 0.6}]
set y [expr {$shuntY + $shuntPad + 0.35}]
draw::rect metal2 [expr {$joinX - 0.2}] [expr {$y - 0.2}] $shuntX [expr {$y + 0.2}]
draw::rect metal2 [expr {$joinX - 0.2}] $openY [expr {$joinX + 0.2}] $y

# ----------------------------------------------------------------------------
# Half: termination legs
# ----------------------------------------------------------------------------
# From the outside: dummy, xrp1, xrp2. Upper heads on vcm, lower heads on inp,
# and the dummy's lower head up to its upper one.

term::put $legs $legsX $legsY
set lower [expr {$legsY - $headMiddle}]
set upper [expr {$legsY + $headMiddle}]
for {set index 0} {$index < 3} {incr index} {
    set x1 [expr {$dummy + $index * $pitch + 0.3}]
    set x2 [expr {$x1 + $legWidth - 0.6}]
    term::via1 $x1 [expr {$upper - 0.5}] $x2 [expr {$upper + 0.5}]
    if {$index > 0} {
        term::via1 $x1 [expr {$lower - 0.5}] $x2 [expr {$lower + 0.5}]
    }
}
draw::rect metal2 [expr {$tieX - 0.3}] [expr {$upper - 0.6}] 0 [expr {$upper + 0.6}]
draw::rect metal2 [expr {$dummy + $pitch + 0.2}] [expr {$lower - 0.6}] -0.54 [expr {$lower + 0.6}]
draw::rect metal1 [expr {$dummy + 0.02}] [expr {$legsY - $legsTop + 0.1}] [expr {$dummy + 0.5}] [expr {$legsY + $legsTop - 0.1}]
draw::stack 2 3 $tieX $upper

# inp from the top edge to the legs and the switch
draw::rect metal3 [expr {$inpX - 1.0}] 0.35 [expr {$inpX + 1.0}] $top
term::via2 [expr {$inpX - 0.8}] 0.8 [expr {$inpX + 0.8}] [expr {$strap - 0.35}]
term::via2 [expr {$inpX - 0.8}] [expr {$lower - 0.4}] [expr {$inpX + 0.8}] [expr {$lower + 0.4}]

# gp from the switch to the bottom edge
draw::rect metal3 [expr {$gpX - 0.7}] $bottom [expr {$gpX + 0.7}] -0.35
term::via2 [expr {$gpX - 0.5}] [expr {-$strap + 0.35}] [expr {$gpX + 0.5}] -0.8

# ----------------------------------------------------------------------------
# Top: halves and centre line
# ----------------------------------------------------------------------------

load ocola_term
term::put ocola_term_half 0 0
term::put ocola_term_half 0 0 h

# vcm down the centre line
draw::rect metal3 -0.25 [expr {$shuntY - 1.3}] 0.25 $top
foreach y [list $upper 2.75 [expr {$shuntY - 1.3}]] {
    draw::stack 2 3 0 $y
}

# close across the centre line to the buffer
lassign $logicCol leftColumn rightColumn
set drain [expr {$logicX + $leftColumn}]
draw::rect metal4 [expr {$wclampX - 0.2}] [expr {$shuntY - 0.2}] [expr {0.2 - $wclampX}] [expr {$shuntY + 0.2}]

# inn to the left capacitor on metal4, inp to the right one on metal5, each
# onto its top plate away from the bottom plate's strip
draw::stack 3 4 [expr {-$inpX}] 2.0
draw::rect metal4 [expr {$crossX - 0.3}] 1.7 [expr {0.3 - $inpX}] 2.3
draw::rect metal4 [expr {$crossX - 0.3}] $crossY [expr {$crossX + 0.3}] 2.3
draw::stack 3 5 $inpX 3.6
draw::rect metal5 [expr {$inpX - 0.8}] 2.8 [expr {0.0 - $crossX}] 4.4
set joinX [expr {-0.8 - $crossX}]
set joinY [expr {$crossY + $crossBottom - 1.0}]
draw::rect metal5 [expr {$joinX - 0.8}] [expr {$joinY - 0.8}] [expr {$joinX + 0.8}] 4.4
draw::stack 4 5 $joinX $joinY
draw::rect metal4 [expr {$joinX - 0.3}] $joinY [expr {$joinX + 0.3}] $crossY

# ----------------------------------------------------------------------------
# Top: switch drive
# ----------------------------------------------------------------------------
# Inverter at the left, buffer at the right, both with their sources on the
# outer column.

term::put $invp [expr {-$logicX}] $invpY
term::put $invn [expr {-$logicX}] $invnY
term::put $bufp $logicX $bufpY
term::put $bufn $logicX $invnY

# short: inverter gates, out at the bottom edge on metal2
set x [expr {-$logicX}]
lassign $invnPad low high
draw::rect metal1 [expr {$x - 0.2}] [expr {$invnY + $high - 0.2}] [expr {$x + 0.2}] [expr {$invpY + [lindex $invpPad 1]}]
draw::rect metal1 [expr {$x - 0.2}] [expr {$invnY + $low - 0.6}] [expr {$x + 0.2}] [expr {$invnY + $low + 0.2}]
draw::stack 1 2 $x [expr {$invnY + $low - 0.4}]
draw::rect metal2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$invnY + $low - 0.4}]

# open: inverter drains to the open line, which takes the buffer gates
set x [expr {-$logicX + $rightColumn}]
foreach y [list $invpY $invnY] span [list $invpContact $invnContact] {
    term::via1 [expr {$x - 0.13}] [expr {$y + [lindex $span 0]}] [expr {$x + 0.13}] [expr {$y + [lindex $span 1]}]
}
draw::rect metal2 [expr {$x - 0.16}] [expr {$invnY + [lindex $invnContact 0]}] [expr {$x + 0.16}] [expr {$openY + 0.2}]
draw::rect metal1 [expr {$logicX - 0.2}] [expr {$invnY + [lindex $bufnPad 0]}] \
    [expr {$logicX + 0.2}] [expr {$bufpY + [lindex $bufpPad 1]}]
draw::stack 1 2 $logicX $openY

# close: buffer drains
foreach y [list $bufpY $invnY] span [list $bufpContact $bufnContact] {
    term::via1 [expr {$drain - 0.13}] [expr {$y + [lindex $span 0]}] [expr {$drain + 0.13}] [expr {$y + [lindex $span 1]}]
    draw::rect metal2 [expr {$drain - 0.16}] [expr {$y + [lindex $span 0]}] [expr {$drain + 0.16}] [expr {$y + [lindex $span 1]}]
}
set y [expr {$invnY + ([lindex $bufnContact 0] + [lindex $bufnContact 1]) / 2.0}]
draw::stack 2 4 $drain $shuntY
draw::stack 2 3 $drain $y
draw::rect metal3 [expr {$drain - 0.2}] $y [expr {$drain + 0.2}] $shuntY

# vdd sources up to the ring, vss sources to a tap strip down to the ring
foreach side {-1 1} y [list $invpY $bufpY] {
    set x [expr {$side * ($logicX + $rightColumn)}]
    draw::rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {-$wellTop}]
}
foreach side {-1 1} {
    set x [expr {$side * ($logicX + $rightColumn)}]
    set edge [expr {$side * ($logicX + 1.2)}]
    draw::tap p [expr {min($edge, $edge + $side * 0.8)}] $bottom [expr {max($edge, $edge + $side * 0.8)}] [expr {$invnY + 1.0}]
    draw::rect metal1 [expr {min($x, $edge)}] [expr {$invnY - 0.3}] [expr {max($x, $edge)}] [expr {$invnY + 0.3}]
}

# ----------------------------------------------------------------------------
# Top: substrate ring and pins
# ----------------------------------------------------------------------------

draw::ring p $left $bottom [expr {-$left}] $top

draw::pin inp   metal3 [expr {$inpX - 1.0}] [expr {$top - 1.0}] [expr {$inpX + 1.0}] $top
draw::pin inn   metal3 [expr {-$inpX - 1.0}] [expr {$top - 1.0}] [expr {-$inpX + 1.0}] $top
draw::pin vcm   metal3 -0.25 [expr {$top - 1.0}] 0.25 $top
draw::pin gp    metal3 [expr {$gpX - 0.7}] $bottom [expr {$gpX + 0.7}] [expr {$bottom + 1.0}]
draw::pin gn    metal3 [expr {-$gpX - 0.7}] $bottom [expr {-$gpX + 0.7}] [expr {$bottom + 1.0}]
draw::pin short metal2 [expr {-$logicX - 0.2}] $bottom [expr {-$logicX + 0.2}] [expr {$bottom + 1.0}]
draw::pin vdd   metal1 [expr {$ringOut + 0.4}] -1.0 [expr {$ringIn - 0.4}] 1.0
draw::pin vss   metal1 $left -1.0 [expr {$left + 0.8}] 1.0

draw::finish
quit -noprompt
