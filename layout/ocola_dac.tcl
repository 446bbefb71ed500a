# ============================================================================
# ocola_dac.tcl   Layout of the six-bit trim current DAC
# ============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval dac {
    variable schematic [file join $draw::root cells ocola_dac.spice]
}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
# Returns the unit count of every bit (h is the half step), and the w and l
# of the unit, of each steering pair and of the inverter's two devices.

proc dac::read_schematic {path} {
    set file [open $path]
    set cards [regsub -all {\n\+} [string tolower [read $file]] " "]
    close $file
    set found {}
    set counts {}
    set inside ""
    foreach card [split $cards \n] {
        set words [regexp -all -inline {\S+} $card]
        set name [lindex $words 0]
        set size {}
        foreach key {w l} {
            if {[regexp " $key=(\[0-9.\]+)" $card -> value]} {
                lappend size $value
            }
        }
        if {$name eq ".subckt"} {
            set inside [lindex $words 1]
        } elseif {[regexp {^xu(\d|h)(_\d+)?$} $name -> bit]} {
            dict incr counts $bit
        } elseif {$inside eq "ocola_dac_unit" && $name eq "xm1"} {
            dict set found unit $size
        } elseif {$inside eq "ocola_dac_inv" && $name in {xmn xmp}} {
            dict set found $name $size
        } elseif {[regexp {^xs(\d|h)p$} $name -> bit]} {
            dict set found switch $bit $size
        }
    }
    dict set found counts $counts
}

# ----------------------------------------------------------------------------
# Common-centroid arrangement
# ----------------------------------------------------------------------------
# Every bit with an even count takes cells in pairs mirrored through the
# centre of the array. The two odd units (bit 0 and the half step) share the
# pair of cells at the centre. The cells of the lower half are ranked by a
# nested checkerboard code, and a largest-deficit round robin deals them out,
# so bit 5 takes one checkerboard, bit 4 half of the other, and so on.

proc dac::rank {x y} {
    set value 0
    for {set level 0} {$level < 12} {incr level} {
        set parity [expr {($x + $y) & 1}]
        set value [expr {$value | ($parity << $level)}]
        lassign [list [expr {($x + $y - $parity) / 2}] [expr {($x - $y - $parity) / 2}]] x y
    }
    return $value
}

proc dac::arrange {counts columns} {
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set rows [expr {int(ceil($total / double($columns)))}]
    incr rows [expr {$rows % 2}]
    set grid [lrepeat $rows [lrepeat $columns dummy]]

    set odd [dict keys [dict filter $counts script {bit count} {expr {$count % 2}}]]
    if {[llength $odd] != 2} {
        error "ocola_dac: expected two bits with an odd unit count, found '$odd'"
    }
    set row0 [expr {$rows / 2 - 1}]
    set column0 [expr {$columns / 2 - 1}]
    lset grid $row0 $column0 [lindex $odd 0]
    lset grid [expr {$row0 + 1}] [expr {$column0 + 1}] [lindex $odd 1]

    set pairs [dict map {bit count} $counts {expr {$count / 2}}]
    set spare [expr {$rows * $columns / 2 - 1 - [tcl::mathop::+ {*}[dict values $pairs]]}]
    dict set pairs dummy $spare

    set cells {}
    for {set row 0} {$row <= $row0} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row != $row0 || $column != $column0} {
                lappend cells [list [rank [expr {$column - $column0}] [expr {$row - $row0}]] $row $column]
            }
        }
    }
    set cells [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $cells]]]

    set credit [dict map {bit count} $pairs {expr {0.0}}]
    set share [expr {double([llength $cells])}]
    foreach cell $cells {
        lassign $cell -> row column
        set best ""
        dict for {bit count} $pairs {
            dict set credit $bit [expr {[dict get $credit $bit] + $count / $share}]
            if {$best eq "" || [dict get $credit $bit] > [dict get $credit $best] + 1e-9} {
                set best $bit
            }
        }
        dict set credit $best [expr {[dict get $credit $best] - 1}]
        lset grid $row $column $best
        lset grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] $best
    }
    return $grid
}

