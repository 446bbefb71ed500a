# ============================================================================
# ocola_chain.tcl   Layout of the four-stage CML gain chain
# ============================================================================

source [file join [file dirname [file normalize [info script]]] ocola_load.tcl]

# Everything below lives in its own namespace, so that helpers named like
# Magic's commands (wire, path) shadow neither Magic nor the load script.
namespace eval ocola_chain {

namespace import ::draw::snap ::draw::rect

variable root   [file dirname [file dirname [file normalize [info script]]]]
variable outdir [file join $root build layout]
variable units  {}
variable wiring {}

# ----------------------------------------------------------------------------
# Stage parameters from the schematic
# ----------------------------------------------------------------------------

proc spice_cards {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

proc card_values {card} {
    set values {}
    foreach word [regexp -all -inline {\S+} $card] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            if {![string is double -strict $value]} {
                error "ocola_chain: $key=$value is not a plain number in '$card'"
            }
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

proc load_values {card} {
    set values {}
    dict for {key value} [card_values $card] {
        dict set values [dict get {nf lnf l ll rw rw rl rl rm rm sw sw} $key] $value
    }
    return $values
}

# xs1..xs4 of .subckt ocola_chain and the loads of ocola_load1..4, over the
# defaults of .subckt ocola_stage and .subckt ocola_load
proc read_stages {path} {
    set defaults {}
    set stages {}
    set loads {}
    set inside ""
    foreach card [spice_cards $path] {
        set words [regexp -all -inline {\S+} [string tolower $card]]
        switch -- [lindex $words 0] {
            .subckt {
                set inside [lindex $words 1]
                if {$inside eq "ocola_stage"} {
                    set defaults [dict merge $defaults [card_values $card]]
                } elseif {$inside eq "ocola_load"} {
                    set defaults [dict merge $defaults [load_values $card]]
                }
            }
            .ends {
                set inside ""
            }
            default {
                if {$inside eq "ocola_chain" && [regexp {^xs(\d+)$} [lindex $words 0] -> number]} {
                    lappend stages [list $number [card_values $card]]
                } elseif {[regexp {^ocola_load(\d+)$} $inside -> number] && [lsearch -exact $words ocola_load] > 0} {
                    dict set loads $number [load_values $card]
                }
            }
        }
    }
    foreach key {pnf pl tail bleed lnf ll rw rl rm sw} {
        if {![dict exists $defaults $key]} {
            error "ocola_chain: $path gives no default for $key"
        }
    }
    if {[lsort -integer [lmap stage $stages {lindex $stage 0}]] ne {1 2 3 4}} {
        error "ocola_chain: .subckt ocola_chain in $path needs exactly the stages xs1 to xs4"
    }
    if {[lsort -integer [dict keys $loads]] ne {1 2 3 4}} {
        error "ocola_chain: $path needs exactly the loads ocola_load1 to ocola_load4"
    }
    set result {}
    foreach stage [lsort -integer -index 0 $stages] {
        set number [lindex $stage 0]
        lappend result [dict merge $defaults [lindex $stage 1] [dict get $loads $number]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Drawing primitives (microns)
# ----------------------------------------------------------------------------
# Magic's internal units stay in force throughout. The generators draw other
# shapes when `units microns` is set.

proc label_at {text layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $text c $layer
}

proc to_um {values} {
    set scale [cif scale out]
    return [lmap value $values {expr {$value * $scale}}]
}

# Shapes on metal3, metal4, via2 and via3 are kept with their nets for
# check_wiring.
proc wire {net layer x1 y1 x2 y2} {
    variable wiring
    set box [list [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
    rect $layer {*}$box
    if {$layer in {metal3 metal4 via2 via3}} {
        lappend wiring [list $net $layer {*}$box]
    }
}

# straight wire of the given width between two points on one axis
proc path {net layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        wire $net $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        wire $net $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# vias from metal `from` up to metal `to` at (x, y)
proc drop {net from to x y} {
    set sizes {1 {via1 0.30 0.44 0.44} 2 {via2 0.30 0.50 0.50} 3 {via3 0.34 0.50 0.50}}
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $sizes $level] cut size lower upper
        foreach layer [list metal$level metal[expr {$level + 1}]] pad [list $lower $upper] {
            set half [expr {$pad / 2.0}]
            wire $net $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        set half [expr {$size / 2.0}]
        wire $net $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# p+ substrate tie under a rectangle of metal1
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect psc    [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
        rect locali [expr {$x1 + 0.1}] [expr {$middle - 0.17}]  [expr {$x2 - 0.1}] [expr {$middle + 0.17}]
        rect viali  [expr {$x1 + 0.3}] [expr {$middle - 0.085}] [expr {$x2 - 0.3}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect psc    [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$middle - 0.17}]  [expr {$y1 + 0.1}] [expr {$middle + 0.17}]  [expr {$y2 - 0.1}]
        rect viali  [expr {$middle - 0.085}] [expr {$y1 + 0.3}] [expr {$middle + 0.085}] [expr {$y2 - 0.3}]
    }
}

proc place_cell {name x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $name child 0 0
}

proc inside {value low high margin} {
    return [expr {$value >= $low + $margin && $value <= $high - $margin}]
}

# ----------------------------------------------------------------------------
# Two-finger units from the kit's generator
# ----------------------------------------------------------------------------
# A unit is one generator cell of two fingers with its gate contacts on one
# side. Units abut with their outer contacts overlapping, so a row is one
# diffusion, and they are placed by the lower left corner of the diffusion.
# The generator draws the source and drain contacts in li alone. Metal1 goes
# only where a contact meets its metal2 line, which keeps the drains' side
# wall capacitance to the tail strips low.

proc unit {model w l side} {
    variable units
    set key [list $model $w $l $side]
    if {[dict exists $units $key]} {
        return [dict get $units $key]
    }
    set parameters [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l nf 2 guard 0 min_allc 0 viasrc 0 viadrn 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]]
    set name [magic::gencell_makecell sky130::$model {*}$parameters]
    load $name
    select top cell
    select area ndiff
    lassign [to_um [select bbox]] x1 y1 x2 y2
    select clear
    set geometry [dict create name $name x1 [snap $x1] y1 [snap $y1] \
        pitch [snap [expr {($x2 - $x1 - 0.29) / 2.0}]] height [snap [expr {$y2 - $y1}]]]
    dict set units $key $geometry
    return $geometry
}

# ----------------------------------------------------------------------------
# Rows of units
# ----------------------------------------------------------------------------
# A row is a list of {geometry gate side} for each unit, and x0 is the centre
# of its first contact. Unit i has the contacts 2i, 2i+1 (its drain) and 2i+2.

proc row_contacts {row x0} {
    set pitch [dict get [lindex $row 0 0] pitch]
    set xs {}
    for {set index 0} {$index <= 2 * [llength $row]} {incr index} {
        lappend xs [expr {$x0 + $index * $pitch}]
    }
    return $xs
}

proc place_row {row x0 y} {
    set pitch [dict get [lindex $row 0 0] pitch]
    set index 0
    foreach unit $row {
        set geometry [lindex $unit 0]
        place_cell [dict get $geometry name] \
            [expr {$x0 - 0.145 + 2 * $index * $pitch - [dict get $geometry x1]}] \
            [expr {$y - [dict get $geometry y1]}]
        incr index
    }
}

# finger centres with their gate net, or {} where the pads are on the other side
proc row_fingers {row x0 side} {
    set pitch [dict get [lindex $row 0 0] pitch]
    set fingers {}
    set index 0
    foreach unit $row {
        lassign $unit geometry gate pads
        foreach offset {0.5 1.5} {
            if {$pads eq $side} {
                lappend fingers [list [expr {$x0 + (2 * $index + $offset) * $pitch}] $gate]
            } else {
                lappend fingers {}
            }
        }
        incr index
    }
    return $fingers
}

# Neighbouring pads of one net are joined in poly and li: at L = 0.18 um the
# generator's pads of next fingers are closer than poly and li spacing.
proc bridge_pads {row x0 y w l side} {
    set half [expr {max($l / 2.0, 0.165)}]
    if {$side eq "top"} {
        set poly [list [expr {$y + $w + 0.11}] [expr {$y + $w + 0.44}]]
        set li   [list [expr {$y + $w + 0.19}] [expr {$y + $w + 0.36}]]
    } else {
        set poly [list [expr {$y - 0.44}] [expr {$y - 0.11}]]
        set li   [list [expr {$y - 0.36}] [expr {$y - 0.19}]]
    }
    set start {}
    set last {}
    foreach finger [concat [row_fingers $row $x0 $side] {{}}] {
        if {$start ne {} && ($finger eq {} || [lindex $finger 1] ne [lindex $start 1])} {
            if {[lindex $last 0] > [lindex $start 0]} {
                set x1 [expr {[lindex $start 0] - $half}]
                set x2 [expr {[lindex $last 0] + $half}]
                rect poly $x1 [lindex $poly 0] $x2 [lindex $poly 1]
                rect locali $x1 [lindex $li 0] $x2 [lindex $li 1]
            }
            set start {}
        }
        if {$finger ne {} && $start eq {}} {
            set start $finger
        }
        set last $finger
    }
}

# metal1 gate line over the pads of one net, from its first finger to its last
proc gate_line {row x0 y w l net} {
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    foreach side {top bottom} {
        set xs {}
        foreach finger [row_fingers $row $x0 $side] {
            if {[lindex $finger 1] eq $net} {
                lappend xs [lindex $finger 0]
            }
        }
        if {$xs ne {}} {
            break
        }
    }
    set x1 [expr {[lindex $xs 0] - $half}]
    set x2 [expr {[lindex $xs end] + $half}]
    if {$side eq "top"} {
        set box [list $x1 [expr {$y + $w + 0.16}] $x2 [expr {$y + $w + 1.0}]]
    } else {
        set box [list $x1 [expr {$y - 1.0}] $x2 [expr {$y - 0.16}]]
    }
    rect metal1 {*}$box
    return $box
}

# a dummy's gates join its drain below the row
proc tie_dummy {x y pitch l} {
    set half [expr {$pitch / 2.0 + max($l / 2.0 - 0.02, 0.145)}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.36}] [expr {$x + 0.085}] [expr {$y - 0.02}]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.39}] [expr {$x + $half}] [expr {$y - 0.16}]
}

# mcon and via1 from the li strip of the contact at x up to a metal2 line
proc strip_via {x line} {
    lassign $line y1 y2
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect viali  [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect via1   [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
}

# ----------------------------------------------------------------------------
# Stage core: input pair above its tail
# ----------------------------------------------------------------------------
# The pair row is D A B B A ... A B B A D. A is xm1 (gate inp, drain outn)
# with its gate pads on top, B is xm2 (gate inn, drain outp) with its pads
# below, and the dummies D sit on the tail net. The tail row is D T ... T D
# with the dummies on vss. Each tail unit reaches the tail line through the
# contacts and via over its own drain.

proc draw_core {cell stage} {
    set pnf  [dict get $stage pnf]
    set pl   [dict get $stage pl]
    set tail [dict get $stage tail]

    # Fingers as in the schematic, because the model bins by finger width:
    # pairs of 10 um in ABBA groups of four fingers a side, tail units of two
    # 20 um fingers.
    if {$pnf % 4 != 0} {
        error "ocola_chain: pnf=$pnf does not fill ABBA groups of four fingers a side"
    }
    set groups     [expr {$pnf / 4}]
    set tail_units [expr {int($tail)}]
    set wp 10.0
    set wt 20.0
    set up     [unit sky130_fd_pr__nfet_01v8_lvt $wp $pl top]
    set down   [unit sky130_fd_pr__nfet_01v8_lvt $wp $pl bottom]
    set mirror [unit sky130_fd_pr__nfet_01v8 $wt 0.5 bottom]
    set wp [dict get $up height]
    set wt [dict get $mirror height]

    # rows
    set pair [list [list $down tail bottom]]
    for {set group 0} {$group < $groups} {incr group} {
        lappend pair [list $up inp top] [list $down inn bottom] [list $down inn bottom] [list $up inp top]
    }
    lappend pair [list $down tail bottom]
    set tails [list [list $mirror vss bottom]]
    for {set index 0} {$index < $tail_units} {incr index} {
        lappend tails [list $mirror nb bottom]
    }
    lappend tails [list $mirror vss bottom]

    # floor plan
    set pp [dict get $up pitch]
    set tp [dict get $mirror pitch]
    set pair_span [expr {2 * [llength $pair] * $pp + 0.29}]
    set tail_span [expr {2 * [llength $tails] * $tp + 0.29}]
    set width  [snap [expr {2.0 * (max($pair_span / 2.0 + 1.3, $tail_span / 2.0) + 2.1)}]]
    set middle [expr {$width / 2.0}]
    set px0    [snap [expr {$middle - $pair_span / 2.0 + 0.145}]]
    set tx0    [snap [expr {$middle - $tail_span / 2.0 + 0.145}]]
    set pxs    [row_contacts $pair $px0]
    set txs    [row_contacts $tails $tx0]
    set yt     2.5
    set yp     [snap [expr {$yt + $wt + 2.65}]]
    set height [snap [expr {$yp + $wp + 1.3}]]

    cellname create $cell
    load $cell
    place_row $pair $px0 $yp
    place_row $tails $tx0 $yt

    # gates
    bridge_pads $pair $px0 $yp $wp $pl top
    bridge_pads $pair $px0 $yp $wp $pl bottom
    bridge_pads $tails $tx0 $yt $wt 0.5 bottom
    set inp [gate_line $pair $px0 $yp $wp $pl inp]
    set inn [gate_line $pair $px0 $yp $wp $pl inn]
    set nb  [gate_line $tails $tx0 $yt $wt 0.5 nb]
    foreach x [list [lindex $pxs 1] [lindex $pxs end-1]] {
        tie_dummy $x $yp $pp $pl
    }
    foreach x [list [lindex $txs 1] [lindex $txs end-1]] {
        tie_dummy $x $yt $tp 0.5
    }

    # pair lines: outp on top, tail in the middle, outn below
    set h  [expr {min(1.0, ($wp - 1.1) / 3.0)}]
    set ht [expr {min(2.0, $wp - 1.1 - 2.0 * $h)}]
    set outp_y  [list [snap [expr {$yp + $wp - 0.15 - $h}]] [snap [expr {$yp + $wp - 0.15}]]]
    set ptail_y [list [snap [expr {$yp + ($wp - $ht) / 2.0}]] [snap [expr {$yp + ($wp + $ht) / 2.0}]]]
    set outn_y  [list [snap [expr {$yp + 0.15}]] [snap [expr {$yp + 0.15 + $h}]]]
    set outp [list [expr {[lindex $pxs 3] - 0.3}] [lindex $outp_y 0] [expr {[lindex $pxs end-3] + 0.3}] [lindex $outp_y 1]]
    set outn [list [expr {[lindex $pxs 3] - 0.3}] [lindex $outn_y 0] [expr {[lindex $pxs end-3] + 0.3}] [lindex $outn_y 1]]
    rect metal2 {*}$outp
    rect metal2 {*}$outn
    set strap_left  [expr {[lindex $pxs 0] - 0.145 - 1.3}]
    set strap_right [expr {[lindex $pxs end] + 0.145 + 1.3}]
    rect metal2 $strap_left [lindex $ptail_y 0] $strap_right [lindex $ptail_y 1]
    set index 0
    foreach x $pxs {
        if {$index % 2 == 0} {
            strip_via $x $ptail_y
        } else {
            switch -- [lindex $pair [expr {$index / 2}] 1] {
                inp  {strip_via $x $outn_y}
                inn  {strip_via $x $outp_y}
                tail {strip_via $x $ptail_y}
            }
        }
        incr index
    }

    # tail row lines: tail on top, vss below
    set ht [expr {min(2.5, ($wt - 0.8) / 2.0)}]
    set ttail_y [list [snap [expr {$yt + $wt - 0.15 - $ht}]] [snap [expr {$yt + $wt - 0.15}]]]
    set vss_y   [list [snap [expr {$yt + 0.15}]] [snap [expr {$yt + 0.15 + $ht}]]]
    rect metal2 [expr {min($strap_left, [lindex $txs 0] - 0.3)}] [lindex $ttail_y 0] \
        [expr {max($strap_right, [lindex $txs end] + 0.3)}] [lindex $ttail_y 1]
    rect metal2 0.3 [lindex $vss_y 0] [expr {$width - 0.3}] [lindex $vss_y 1]
    set index 0
    foreach x $txs {
        if {$index % 2 == 1 && [lindex $tails [expr {$index / 2}] 1] eq "nb"} {
            strip_via $x $ttail_y
        } else {
            strip_via $x $vss_y
        }
        incr index
    }
    foreach x [list 0.7 [expr {$width - 0.7}]] {
        drop vss 1 2 $x [expr {([lindex $vss_y 0] + [lindex $vss_y 1]) / 2.0}]
    }

    # tail straps at both ends of the pair
    foreach x [list $strap_left [expr {$strap_right - 1.0}]] {
        rect metal2 $x [lindex $ttail_y 0] [expr {$x + 1.0}] [lindex $ptail_y 1]
    }

    # substrate ring around the tail row
    set ym [snap [expr {$yt + $wt + 0.45}]]
    ptap 0.3 0.3 [expr {$width - 0.3}] 1.1
    ptap 0.3 $ym [expr {$width - 0.3}] [expr {$ym + 0.8}]
    ptap 0.3 0.3 1.1 [expr {$ym + 0.8}]
    ptap [expr {$width - 1.1}] 0.3 [expr {$width - 0.3}] [expr {$ym + 0.8}]

    # nb leaves in metal2 through the bottom edge
    set nb_y [expr {([lindex $nb 1] + [lindex $nb 3]) / 2.0}]
    drop nb 1 2 $middle $nb_y
    rect metal2 [expr {$middle - 0.3}] 0 [expr {$middle + 0.3}] $nb_y

    # vss pads on the bottom of the ring
    set vss {}
    for {set x 0.7} {$x < $width - 0.6} {set x [expr {$x + 4.0}]} {
        if {abs($x - $middle) > 1.5} {
            drop vss 1 2 $x 0.7
            lappend vss $x
        }
    }

    return [dict create width $width height $height inp $inp inn $inn outp $outp outn $outn nb $middle vss $vss]
}

# ----------------------------------------------------------------------------
# Checks on the top's own wiring
# ----------------------------------------------------------------------------
# A moved pin in the load block stops the build here instead of shorting two
# nets on metal3 or metal4. Two shapes of one net must touch, keep the
# spacing, or have the gap between them filled by a third. Vias of any nets
# must touch or keep their own spacing.

proc filled {net layer x1 y1 x2 y2} {
    variable wiring
    foreach shape $wiring {
        lassign $shape other second sx1 sy1 sx2 sy2
        if {$other eq $net && $second eq $layer && $sx1 <= $x1 && $sy1 <= $y1 && $sx2 >= $x2 && $sy2 >= $y2} {
            return 1
        }
    }
    return 0
}

proc check_wiring {} {
    variable wiring
    set spacing {metal3 0.3 metal4 0.3 via2 0.12 via3 0.08}
    set count [llength $wiring]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $wiring $i] net layer ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $wiring $j] other second bx1 by1 bx2 by2
            if {$second ne $layer} {
                continue
            }
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0.0)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0.0)}]
            set distance [expr {hypot($dx, $dy)}]
            set space [dict get $spacing $layer]
            if {$distance >= $space - 0.0005 || ($other eq $net && $distance == 0.0)} {
                continue
            }
            if {[string match via* $layer]} {
                if {$distance > 0.0} {
                    error "ocola_chain: $layer cuts of $net and $other are [format %.3f $distance] um apart at {$ax1 $ay1}"
                }
                continue
            }
            if {$other eq $net} {
                set gap [list \
                    [expr {$dx > 0 ? min($ax2, $bx2) : max($ax1, $bx1)}] [expr {$dy > 0 ? min($ay2, $by2) : max($ay1, $by1)}] \
                    [expr {$dx > 0 ? max($ax1, $bx1) : min($ax2, $bx2)}] [expr {$dy > 0 ? max($ay1, $by1) : min($ay2, $by2)}]]
                if {[filled $net $layer {*}$gap]} {
                    continue
                }
            }
            error "ocola_chain: $layer of $net at {$ax1 $ay1 $ax2 $ay2} is [format %.3f $distance] um from $other at {$bx1 $by1 $bx2 $by2}"
        }
    }
}

