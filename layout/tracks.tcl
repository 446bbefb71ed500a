# ============================================================================
# tracks.tcl   Device rows and metal2 tracks of the comparator and bias
# ============================================================================
# Sourced inside a block's namespace, so that its procedures and variables
# belong to that block.

variable cards  {}
variable cells  {}
variable tracks {}
variable risers {}

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

# instance name -> {d g s b model w l nf}, from the cell's device cards
proc read_cards {path} {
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

proc range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# bounding box of one layer of a cell, in microns
proc extent {cell layer} {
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
proc generate {model w l nf side} {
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
proc mos {name x y side {order sd} {nets {}} {gates {}}} {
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

proc via1 {x y} {
    draw::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc on_track {net x y} {
    variable tracks
    set key [format %.3f $y]
    set nets [expr {[dict exists $tracks $key] ? [dict get $tracks $key] : {}}]
    dict lappend nets $net $x
    dict set tracks $key $nets
}

# A level is a track height, or {metal1 y} for a tap strip that the stub
# joins without a via.
proc stub {net x low high level} {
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
proc connect {device columnLevels {gateLevels {}}} {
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

proc riser {net x args} {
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
            error "[namespace tail [namespace current]]: riser of $net at $x is too close to that of $name"
        }
    }
    lappend risers [list $net $x $low $high]
    draw::rect metal3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
}

# metal2 tracks, 0.3 um wide, 0.25 um past their outer vias
proc draw_tracks {} {
    variable tracks
    dict for {y nets} $tracks {
        set spans [lsort -real -index 1 [lmap {net xs} $nets {
            list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]}]]
        foreach span $spans next [lrange $spans 1 end] {
            lassign $span net x1 x2
            if {$next ne "" && [lindex $next 1] < $x2 + 0.14} {
                error "[namespace tail [namespace current]]: tracks of $net and [lindex $next 0] meet at y = $y"
            }
            draw::rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        }
    }
}

# A dummy finger's gate pad joins the outer column, which shares its net
# with the column inside.
proc tie_dummies {device} {
    dict with device {}
    foreach end {0 end} side {1 -1} {
        set column [lindex $columns $end 0]
        set gate   [lindex $gates $end 0]
        draw::rect metal1 [expr {$column - 0.115}] [expr {$top - 0.1}] [expr {$column + 0.115}] $padHigh
        draw::rect metal1 [expr {$column - $side * 0.115}] $padLow [expr {$gate + $side * 0.23}] $padHigh
    }
}