# ----------------------------------------------------------------------------
# Vias with their least pads
# ----------------------------------------------------------------------------
# draw::stack pads every level to 0.5 um, which does not fit 0.34 um tracks
# at 0.64 um pitch. Metal1 and metal2 overlap via1 along y and x.

proc dac::via1 {x y} {
    lassign [list [draw::snap $x] [draw::snap $y]] x y
    draw::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw::rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 with both pads wide, for a metal1 bar 0.26 um tall
proc dac::via1_flat {x y} {
    lassign [list [draw::snap $x] [draw::snap $y]] x y
    draw::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc dac::via2 {x y} {
    lassign [list [draw::snap $x] [draw::snap $y]] x y
    draw::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    draw::rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    draw::rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc dac::via3 {x y} {
    lassign [list [draw::snap $x] [draw::snap $y]] x y
    draw::rect metal3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    draw::rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    draw::rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------
# A device is placed by the lower left corner of its diffusion, and put
# returns its contact columns and gate pads in microns, left to right.

proc dac::device {model args} {
    set cell [draw::device $model guard 0 {*}$args]
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    set diffusion [draw::bounds $cell ${kind}diff]
    set contact [draw::bounds $cell ${kind}diffc]
    set pads [draw::bounds $cell polycont]
    set count [dict get $args nf]
    load $draw::top
    dict create cell $cell diffusion $diffusion contact $contact pads $pads count $count \
        width [expr {[lindex $diffusion 2] - [lindex $diffusion 0]}] \
        height [expr {[lindex $diffusion 3] - [lindex $diffusion 1]}]
}

proc dac::put {device x y} {
    lassign [draw::bounds [dict get $device cell]] bx1 by1
    lassign [dict get $device diffusion] dx1 dy1
    draw::place [dict get $device cell] [expr {$x - $dx1 + $bx1}] [expr {$y - $dy1 + $by1}]

    lassign [dict get $device contact] cx1 cy1 cx2 cy2
    set count [dict get $device count]
    set step [expr {($cx2 - $cx1 - 0.17) / $count}]
    set columns {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend columns [expr {$x - $dx1 + $cx1 + 0.085 + $index * $step}]
    }

    lassign [dict get $device pads] px1 py1 px2 py2
    set half [expr {$count == 1 ? ($px2 - $px1) / 2.0 : ($px2 - $px1 - $step) / 2.0}]
    set gates [lmap column [lrange $columns 0 end-1] {expr {$column - $cx1 - 0.085 + $px1 + $half}}]
    set padY [expr {$y - $dy1 + ($py1 + $py2) / 2.0}]
    dict create columns $columns gates $gates padY $padY top [expr {$y + [dict get $device height]}]
}

# metal1 from a contact column to a pad or rail at height y
proc dac::strap {x y1 y2} {
    draw::rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

set design  [dac::read_schematic $dac::schematic]
set counts  [dict get $design counts]
set columns 8
set grid    [dac::arrange $counts $columns]
set rows    [llength $grid]
lassign [dict get $design unit] unitW unitL

draw::begin ocola_dac

set pair   [dac::device sky130_fd_pr__nfet_01v8 w $unitW l $unitL nf 2 topc 1 botc 0]
set single [dac::device sky130_fd_pr__nfet_01v8 w $unitW l $unitL nf 1 topc 1 botc 0]

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Units sit in pairs that share a source, so every unit has its own drain
# and any two bits can be neighbours. Each row has a ptap vss rail below
# and its nbd gate bar above, and one metal3 track for each bit that it
# holds. The tracks reach metal4 buses that rise to the steering pairs. A
# dummy row lies above and below, and a dummy unit ends every row.

set bits      {0 1 2 3 4 5 h}
set gap       0.3
set ring      0.5
set trackW    0.34
set trackStep 0.64
set tracks    [tcl::mathfunc::max {*}[lmap row $grid {
    llength [lsearch -all -inline -not -exact [lsort -unique $row] dummy]}]]
set rowStep   [draw::snap [expr {max(2.56, $tracks * $trackStep)}]]
set pairW     [dict get $pair width]
set singleW   [dict get $single width]

set arrayX1  0
set firstX   [expr {$arrayX1 + $ring + 0.35}]
set pairX0   [expr {$firstX + $singleW + $gap}]
set lastX    [expr {$pairX0 + $columns / 2 * ($pairW + $gap)}]
set arrayX2  [expr {$lastX + $singleW + 0.35 + $ring}]
set centreX  [expr {($pairX0 + $lastX - $gap) / 2.0}]

# steering columns, one per bit, centred on the array
set steerStep 2.5
set busX [dict create]
foreach bit $bits index {-3 -2 -1 0 1 2 3} {
    dict set busX $bit [draw::snap [expr {$centreX + $index * $steerStep}]]
}

set busLow [dict create]
for {set line 0} {$line <= $rows + 1} {incr line} {
    set base [expr {$line * $rowStep}]
    draw::tap p $arrayX1 $base $arrayX2 [expr {$base + 0.5}]
    set y [expr {$base + 0.84}]
    set active [expr {$line >= 1 && $line <= $rows}]
    set labels [expr {$active ? [lindex $grid [expr {$line - 1}]] : [lrepeat $columns dummy]}]

    # end dummies, gate tied to the outer contact
    foreach x [list $firstX $lastX] outer {0 end} {
        set placed [dac::put $single $x $y]
        set top [dict get $placed top]
        set column [lindex [dict get $placed columns] $outer]
        foreach contact [dict get $placed columns] {
            dac::strap $contact [expr {$base + 0.4}] $top
        }
        set gate [lindex [dict get $placed gates] 0]
        draw::rect metal1 [expr {min($column - 0.115, $gate)}] [expr {$top - 0.1}] \
            [expr {max($column + 0.115, $gate)}] [expr {$top + 0.39}]
    }

    set nets [lsort [lsearch -all -inline -not -exact [lsort -unique $labels] dummy]]
    set busY [expr {$top + 0.275}]
    set barX1 {}
    for {set index 0} {$index < $columns / 2} {incr index} {
        set placed [dac::put $pair [expr {$pairX0 + $index * ($pairW + $gap)}] $y]
        lassign [dict get $placed columns] left source right
        dac::strap $source [expr {$base + 0.4}] [expr {$y + 0.4}]
        if {$barX1 eq ""} {
            set barX1 [expr {[lindex [dict get $placed gates] 0] - 1.8}]
        }
        set barX2 [expr {[lindex [dict get $placed gates] 1] + 1.8}]
        foreach x [list $left $right] label [lrange $labels [expr {2 * $index}] [expr {2 * $index + 1}]] {
            if {$label eq "dummy"} {
                dac::strap $x [expr {$base + 0.4}] [expr {$y + 0.4}]
                continue
            }
            set trackY [expr {$base + 0.32 + [lsearch -exact $nets $label] * $trackStep}]
            dac::via1 $x [expr {$y + $unitW / 2.0}]
            draw::rect metal2 [expr {$x - 0.16}] [expr {min($y + $unitW / 2.0, $trackY) - 0.185}] \
                [expr {$x + 0.16}] [expr {max($y + $unitW / 2.0, $trackY) + 0.185}]
            dac::via2 $x $trackY
            dict lappend drains $line,$label $x
        }
        if {$index == 1 || $index == 2} {
            dict set nbdX $index $source
        }
    }

    # gate bar: nbd in unit rows, vss through the end dummies in dummy rows
    if {$active} {
        draw::rect metal1 $barX1 [expr {$busY - 0.13}] $barX2 [expr {$busY + 0.13}]
        dict for {index x} $nbdX {
            dac::via1_flat $x $busY
        }
    } else {
        draw::rect metal1 [expr {$firstX + 0.2}] [expr {$busY - 0.13}] \
            [expr {$lastX + $singleW - 0.2}] [expr {$busY + 0.13}]
    }

    foreach label $nets {
        set trackY [expr {$base + 0.32 + [lsearch -exact $nets $label] * $trackStep}]
        set xs [concat [dict get $drains $line,$label] [dict get $busX $label]]
        draw::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$trackY - $trackW / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$trackY + $trackW / 2.0}]
        dac::via3 [dict get $busX $label] $trackY
        if {![dict exists $busLow $label]} {
            dict set busLow $label $trackY
        }
    }
}
set arrayTop [expr {($rows + 2) * $rowStep}]
draw::tap p $arrayX1 $arrayTop $arrayX2 [expr {$arrayTop + 0.5}]
set arrayTop [expr {$arrayTop + 0.5}]

# nbd lines down to the pins
dict for {index x} $nbdX {
    draw::rect metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] [expr {$arrayTop - 0.5}]
    draw::pin nbd metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.5
}

# ----------------------------------------------------------------------------
# Outputs and steering pairs
# ----------------------------------------------------------------------------
# Every pair is one two-finger device whose shared contact is the bit's
# node, with its outn finger on the left and its outp finger on the right.
# The half step's pair is turned round, so that halfb reaches its outp
# finger in the same column as the other bits' d. outp and outn run side by
# side below the pairs and cross the same buses.

set lineH  0.4
set outnY  [expr {$arrayTop + 0.8}]
set outpY  [expr {$outnY + $lineH + 0.8}]
set steerY [expr {$outpY + $lineH + 0.6}]

set tallest 0
foreach bit $bits {
    set tallest [expr {max($tallest, [lindex [dict get $design switch $bit] 0])}]
}
set viaY [expr {$steerY + $tallest + 0.75}]

set lineX1 [expr {[dict get $busX 0] - 1.0}]
foreach bit $bits {
    lassign [dict get $design switch $bit] w l
    set extra [expr {$l < 0.3 ? {min_allc 0 min_effl 0.3} : {}}]
    set switch [dac::device sky130_fd_pr__nfet_01v8_lvt w $w l $l nf 2 topc 1 botc 0 {*}$extra]
    set x [expr {[dict get $busX $bit] - [dict get $switch width] / 2.0}]
    set placed [dac::put $switch $x $steerY]
    lassign [dict get $placed columns] left middle right
    set padY [dict get $placed padY]

    set sides [expr {$bit eq "h" ? {outp outn} : {outn outp}}]
    foreach column [list $left $right] side $sides {
        set lineY [expr {$side eq "outp" ? $outpY : $outnY}]
        dac::strap $column $lineY [expr {$steerY + 0.2}]
        dac::via1 $column [expr {$lineY + $lineH / 2.0}]
    }

    # node up to its bus
    set nodeY [expr {$steerY + $w / 2.0}]
    dac::via1 $middle $nodeY
    dac::via2 $middle $nodeY
    draw::rect metal3 [expr {$middle - 0.19}] [expr {$nodeY - 0.32}] \
        [expr {$middle + 0.19}] [expr {$nodeY + 0.32}]
    dac::via3 $middle $nodeY
    draw::rect metal4 [expr {$middle - 0.17}] [expr {[dict get $busLow $bit] - 0.17}] \
        [expr {$middle + 0.17}] [expr {$nodeY + 0.17}]

    # gate pads up to the via row, then onto the columns' lines
    foreach gate [dict get $placed gates] lineX [list [expr {$middle - 0.295}] [expr {$middle + 0.295}]] {
        draw::rect metal1 [expr {$gate - 0.13}] [expr {$padY - 0.1}] [expr {$gate + 0.13}] [expr {$viaY + 0.16}]
        dac::via1 $gate $viaY
        draw::rect metal2 [expr {min($gate, $lineX) - 0.16}] [expr {$viaY - 0.13}] \
            [expr {max($gate, $lineX) + 0.16}] [expr {$viaY + 0.13}]
    }
}
set lineX2 [expr {[dict get $busX h] + 1.6}]
foreach lineY [list $outnY $outpY] name {outn outp} {
    draw::rect metal2 $lineX1 $lineY $lineX2 [expr {$lineY + $lineH}]
    draw::pin $name metal2 [expr {$lineX2 - 0.5}] $lineY $lineX2 [expr {$lineY + $lineH}]
}

# ----------------------------------------------------------------------------
# Inverters
# ----------------------------------------------------------------------------
# The n and p gate pads face each other across the well edge. d runs down
# the right of each column to the inverter's input and the outp finger, and
# the complement down the left to the outn finger.

lassign [dict get $design xmn] nW nL
lassign [dict get $design xmp] pW pL
set nfet [dac::device sky130_fd_pr__nfet_01v8 w $nW l $nL nf 1 topc 1 botc 0]
set pfet [dac::device sky130_fd_pr__pfet_01v8 w $pW l $pL nf 1 topc 0 botc 1]

set vssY [expr {$viaY + 0.36}]
set nY   [expr {$vssY + 0.84}]
set pY   [expr {$nY + $nW + 1.0}]
set vddY [expr {$pY + $pW + 0.34}]
set topY [expr {$vddY + 0.5 + 0.5}]
draw::tap p $arrayX1 $vssY $arrayX2 [expr {$vssY + 0.5}]
draw::rect nwell $arrayX1 [expr {$pY - 0.5}] $arrayX2 [expr {$vddY + 0.68}]
draw::tap n [expr {$arrayX1 + 0.2}] $vddY [expr {$arrayX2 - 0.2}] [expr {$vddY + 0.5}]

foreach bit $bits {
    set middle [dict get $busX $bit]
    set left [expr {$middle - 0.295}]
    set right [expr {$middle + 0.295}]
    set gate [expr {$middle - 0.515}]
    set n [dac::put $nfet [expr {$gate - [dict get $nfet width] / 2.0}] $nY]
    set p [dac::put $pfet [expr {$gate - [dict get $pfet width] / 2.0}] $pY]
    lassign [dict get $n columns] source drain

    dac::strap $source [expr {$vssY + 0.3}] [expr {$nY + 0.3}]
    dac::strap [lindex [dict get $p columns] 0] [expr {$pY + 0.3}] [expr {$vddY + 0.2}]
    dac::via1 $drain [expr {$nY + $nW / 2.0}]
    dac::via1 [lindex [dict get $p columns] 1] [expr {$pY + $pW / 2.0}]

    # input pads joined in poly and metal1, then across to the d line
    set inputY [expr {([dict get $n padY] + [dict get $p padY]) / 2.0}]
    draw::rect poly [expr {$gate - 0.165}] [dict get $n padY] [expr {$gate + 0.165}] [dict get $p padY]
    draw::rect metal1 [expr {$gate - 0.145}] [dict get $n padY] [expr {$gate + 0.145}] [dict get $p padY]
    draw::rect metal1 [expr {$gate - 0.145}] [expr {$inputY - 0.13}] [expr {$right + 0.16}] [expr {$inputY + 0.13}]
    dac::via1_flat $right $inputY

    # complement from the drains down to the via row
    draw::rect metal2 [expr {$left - 0.16}] $viaY [expr {$left + 0.16}] [expr {$pY + $pW / 2.0}]

    # d from the top edge, down to the outp finger except in the half column
    set name [expr {$bit eq "h" ? "half" : "d$bit"}]
    set low [expr {$bit eq "h" ? $inputY : $viaY}]
    draw::rect metal2 [expr {$right - 0.16}] $low [expr {$right + 0.16}] $topY
    draw::pin $name metal2 [expr {$right - 0.16}] [expr {$topY - 0.5}] [expr {$right + 0.16}] $topY
}

# The half step's outn finger is always on: its gate goes up the column's
# right edge to vdd.
set tieX [expr {[dict get $busX h] + 0.9}]
draw::rect metal2 [expr {[dict get $busX h] + 0.295}] [expr {$viaY - 0.13}] \
    [expr {$tieX + 0.16}] [expr {$viaY + 0.13}]
draw::rect metal2 [expr {$tieX - 0.16}] [expr {$viaY - 0.13}] [expr {$tieX + 0.16}] [expr {$vddY + 0.25}]
dac::via1_flat $tieX [expr {$vddY + 0.25}]

# ----------------------------------------------------------------------------
# Substrate ring and supply pins
# ----------------------------------------------------------------------------

foreach x [list $arrayX1 [expr {$arrayX2 - $ring}]] {
    draw::tap p $x 0 [expr {$x + $ring}] [expr {$vssY + 0.5}]
}
draw::pin vss metal1 $arrayX1 0 [expr {$arrayX1 + 2.0}] 0.5
draw::pin vdd metal1 [expr {$arrayX1 + 0.2}] $vddY [expr {$arrayX1 + 2.2}] [expr {$vddY + 0.5}]

draw::finish
