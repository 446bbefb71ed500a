# ============================================================================
# draw.tcl   Drawing primitives shared by the layout scripts
# ============================================================================
# Coordinates are microns on the 5 nm manufacturing grid. Magic's internal
# units stay in force, because the kit's generators draw other shapes when
# `units microns` is set.

namespace eval draw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    namespace export snap box_to rect
}

# ----------------------------------------------------------------------------
# Grid and boxes
# ----------------------------------------------------------------------------

proc draw::snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc draw::box_to {x1 y1 x2 y2} {
    box values {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum [snap $value]}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box_to $x1 $y1 $x2 $y2
    paint $layer
}

# port label over a rectangle of its layer
proc draw::pin {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box_to $x1 $y1 $x2 $y2
    label $text c $layer
}

# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

# stacked vias from layer `from` up to layer `to` centred on (x, y), where
# 0 is li and 1 to 5 are metal1 to metal5
proc draw::stack {from to x y} {
    set cuts {0 {mcon 0.17 0.23 0.29} 1 {via1 0.26 0.32 0.32}
              2 {via2 0.28 0.40 0.44} 3 {via3 0.32 0.44 0.44}
              4 {via4 1.18 1.24 1.60}}
    set names {0 li 1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $cuts $level] cut size lower upper
        foreach layer [list [dict get $names $level] [dict get $names [expr {$level + 1}]]] pad [list $lower $upper] {
            set half [expr {$pad / 2.0 + 0.03}]
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        set half [expr {$size / 2.0}]
        rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# ----------------------------------------------------------------------------
# Well and substrate ties
# ----------------------------------------------------------------------------

# A strip of contacts under metal1, along its longer side. kind p ties the
# substrate or a p-well, kind n an n-well (the caller draws the well).
proc draw::tap {kind x1 y1 x2 y2} {
    set implant [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $implant $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
        rect locali   [expr {$x1 + 0.1}] [expr {$middle - 0.17}]  [expr {$x2 - 0.1}] [expr {$middle + 0.17}]
        rect viali    [expr {$x1 + 0.3}] [expr {$middle - 0.085}] [expr {$x2 - 0.3}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
        rect locali   [expr {$middle - 0.17}]  [expr {$y1 + 0.1}] [expr {$middle + 0.17}]  [expr {$y2 - 0.1}]
        rect viali    [expr {$middle - 0.085}] [expr {$y1 + 0.3}] [expr {$middle + 0.085}] [expr {$y2 - 0.3}]
    }
}

# four tap strips of width w around a rectangle, outer edge on the rectangle
proc draw::ring {kind x1 y1 x2 y2 {w 0.8}} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $kind $x1 [expr {$y2 - $w}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $w}] $y2
    tap $kind [expr {$x2 - $w}] $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Kit devices and cells
# ----------------------------------------------------------------------------

# a device from the kit's generator, with the given parameters over its
# defaults; returns the new cell's name
proc draw::device {model args} {
    set parameters [sky130::${model}_defaults]
    foreach {key value} $args {dict set parameters $key $value}
    magic::gencell_makecell sky130::$model {*}$parameters
}

# bounding box of a cell in microns, or of one of its layers, with the top
# cell loaded again afterwards
proc draw::bounds {cell {layer ""}} {
    variable top
    load $cell
    select top cell
    if {$layer ne ""} {
        select clear
        select area $layer
    }
    set found [expr {$layer eq "" ? [box values] : [select bbox]}]
    select clear
    if {[info exists top]} {load $top}
    lmap value $found {magic::i2u $value}
}

# place a cell with the lower left corner of its bounding box at (x, y),
# inside the top cell that begin opened
proc draw::place {cell x y} {
    lassign [bounds $cell] bx1 by1
    box_to [expr {$x - $bx1}] [expr {$y - $by1}] [expr {$x - $bx1}] [expr {$y - $by1}]
    getcell $cell child 0 0
}

# Each block keeps its Magic cells in build/layout/CELL/, so that blocks
# drawn at the same time never share a generated cell's file.

proc draw::begin {cell} {
    variable root
    variable top $cell
    set folder [file join $root build layout $cell]
    file delete -force $folder
    file mkdir $folder
    cd $folder
    cellname create $cell
    load $cell
}

proc draw::finish {} {
    variable root
    variable top
    load $top
    select top cell
    writeall force {*}[lsearch -all -inline -not [cellname list allcells] (UNNAMED)]
    gds write [file join $root build layout $top.gds]
    lassign [bounds $top] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $top [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
