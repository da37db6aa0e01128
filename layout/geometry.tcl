# geometry helpers shared by the layout scripts, in um on the 5 nm grid

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 on a vertical stripe, and on a horizontal bar
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via1_bar {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    square via2 $x $y 0.28
}

# via1 and via2 stacked on a stripe under a metal 3 bus
proc via12 {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    square metal3 $x $y 0.34
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
}

# tap strips 0.6 um wide, li and metal 1 over a contact strip
proc tap_strips {kind strips} {
    if {$kind eq "n"} {
        set diffusion nsubdiff
        set contact nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    foreach layer [list $diffusion locali metal1] {
        foreach strip $strips {
            rect $layer {*}$strip
        }
    }
    set inset [expr {(0.6 - 0.17) / 2.0}]
    foreach layer [list $contact mcon] {
        foreach strip $strips {
            lassign $strip sx1 sy1 sx2 sy2
            rect $layer [expr {$sx1 + $inset}] [expr {$sy1 + $inset}] \
                [expr {$sx2 - $inset}] [expr {$sy2 - $inset}]
        }
    }
}

proc tap_ring {kind x1 y1 x2 y2} {
    tap_strips $kind [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] \
        [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.6}] $y2] \
        [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
}

# transistor geometry

# finger pitch of the kit's MOS generator
proc pitch {l nf} {
    if {$nf == 1} {
        return [expr {$l + 0.29}]
    }
    return [expr {max($l, 0.19) + 0.29}]
}

# gate pad offset beyond the channel edge
proc pad_offset {kind} {
    if {$kind eq "pfet_01v8"} {
        return 0.32
    }
    return 0.275
}

proc pad_width {l} {
    return [expr {max($l - 0.04, 0.29)}]
}

proc device {kind name cx cy args} {
    box values [grid $cx] [grid $cy] [grid $cx] [grid $cy]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args guard 0
    select cell $name
    lassign [box values] llx lly urx ury
    set dx [expr {[grid $cx] - ($llx + $urx) / 2}]
    set dy [expr {[grid $cy] - ($lly + $ury) / 2}]
    if {$dx != 0} {
        move e ${dx}i
    }
    if {$dy != 0} {
        move n ${dy}i
    }
    select clear
}

# row of units, 0.6 um between end stripes, as records {name centre nf}
proc mos_row {kind prefix x0 cy w l units} {
    set records {}
    set stripe $x0
    set index 0
    foreach nf $units {
        set p [pitch $l $nf]
        set centre [expr {$stripe + $nf * $p / 2.0}]
        set name $prefix$index
        device $kind $name $centre $cy w $w l $l nf $nf
        lappend records [list $name $centre $nf]
        set stripe [expr {$stripe + $nf * $p + 0.6}]
        incr index
    }
    return $records
}

proc stripe_x {record l i} {
    lassign $record name centre nf
    return [expr {$centre + ($i - $nf / 2.0) * [pitch $l $nf]}]
}

proc finger_x {record l k} {
    lassign $record name centre nf
    return [expr {$centre + ($k - ($nf - 1) / 2.0) * [pitch $l $nf]}]
}

# gate bars over the pads of fingers first..last, top and bottom
#
# Below l = 0.26 um the generator alternates the gate contacts, so the bottom
# bar takes the even fingers and a poly bar joins every finger at the top.
proc gate_bar {kind record cy w l first last} {
    lassign $record name centre nf
    set offset [expr {$w / 2.0 + [pad_offset $kind]}]
    set half [expr {[pad_width $l] / 2.0}]
    set y [expr {$cy + $offset}]
    set x1 [expr {[finger_x $record $l $first] - $half}]
    set x2 [expr {[finger_x $record $l $last] + $half}]
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    set bottom_first $first
    set bottom_last $last
    if {$l < 0.26 && $nf > 1} {
        set bottom_first [expr {$first - $first % 2}]
        set bottom_last [expr {$last - $last % 2}]
    }
    set x1 [expr {[finger_x $record $l $bottom_first] - $half}]
    set x2 [expr {[finger_x $record $l $bottom_last] + $half}]
    rect metal1 $x1 [expr {$cy - $offset - 0.13}] $x2 [expr {$cy - $offset + 0.13}]
    if {$l < 0.26 && $nf > 1} {
        set top [expr {$cy + $w / 2.0}]
        rect poly [expr {[finger_x $record $l 0] - $l / 2.0}] [expr {$top + 0.08}] \
            [expr {[finger_x $record $l [expr {$nf - 1}]] + $l / 2.0}] [expr {$top + 0.23}]
    }
    return $y
}

# via each listed stripe onto a bus at height y
proc tap_stripes {record l stripes y} {
    foreach i $stripes {
        via1 [stripe_x $record $l $i] $y
    }
}

# tie both stripes and both pads of a single-finger dummy
proc tie_dummy {kind record cy w l} {
    set x1 [expr {[stripe_x $record $l 0] - 0.115}]
    set x2 [expr {[stripe_x $record $l 1] + 0.115}]
    set reach [expr {$w / 2.0 + [pad_offset $kind] + 0.13}]
    rect metal1 $x1 [expr {$cy + $w / 2.0 - 0.5}] $x2 [expr {$cy + $reach}]
    rect metal1 $x1 [expr {$cy - $reach}] $x2 [expr {$cy - $w / 2.0 + 0.5}]
}

# tie an end finger of a long device to its outer stripe, over the top
proc tie_end_finger {kind record cy w l end} {
    lassign $record name centre nf
    set y1 [expr {$cy + $w / 2.0 - 0.5}]
    set y2 [expr {$cy + $w / 2.0 + [pad_offset $kind] + 0.115}]
    if {$end eq "left"} {
        rect metal1 [expr {[stripe_x $record $l 0] - 0.115}] $y1 [finger_x $record $l 0] $y2
    } else {
        rect metal1 [finger_x $record $l [expr {$nf - 1}]] $y1 \
            [expr {[stripe_x $record $l $nf] + 0.115}] $y2
    }
}

proc range {from to {step 1}} {
    set values {}
    for {set i $from} {$i <= $to} {incr i $step} {
        lappend values $i
    }
    return $values
}
