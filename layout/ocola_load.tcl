# ============================================================================
# ocola_load.tcl   Load block of one gain-chain stage
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval ocola_load {
    namespace import ::draw::snap ::draw::box_to ::draw::rect
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc ocola_load::number {value} {
    set text [format %.3f [snap $value]]
    regsub {\.?0+$} $text {} text
    return $text
}

# Metal1 gets the via's extra overlap along y, metal2 along x
proc ocola_load::via1 {x y} {
    set x [snap $x]
    set y [snap $y]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ocola_load::via1_row {x1 x2 y} {
    set y [snap $y]
    rect m1   [expr {$x1 - 0.06}] [expr {$y - 0.16}] [expr {$x2 + 0.06}] [expr {$y + 0.16}]
    rect m2   [expr {$x1 - 0.06}] [expr {$y - 0.16}] [expr {$x2 + 0.06}] [expr {$y + 0.16}]
    rect via1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Tap strip under a metal1 bar 0.6 um tall, centred on y
proc ocola_load::tap_strip {kind x1 x2 y bar1 bar2} {
    if {$kind eq "p"} {
        set contact psc
        set implant psd
    } else {
        set contact nsc
        set implant nsd
    }
    rect $implant [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect li       [expr {$x1 - 0.08}] [expr {$y - 0.165}] [expr {$x2 + 0.08}] [expr {$y + 0.165}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon     $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1       $bar1 [expr {$y - 0.3}] $bar2 [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------

proc ocola_load::generate {device args} {
    set params [sky130::${device}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    magic::gencell_makecell sky130::$device {*}$params
}

proc ocola_load::bounds {cell} {
    load $cell
    select top cell
    set found [box values]
    select clear
    lmap value $found {magic::i2u $value}
}

# Bounding box in um of one layer of a generated cell, optionally within an area
proc ocola_load::extent {cell layer {area {}}} {
    load $cell
    select top cell
    if {$area ne ""} {
        box_to {*}$area
    }
    select clear
    select area $layer
    set found [select bbox]
    select clear
    lmap value $found {magic::i2u $value}
}

# Diffusion columns, gate pads and rows of a MOS cell with top contacts only
proc ocola_load::mos_geometry {cell count contact diffusion} {
    lassign [extent $cell $contact] cx1 cy1 cx2 cy2
    lassign [extent $cell $diffusion] dx1 dy1 dx2 dy2
    lassign [extent $cell polycont] px1 py1 px2 py2
    set pitch [expr {($cx2 - $cx1 - 0.17) / $count}]
    set columns {}
    set gates {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend columns [expr {$cx1 + 0.085 + $index * $pitch}]
        if {$index < $count} {
            lappend gates [expr {$cx1 + 0.085 + ($index + 0.5) * $pitch}]
        }
    }
    dict create \
        columns $columns \
        gates   $gates \
        pad     [expr {($px2 - $px1 - ($count - 1) * $pitch) / 2.0 + 0.06}] \
        bottom  $dy1 \
        top     $dy2 \
        padLow  [expr {$py1 - 0.03}] \
        padHigh [expr {$py2 + 0.03}] \
        bbox    [bounds $cell]
}

# Legs and metal1 end pads of a res_high_po cell
proc ocola_load::res_geometry {cell count width} {
    lassign [bounds $cell] bx1 by1 bx2 by2
    lassign [extent $cell ppolyres] rx1 ry1 rx2 ry2
    lassign [extent $cell m1 [list $bx1 $ry2 $bx2 $by2]] mx1 topLow mx2 topHigh
    lassign [extent $cell m1 [list $bx1 $by1 $bx2 $ry1]] mx1 bottomLow mx2 bottomHigh
    set pitch [expr {($rx2 - $rx1 - $width) / ($count - 1)}]
    set legs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend legs [expr {$rx1 + $width / 2.0 + $index * $pitch}]
    }
    dict create \
        legs       $legs \
        pad        [expr {($mx2 - $mx1 - ($count - 1) * $pitch) / 2.0}] \
        topLow     $topLow \
        topHigh    $topHigh \
        bottomLow  $bottomLow \
        bottomHigh $bottomHigh \
        bbox       [list $bx1 $by1 $bx2 $by2]
}

proc ocola_load::shift {geometry dx dy} {
    set moved [dict create]
    dict for {key value} $geometry {
        switch -- $key {
            columns - gates - legs {
                set value [lmap x $value {expr {$x + $dx}}]
            }
            bottom - top - padLow - padHigh - topLow - topHigh - bottomLow - bottomHigh {
                set value [expr {$value + $dy}]
            }
            bbox {
                lassign $value x1 y1 x2 y2
                set value [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            }
        }
        dict set moved $key $value
    }
    return $moved
}

# Place a generated cell with its left edge at x and its row key (or the
# bounding box's bottom) at y
proc ocola_load::place {cell geometry x key y} {
    lassign [dict get $geometry bbox] bx1 by1
    set reference [expr {$key eq "bbox" ? $by1 : [dict get $geometry $key]}]
    set lowest [snap [expr {$y - ($reference - $by1)}]]
    box_to $x $lowest $x $lowest
    getcell $cell
    shift $geometry [expr {[snap $x] - $bx1}] [expr {$lowest - $by1}]
}

# Fingers 0 and last are dummies. Each dummy gate is tied to its outer
# diffusion column, which shares a net with the column on its inner side.
proc ocola_load::tie_dummies {geometry} {
    set columns [dict get $geometry columns]
    set gates   [dict get $geometry gates]
    set pad     [dict get $geometry pad]
    set top     [dict get $geometry top]
    set low     [dict get $geometry padLow]
    set high    [dict get $geometry padHigh]
    foreach end {0 end} side {1 -1} {
        set column [lindex $columns $end]
        set gate [lindex $gates $end]
        rect m1 [expr {$column - 0.13}] $top [expr {$column + 0.13}] $high
        rect m1 [expr {$column - $side * 0.13}] $low [expr {$gate + $side * $pad}] $high
    }
}

# ----------------------------------------------------------------------------
# Half block
# ----------------------------------------------------------------------------
# The outn half, with the block's centre line at x = 0. From the bottom: the
# bleed in its n-well, the substrate ties, the load, the feedback legs and the
# shunts in a second n-well. The vdd spine runs up the outer edge.

proc ocola_load::draw_half {half params} {
    dict with params {}

    # ------------------------------------------------------------------------
    # Device cells
    # ------------------------------------------------------------------------

    # fingers as in the schematic, because the model bins by finger width
    if {$lnf % 2 != 0 || $bleed % 2 != 0} {
        error "ocola_load: lnf=$lnf and bleed=$bleed must be even, because fingers pair up on shared drains"
    }
    set loadCount  [expr {int($lnf)}]
    set loadWidth  10.0
    set bleedCount [expr {int($bleed)}]
    set bleedWidth 4.0
    set shuntSplit [expr {int(ceil($sw / 3.0 - 1e-9))}]
    set shuntWidth [format %.2f [expr {double($sw) / $shuntSplit}]]
    set shuntCount [expr {3 * $shuntSplit}]
    set legCount   [expr {$rm + 2}]

    set common {guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}

    # Metal1 covers the load's vdd columns only near the top, where the vdd bus
    # crosses. Full-height metal on both kinds of column adds about 0.09 fF per
    # um of width to the output, and the drains' extra resistance is harmless.
    set bus [expr {min(0.8, ($loadWidth - 0.9) / 2.0)}]
    set cover [expr {min(100, int(ceil(100.0 * ($bus + 0.7) / ($loadWidth - 0.12))))}]
    set loadCell [generate sky130_fd_pr__nfet_01v8_lvt {*}$common \
        w $loadWidth l $ll nf [expr {$loadCount + 2}] viasrc -$cover]

    # The bleed's output columns likewise carry metal1 only around their bus.
    # Its two outermost columns are of the same generator kind, and their metal
    # is restored below.
    set cover [expr {min(100, int(ceil(100.0 * 1.0 / ($bleedWidth - 0.12))))}]
    set bleedCell [generate sky130_fd_pr__pfet_01v8 {*}$common \
        w $bleedWidth l 0.5 nf [expr {$bleedCount + 2}] viadrn $cover]

    # A 0.15 um gate would get its contacts on alternate ends. The wider pitch
    # keeps every shunt contact on top, where the two control nets part.
    set shuntCell [generate sky130_fd_pr__pfet_01v8 {*}$common \
        w $shuntWidth l 0.15 nf $shuntCount min_allc 0 min_effl 0.3]

    set resDevice sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rw]]
    set resCell [generate $resDevice w $rw l $rl nx $legCount guard 0]

    set loadRow  [mos_geometry $loadCell  [expr {$loadCount + 2}]  ndiffc ndiff]
    set bleedRow [mos_geometry $bleedCell [expr {$bleedCount + 2}] pdiffc pdiff]
    set shuntRow [mos_geometry $shuntCell $shuntCount              pdiffc pdiff]
    set resRow   [res_geometry $resCell   $legCount $rw]

    cellname create $half
    load $half

    # ------------------------------------------------------------------------
    # Columns
    # ------------------------------------------------------------------------

    # Contacts keep clear of the centre line, because each half's cuts are
    # generated on their own.
    set pinEdge  0.35
    set strap1   0.55
    set strap2   1.35
    set inner    1.75
    set tapStart 0.3

    set widest 0.0
    foreach row [list $loadRow $bleedRow $shuntRow $resRow] {
        lassign [dict get $row bbox] x1 y1 x2 y2
        set widest [expr {max($widest, $inner + $x2 - $x1)}]
    }
    set spine1    [snap [expr {$widest + 0.5}]]
    set spine2    [expr {$spine1 + 1.0}]
    set halfWidth [expr {$spine2 + 0.2}]
    set tapEnd    [expr {$spine2 - 0.1}]

    # ------------------------------------------------------------------------
    # Bleed
    # ------------------------------------------------------------------------

    set y 0.5
    tap_strip n $tapStart $tapEnd $y 0 $spine2
    via1_row [expr {$spine1 + 0.1}] [expr {$spine2 - 0.1}] $y
    set tapBar [expr {$y + 0.3}]

    set bleedRow [place $bleedCell $bleedRow $inner bottom [expr {$y + 1.0}]]
    dict with bleedRow {}

    # sources down to the n-tap bar, drains onto a metal2 bus
    set middle [expr {($bottom + $top) / 2.0}]
    foreach column $columns index [lsearch -all $columns *] {
        if {$index % 2 == 0 && $index >= 2 && $index <= $bleedCount} {
            via1 $column $middle
            set lastDrain $column
        } else {
            set end [expr {$index % 2 == 0 ? $top : $bottom}]
            rect m1 [expr {$column - 0.115}] [expr {$tapBar - 0.1}] [expr {$column + 0.115}] $end
        }
    }
    rect m2 $strap1 [expr {$middle - 0.3}] [expr {$lastDrain + 0.16}] [expr {$middle + 0.3}]
    tie_dummies $bleedRow

    # gate bar, then over the inner dummy to the pb pin
    set first [lindex $gates 1]
    set last  [lindex $gates end-1]
    set pbLow  [expr {$padHigh + 0.2}]
    set pbHigh [expr {$padHigh + 0.8}]
    rect m1 [expr {$first - $pad}] $padLow [expr {$last + $pad}] $pbHigh
    rect m1 0 $pbLow [expr {$first + $pad}] $pbHigh
    rect m2 0 $pbLow $pinEdge $pbHigh
    via1 0.18 [expr {($pbLow + $pbHigh) / 2.0}]

    set wellTop [expr {max($pbHigh, [lindex $bbox 3]) + 0.3}]
    rect nwell 0 0 $halfWidth $wellTop

    # ------------------------------------------------------------------------
    # Substrate ties
    # ------------------------------------------------------------------------

    set y [expr {$wellTop + 0.6}]
    tap_strip p $tapStart $tapEnd $y 0 $spine2
    set vssPin [list [expr {$strap2 + 0.3}] [expr {$y - 0.3}] [expr {$spine1 - 0.3}] [expr {$y + 0.3}]]
    rect m2 {*}$vssPin
    via1_row [expr {$strap2 + 0.4}] [expr {$spine1 - 0.4}] $y

    # ------------------------------------------------------------------------
    # Load
    # ------------------------------------------------------------------------

    set loadRow [place $loadCell $loadRow $inner bottom [expr {$y + 0.75}]]
    dict with loadRow {}

    # sources on the lower bus, drains on the upper one
    set outLow  [expr {$bottom + 0.3}]
    set outHigh [expr {$outLow + $bus}]
    set vddHigh [expr {$top - 0.3}]
    set vddLow  [expr {$vddHigh - $bus}]
    foreach column $columns index [lsearch -all $columns *] {
        if {$index % 2 == 0 && $index >= 2 && $index <= $loadCount} {
            via1 $column [expr {($outLow + $outHigh) / 2.0}]
            set lastSource $column
        } else {
            via1 $column [expr {($vddLow + $vddHigh) / 2.0}]
        }
    }
    rect m2 $strap1 $outLow [expr {$lastSource + 0.16}] $outHigh
    rect m2 [expr {[lindex $columns 0] - 0.16}] $vddLow $spine2 $vddHigh
    tie_dummies $loadRow

    set outPin [list $strap1 0 $strap2 $outHigh]
    rect m2 {*}$outPin

    # ------------------------------------------------------------------------
    # Feedback resistor
    # ------------------------------------------------------------------------
    # The gate plate runs over the active pads and under the active legs. The
    # dummy legs keep clear of it and are shorted to vdd at both ends.

    set first     [lindex $gates 1]
    set last      [lindex $gates end-1]
    set plateLow  [expr {$padHigh + 0.2}]
    set plateHigh [expr {$padHigh + 0.6}]
    lassign [dict get $resRow bbox] x1 y1
    set resBottom [expr {max([lindex $bbox 3] + 0.6, $plateHigh + 0.3 - ([dict get $resRow bottomLow] - $y1))}]

    set resRow [place $resCell $resRow $inner bbox $resBottom]
    set legs   [dict get $resRow legs]
    set legPad [dict get $resRow pad]

    # Necks of at most 1 um keep the wide end pads from merging into metal
    # over 3 um square, which would need 0.28 um to the load's columns.
    set neck [expr {min($legPad, 0.5)}]
    set plateLeft  [expr {min($first - $pad, [lindex $legs 1] - $neck)}]
    set plateRight [expr {max($last + $pad, [lindex $legs $rm] + $neck)}]
    rect m1 [expr {$first - $pad}] $padLow [expr {$last + $pad}] $plateHigh
    rect m1 $plateLeft $plateLow $plateRight $plateHigh
    foreach x [lrange $legs 1 $rm] {
        rect m1 [expr {$x - $neck}] $plateLow [expr {$x + $neck}] [dict get $resRow bottomHigh]
    }

    set topLow  [dict get $resRow topLow]
    set topHigh [dict get $resRow topHigh]
    rect m1 [expr {[lindex $legs 0] - $legPad}] $topLow [expr {[lindex $legs end] + $legPad}] $topHigh
    foreach x [list [lindex $legs 0] [lindex $legs end]] {
        rect m1 [expr {$x - $neck}] [dict get $resRow bottomLow] [expr {$x + $neck}] $topHigh
    }
    set y [expr {($topLow + $topHigh) / 2.0}]
    via1 [lindex $legs end] $y
    rect m2 [expr {[lindex $legs end] - 0.16}] [expr {$y - 0.3}] $spine2 [expr {$y + 0.3}]

    # ------------------------------------------------------------------------
    # Peaking shunts
    # ------------------------------------------------------------------------

    set strapX     [lindex $legs 1]
    set barLow     [expr {[lindex [dict get $resRow bbox] 3] + 0.6}]
    set barHigh    [expr {$barLow + 0.36}]
    set wellBottom [expr {$barLow - 0.2}]

    set shuntRow [place $shuntCell $shuntRow $inner bottom [expr {$barHigh + 0.25}]]
    dict with shuntRow {}

    # sources onto a metal2 bar to the spine, drains down to the gate strap
    set middle [expr {($bottom + $top) / 2.0}]
    set drainLeft  $strapX
    set drainRight $strapX
    foreach column $columns index [lsearch -all $columns *] {
        if {$index % 2 == 0} {
            via1 $column $middle
        } else {
            rect m1 [expr {$column - 0.115}] $barLow [expr {$column + 0.115}] $bottom
            set drainLeft  [expr {min($drainLeft, $column)}]
            set drainRight [expr {max($drainRight, $column)}]
        }
    }
    rect m2 [expr {[lindex $columns 0] - 0.16}] [expr {$middle - 0.18}] $spine2 [expr {$middle + 0.18}]
    rect m1 [expr {$drainLeft - 0.2}] $barLow [expr {$drainRight + 0.2}] $barHigh

    set barY [expr {($barLow + $barHigh) / 2.0}]
    set legY [expr {([dict get $resRow bottomLow] + [dict get $resRow bottomHigh]) / 2.0}]
    via1 $strapX $barY
    via1 $strapX $legY
    rect m2 [expr {$strapX - 0.2}] $legY [expr {$strapX + 0.2}] $barY

    # peak1 drives the first two thirds of the fingers, peak0 the rest
    set split     [expr {2 * $shuntSplit}]
    set peak1Low  $padLow
    set peak1High [expr {$padLow + 0.6}]
    set peak0Low  [expr {$padLow + 1.0}]
    set peak0High [expr {$padLow + 1.6}]
    set riseHigh  [expr {$padLow + 1.3}]

    rect m1 [expr {[lindex $gates 0] - $pad}] $padLow [expr {[lindex $gates $split-1] + $pad}] $padHigh
    rect m1 0 $padLow [expr {[lindex $gates 0] + $pad}] $padHigh
    rect m1 0 $peak1Low $pinEdge $peak1High
    rect m2 0 $peak1Low $pinEdge $peak1High
    via1 0.18 [expr {($peak1Low + $peak1High) / 2.0}]

    rect m1 [expr {[lindex $gates $split] - $pad}] $padLow [expr {[lindex $gates end] + $pad}] $riseHigh
    rect m1 0 $peak0Low [expr {[lindex $gates $split] + $pad}] $riseHigh
    rect m1 0 $peak0Low $pinEdge $peak0High
    rect m2 0 $peak0Low $pinEdge $peak0High
    via1 0.18 [expr {($peak0Low + $peak0High) / 2.0}]

    set y [expr {max($peak0High + 0.5, [lindex $bbox 3] + 0.4)}]
    tap_strip n $tapStart $tapEnd $y 0 $spine2
    via1_row [expr {$spine1 + 0.1}] [expr {$spine2 - 0.1}] $y
    set height [snap [expr {$y + 0.5}]]
    rect nwell 0 $wellBottom $halfWidth $height

    # ------------------------------------------------------------------------
    # vdd spine
    # ------------------------------------------------------------------------

    rect m2 $spine1 0 $spine2 $height

    dict create \
        width  [snap $halfWidth] \
        height $height \
        out    $outPin \
        vdd    [list $spine1 0 $spine2 $height] \
        vss    $vssPin \
        pb     [list $pbLow $pbHigh] \
        peak0  [list $peak0Low $peak0High] \
        peak1  [list $peak1Low $peak1High] \
        centre $pinEdge
}

# Pin rectangle of the half in block coordinates, side -1 being the outp half
proc ocola_load::mirror {centre side rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set a [expr {$centre + $side * $x1}]
    set b [expr {$centre + $side * $x2}]
    list met2 [number [expr {min($a, $b)}]] [number $y1] [number [expr {max($a, $b)}]] [number $y2]
}

# ----------------------------------------------------------------------------
# Load block
# ----------------------------------------------------------------------------
# Draws cell with its lower-left corner at (0, 0) from the stage parameters
# lnf ll rw rl rm sw bleed, and returns its width, height and met2 pins.
# The cell that was loaded before the call is loaded again on return.

proc ocola_load_pair {cell params} {
    if {[cellname list exists $cell] ne "0"} {
        error "ocola_load_pair: cell $cell exists already"
    }
    set before [cellname list window]

    set half [ocola_load::draw_half ${cell}_half \
        [dict filter $params key lnf ll rw rl rm sw bleed]]
    set centre [dict get $half width]

    # the outn half as drawn, the outp half mirrored onto the left
    cellname create $cell
    load $cell
    ocola_load::box_to $centre 0 $centre 0
    getcell ${cell}_half
    ocola_load::box_to 0 0 0 0
    getcell ${cell}_half h

    set pins [dict create]
    dict set pins outp [list [ocola_load::mirror $centre -1 [dict get $half out]]]
    dict set pins outn [list [ocola_load::mirror $centre  1 [dict get $half out]]]
    foreach net {vdd vss} {
        dict set pins $net [list [ocola_load::mirror $centre -1 [dict get $half $net]] \
                                 [ocola_load::mirror $centre  1 [dict get $half $net]]]
    }
    set edge [dict get $half centre]
    foreach net {pb peak0 peak1} {
        lassign [dict get $half $net] low high
        dict set pins $net [list [ocola_load::mirror $centre 1 [list [expr {-$edge}] $low $edge $high]]]
    }

    # pin shapes again in this cell, so that labels above find metal here
    dict for {net rectangles} $pins {
        foreach rectangle $rectangles {
            ocola_load::rect m2 {*}[lrange $rectangle 1 4]
        }
    }

    if {$before ne "(UNNAMED)" && [cellname list exists $before] ne "0"} {
        load $before
    }
    dict create \
        width  [ocola_load::number [expr {2 * $centre}]] \
        height [ocola_load::number [dict get $half height]] \
        pins   $pins
}