# met2 rectangles of a load pin in chain coordinates
proc pin_boxes {load net x y} {
    if {![dict exists $load pins $net]} {
        error "ocola_chain: the load block has no pin $net"
    }
    set boxes {}
    foreach pin [dict get $load pins $net] {
        lassign $pin layer x1 y1 x2 y2
        if {$layer ne "met2"} {
            error "ocola_chain: load pin $net is on $layer, expected met2"
        }
        lappend boxes [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $boxes
}

# via stack from a gate line up to a metal4 level
proc feed {net x y level} {
    drop $net 1 3 $x $y
    path $net metal3 0.5 $x $y $x $level
    drop $net 3 4 $x $level
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

file mkdir $outdir
cd $outdir
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}

set stages [read_stages [file join $root cells ocola_chain.spice]]
set cores {}
set loads {}
set number 0
foreach stage $stages {
    incr number
    lappend cores [draw_core ocola_core$number $stage]
    lappend loads [ocola_load_pair ocola_load$number [dict filter $stage key lnf ll rw rl rm sw bleed]]
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# One column a stage, stage 1 at the left, cores in a row on the nb bus and
# the vss rail, loads in a row above them. The channel between the two rows
# holds the signal wires at three metal4 levels, and pb, peak1, peak0 and vdd
# run above the loads.

set gap      3.0
set margin   4.0
set feed     2.0
set core_y   2.0
set rail_y   [expr {$core_y + 0.7}]
set nb_y     0.9
set core_top [expr {$core_y + [tcl::mathfunc::max {*}[lmap core $cores {dict get $core height}]]}]
set p_level  [expr {$core_top + 0.8}]
set n_in     [expr {$core_top + 2.3}]
set n_out    [expr {$core_top + 3.8}]
set load_y   [snap [expr {$core_top + 4.8}]]
set load_top [expr {$load_y + [tcl::mathfunc::max {*}[lmap load $loads {dict get $load height}]]}]
set bus_y    [dict create pb [expr {$load_top + 1.2}] peak1 [expr {$load_top + 2.2}] \
    peak0 [expr {$load_top + 3.2}] vdd [expr {$load_top + 5.0}]]
set track    [dict create pb 2.5 peak1 4.0 peak0 5.5]
set height   [expr {$load_top + 6.5}]

set columns {}
set x $margin
foreach core $cores load $loads {
    set column [expr {max([dict get $core width], [dict get $load width])}]
    set middle [snap [expr {$x + $column / 2.0}]]
    lappend columns [dict create middle $middle left $x right [expr {$x + $column}] \
        core_x [snap [expr {$middle - [dict get $core width] / 2.0}]] \
        load_x [snap [expr {$middle - [dict get $load width] / 2.0}]]]
    set x [expr {$x + $column + $gap}]
}
set width [expr {$x - $gap + $margin}]

cellname create ocola_chain
load ocola_chain
set number 0
foreach column $columns {
    incr number
    place_cell ocola_core$number [dict get $column core_x] $core_y
    place_cell ocola_load$number [dict get $column load_x] $load_y
}

# ----------------------------------------------------------------------------
# Signal path
# ----------------------------------------------------------------------------
# Each stage's outputs rise in metal3 from the pair's drain lines to the load
# pins and run on metal4 to the next stage, where they drop in metal3 at
# mirrored feeds: the p side to the gate line above the pair, the n side to
# the one below it. The n wire leaves at the top level and changes to the
# middle one in the gap between the columns, so that it passes its own
# stage's feed and riser.

set inputs  {{gp gn} {injp injn} {mid2p mid2n} {mid3p mid3n}}
set outputs {{injp injn} {mid2p mid2n} {mid3p mid3n} {outp outn}}

set index 0
foreach core $cores load $loads column $columns {
    set middle [dict get $column middle]
    set cx [dict get $column core_x]
    set lx [dict get $column load_x]
    lassign [lindex $inputs $index] in_p in_n
    lassign [lindex $outputs $index] out_p out_n

    # gate feeds
    foreach net [list $in_p $in_n] line {inp inn} x [list [expr {$middle - $feed}] [expr {$middle + $feed}]] \
            level [list $p_level $n_in] {
        lassign [dict get $core $line] x1 y1 x2 y2
        if {![inside $x [expr {$cx + $x1}] [expr {$cx + $x2}] 0.4]} {
            error "ocola_chain: stage [expr {$index + 1}] $line feed at $x misses its gate line"
        }
        feed $net $x [expr {$core_y + ($y1 + $y2) / 2.0}] $level
        if {$index == 0} {
            path $net metal4 0.4 0.5 $level $x $level
            label_at $net metal4 0.3 [expr {$level - 0.15}] 0.9 [expr {$level + 0.15}]
        }
    }

    # risers from the drain lines to the load pins
    set rises {}
    foreach net [list $out_p $out_n] side {outp outn} level [list $p_level $n_out] {
        lassign [lindex [lsort -real -index 1 [pin_boxes $load $side $lx $load_y]] 0] px1 py1 px2 py2
        set x [snap [expr {($px1 + $px2) / 2.0}]]
        lassign [dict get $core $side] x1 y1 x2 y2
        if {![inside $x [expr {$cx + $x1}] [expr {$cx + $x2}] 0.4]} {
            error "ocola_chain: stage [expr {$index + 1}] $side pin at $x is off the pair's drain line"
        }
        set y [expr {$core_y + ($y1 + $y2) / 2.0}]
        drop $net 2 3 $x $y
        path $net metal3 0.5 $x $y $x [expr {$py1 + 0.35}]
        drop $net 2 3 $x [expr {$py1 + 0.35}]
        drop $net 3 4 $x $level
        lappend rises $x
    }
    lassign $rises px nx

    # on to the next stage, or out at the right edge
    if {$index < 3} {
        set next [lindex $columns [expr {$index + 1}]]
        set between [expr {([dict get $column right] + [dict get $next left]) / 2.0}]
        path $out_p metal4 0.4 $px $p_level [expr {[dict get $next middle] - $feed}] $p_level
        path $out_n metal4 0.4 $nx $n_out $between $n_out
        drop $out_n 3 4 $between $n_out
        path $out_n metal3 0.5 $between $n_out $between $n_in
        drop $out_n 3 4 $between $n_in
        path $out_n metal4 0.4 $between $n_in [expr {[dict get $next middle] + $feed}] $n_in
        if {$index <= 1} {
            label_at $out_p metal4 [expr {$between - 0.3}] [expr {$p_level - 0.15}] [expr {$between + 0.3}] [expr {$p_level + 0.15}]
            label_at $out_n metal4 [expr {$between - 1.2}] [expr {$n_out - 0.15}] [expr {$between - 0.6}] [expr {$n_out + 0.15}]
        }
    } else {
        foreach net [list $out_p $out_n] x [list $px $nx] level [list $p_level $n_out] {
            path $net metal4 0.4 $x $level [expr {$width - 0.5}] $level
            label_at $net metal4 [expr {$width - 0.9}] [expr {$level - 0.15}] [expr {$width - 0.3}] [expr {$level + 0.15}]
        }

        # The last core and load put about 1.5 fF more on outn than on outp,
        # so outp widens over a vss plate past the last feed and riser to
        # load stage 4 evenly.
        set plate [list [expr {max($nx, $middle + $feed) + 0.6}] [expr {$p_level - 0.5}] [expr {$width - 1.2}] [expr {$p_level + 0.5}]]
        wire $out_p metal4 {*}$plate
        wire vss metal3 {*}$plate
        path vss metal3 0.6 [expr {$width - 2.3}] $rail_y [expr {$width - 2.3}] [lindex $plate 1]
    }
    incr index
}

# ----------------------------------------------------------------------------
# Buses and supplies
# ----------------------------------------------------------------------------
# A load pin of pb or a peak net jogs sideways on metal4 to a track of its
# own beside the column's centre line and rises there on metal3 to its bus.

set left  [expr {$margin / 2.0}]
set right [expr {$width - $margin / 2.0}]
wire nb metal3 $left 0.5 $right 1.3
wire vss metal3 $left [expr {$rail_y - 0.25}] $right [expr {$rail_y + 0.25}]
wire vss metal4 $left 1.6 $right 3.2
foreach net {pb peak1 peak0} {
    set y [dict get $bus_y $net]
    path $net metal4 0.5 $left $y $right $y
    label_at $net metal4 $left [expr {$y - 0.2}] [expr {$left + 0.6}] [expr {$y + 0.2}]
}
set y [dict get $bus_y vdd]
wire vdd metal4 $left [expr {$y - 1.0}] $right [expr {$y + 1.0}]
label_at vdd metal4 $left [expr {$y - 0.9}] [expr {$left + 0.6}] [expr {$y + 0.9}]
label_at nb metal3 $left 0.6 [expr {$left + 0.6}] 1.2
label_at vss metal4 $left 1.7 [expr {$left + 0.6}] 3.1

foreach core $cores load $loads column $columns {
    set middle [dict get $column middle]
    set cx [dict get $column core_x]
    set lx [dict get $column load_x]
    set centre [expr {$lx + [dict get $load width] / 2.0}]

    # tail gates
    set x [expr {$cx + [dict get $core nb]}]
    wire nb metal2 [expr {$x - 0.3}] [expr {$nb_y - 0.25}] [expr {$x + 0.3}] [expr {$core_y + 0.3}]
    drop nb 2 3 $x $nb_y

    # core ground
    foreach x [dict get $core vss] {
        drop vss 2 4 [expr {$cx + $x}] $rail_y
    }

    # load ground, down to the rail's metal3 strip from the outer end of each pin
    foreach pin [pin_boxes $load vss $lx $load_y] {
        lassign $pin x1 y1 x2 y2
        if {$x2 - $x1 >= $y2 - $y1} {
            set x [snap [expr {($x1 + $x2) / 2.0 < $centre ? $x1 + 0.35 : $x2 - 0.35}]]
            set y [expr {($y1 + $y2) / 2.0}]
        } else {
            set x [snap [expr {($x1 + $x2) / 2.0}]]
            set y [expr {$y1 + 0.35}]
        }
        drop vss 2 3 $x $y
        path vss metal3 0.5 $x $y $x $rail_y
    }

    # load supply, up to the bus from the top of each pin
    set bus [dict get $bus_y vdd]
    foreach pin [pin_boxes $load vdd $lx $load_y] {
        lassign $pin x1 y1 x2 y2
        set x [snap [expr {($x1 + $x2) / 2.0}]]
        drop vdd 2 3 $x [expr {$y2 - 0.35}]
        path vdd metal3 0.5 $x [expr {$y2 - 0.35}] $x $bus
        drop vdd 3 4 $x $bus
    }

    # bleed gates and peaking codes
    foreach net {pb peak1 peak0} {
        lassign [lindex [pin_boxes $load $net $lx $load_y] 0] x1 y1 x2 y2
        set x [snap [expr {($x1 + $x2) / 2.0}]]
        set y [snap [expr {($y1 + $y2) / 2.0}]]
        set tx [snap [expr {$middle + [dict get $track $net]}]]
        set bus [dict get $bus_y $net]
        drop $net 2 4 $x $y
        path $net metal4 0.5 $x $y $tx $y
        drop $net 3 4 $tx $y
        path $net metal3 0.5 $tx $y $tx $bus
        drop $net 3 4 $tx $bus
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

check_wiring
select top cell
writeall force {*}[lsearch -all -inline -not [cellname list allcells] (UNNAMED)]
gds write [file join $outdir ocola_chain.gds]
puts "ocola_chain: [format %.2f $width] x [format %.2f $height] um, written to [file join $outdir ocola_chain.gds]"

}

quit -noprompt
