# nevbuf core layout

snap internal
load nevbuf_core
cellname delete (UNNAMED)

# geometry helpers, in um on the 5 nm grid
source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# floorplan, shared positions of rows and risers

array set at {
    vss_ring {0 0 120.0 39.0}
    cascode_ring {96.4 47.3 124.0 65.3}
    pair_ring {59.5 41.6 94.7 69.5}
    vdd_ring {2.0 77.5 120.0 135.6}
    sink_rows {10.0 28.0}
    sink_x 38.39
    pair_rows {61.7 49.5}
    pair_x 63.54
    cascode_y 59.3
    mirror_y 85.0
    tail_y 104.0
    output_x 4.0
    output_y 12.5
    segment_y 50.5
    segment_ring {0 38.4 39.5 62.1}
    gate_switch {15.245 31.5}
    vbn_x 36.0
    a_x 77.0
    a2_x 91.26
    tail_x 62.74
    b_x 101.96
    m_x 105.92
    vout_x 125.5
    vout_y 1.5
    cap_x 136.5
    cap_rows {9.35 25.65 41.95 58.25 74.55}
    ccr_switch {129.8 83.55}
    ccr_unit {135.15 91.7}
    range_rail {2.2 121.6 74.4}
    range_n_rail {3.0 122.4 73.6}
}

# input pair, common centroid over four quarters (A B over B A) with a tail
# dummy at each row end, vin taken along the top bars and fb along the bottom
proc input_pair {} {
    global at
    set w 10.42
    set l 0.15
    set x0 $at(pair_x)
    lassign $at(pair_rows) top_y bottom_y
    set rows [list [list $top_y {vin fb vin fb} left] [list $bottom_y {fb vin fb vin} right]]
    set riser(left,vin) [expr {$at(tail_x) - 0.8}]
    set riser(left,fb) [expr {$at(tail_x) - 1.6}]
    set riser(right,vin) [expr {$at(a2_x) + 0.8}]
    set riser(right,fb) [expr {$at(a2_x) + 1.6}]
    set drain_x(a) $at(a_x)
    set drain_x(a2) $at(a2_x)
    set drain_of(vin) a
    set drain_of(fb) a2
    set row_index 0
    foreach row $rows {
        lassign $row cy gates vin_side
        set records [mos_row pfet_01v8 xpair${row_index}_ $x0 $cy $w $l {1 12 12 12 12 1}]
        set tail_y [expr {$cy + 3.0}]
        set bus_y(a) $cy
        set bus_y(a2) [expr {$cy - 3.0}]
        set line_y(vin) [expr {$cy + $w / 2.0 + 0.32}]
        set line_y(fb) [expr {$cy - $w / 2.0 - 0.32}]
        set right_end [stripe_x [lindex $records end] $l 1]

        # dummies on the tail
        foreach k {0 5} {
            set dummy [lindex $records $k]
            tie_dummy pfet_01v8 $dummy $cy $w $l
            tap_stripes $dummy $l {0 1} $tail_y
        }

        # blocks with the tail on even stripes and the drain on odd ones
        set first(a) {}
        set first(a2) {}
        set last(a) {}
        foreach k {1 2 3 4} gate $gates {
            set block [lindex $records $k]
            set drain $drain_of($gate)
            tap_stripes $block $l [range 0 12 2] $tail_y
            if {$drain eq "a"} {
                foreach i [range 1 11 2] {
                    via12 [stripe_x $block $l $i] $bus_y(a)
                }
            } else {
                tap_stripes $block $l [range 1 11 2] $bus_y(a2)
            }
            if {$first($drain) eq {}} {
                set first($drain) [stripe_x $block $l 1]
            }
            set last($drain) [stripe_x $block $l 11]
            gate_bar pfet_01v8 $block $cy $w $l 1 11
            if {$gate eq "vin"} {
                via1_bar [finger_x $block $l 5] $line_y(vin)
            } else {
                via1_bar [finger_x $block $l 4] $line_y(fb)
            }
        }
        hwire metal2 $first(a2) $drain_x(a2) $bus_y(a2) 0.2
        via2 $drain_x(a2) $bus_y(a2)
        hwire metal3 $first(a) $last(a) $bus_y(a) 0.3
        set a_end($row_index) $last(a)
        hwire metal2 $at(tail_x) $right_end $tail_y 0.32
        via2 $at(tail_x) $tail_y

        # gate lines out to the risers
        set fb_side [expr {$vin_side eq "left" ? "right" : "left"}]
        foreach gate {vin fb} side [list $vin_side $fb_side] {
            set x $riser($side,$gate)
            hwire metal2 [stripe_x [lindex $records 1] $l 0] $x $line_y($gate) 0.3
            hwire metal2 [stripe_x [lindex $records 4] $l 12] $x $line_y($gate) 0.3
            via2 $x $line_y($gate)
            set gate_at($side,$gate) $line_y($gate)
        }
        set tail_at($row_index) $tail_y
        set drain_at($row_index) [list $bus_y(a) $bus_y(a2)]
        incr row_index
    }

    # a down the middle of the pair to the sinks, and out on metal 4 to the
    # cascodes and C_C
    lassign $drain_at(0) a_top a2_top
    via3 $a_end(0) $a_top
    hwire metal4 $a_end(0) [expr {$at(cap_x) - 6.4}] $a_top 0.3

    # tail to the ring and up to the tail source
    lassign $at(pair_ring) ring_x
    set ring_x [expr {$ring_x + 0.3}]
    vwire metal3 $at(tail_x) $tail_at(1) [expr {$at(tail_y) - 2.0}] 0.4
    hwire metal2 $ring_x $at(tail_x) $tail_at(0) 0.4
    via1 $ring_x $tail_at(0)
    pin tail metal2 [expr {$ring_x + 0.7}] $tail_at(0)
    pin a metal3 [expr {$at(a_x) - 0.5}] $a_top
    pin a2 metal2 [expr {$at(a2_x) - 0.5}] $a2_top

    # gates joined above the well
    set join_y(vin) [expr {[lindex $at(pair_ring) 3] + 1.0}]
    set join_y(fb) [expr {$join_y(vin) + 1.0}]
    foreach gate {vin fb} {
        vwire metal3 $riser(left,$gate) $gate_at(left,$gate) $join_y($gate) 0.4
        vwire metal3 $riser(right,$gate) $gate_at(right,$gate) $join_y($gate) 0.4
        via2 $riser(left,$gate) $join_y($gate)
        via2 $riser(right,$gate) $join_y($gate)
        hwire metal2 $riser(left,$gate) $riser(right,$gate) $join_y($gate) 0.4
        pin $gate metal2 [expr {$x0 + 13.0}] $join_y($gate)
    }
}

# tail current source, over the pair's tail riser
proc tail_source {} {
    global at
    set w 8.0
    set l 1.0
    set cy $at(tail_y)
    set record [lindex [mos_row pfet_01v8 xtail [expr {$at(pair_x) + 3.0}] $cy $w $l {7}] 0]
    tap_stripes $record $l [range 0 7 2] [expr {$cy - 2.0}]
    tap_stripes $record $l [range 1 7 2] [expr {$cy + 2.0}]
    hwire metal2 $at(tail_x) [stripe_x $record $l 6] [expr {$cy - 2.0}] 0.4
    via2 $at(tail_x) [expr {$cy - 2.0}]
    set ring_top [expr {[lindex $at(vdd_ring) 3] - 0.3}]
    set x_vdd [expr {[stripe_x $record $l 7] + 1.0}]
    hwire metal2 [stripe_x $record $l 1] $x_vdd [expr {$cy + 2.0}] 0.4
    vwire metal2 $x_vdd [expr {$cy + 2.0}] $ring_top 0.4
    via1 $x_vdd $ring_top
    set gate_y [gate_bar pfet_01v8 $record $cy $w $l 0 6]
    set x [finger_x $record $l 3]
    via1_bar $x $gate_y
    vwire metal2 $x $gate_y [expr {$gate_y + 1.5}] 0.3
    pin vbp metal2 $x [expr {$gate_y + 1.4}]

    # n-tap above the tail, within the latch-up distance
    set tap_y [expr {$cy + 6.2}]
    tap_strips n [list [list [expr {[stripe_x $record $l 0] - 1.5}] [expr {$tap_y - 0.3}] \
        [expr {$x_vdd + 0.5}] [expr {$tap_y + 0.3}]]]
    via1 [expr {$x_vdd - 0.25}] $tap_y
}

# tie the listed end dummies of a PMOS row to the vdd ring below
proc vdd_dummies {records ends cy w l} {
    global at
    set ring_bottom [expr {[lindex $at(vdd_ring) 1] + 0.4}]
    foreach k $ends {
        set dummy [lindex $records $k]
        tie_dummy pfet_01v8 $dummy $cy $w $l
        rect metal1 [expr {[stripe_x $dummy $l 0] - 0.115}] $ring_bottom \
            [expr {[stripe_x $dummy $l 1] + 0.115}] [expr {$cy - $w / 2.0}]
    }
}

# degenerated mirror, ABBA units of two fingers between vdd dummies, with its
# drains on cm and cb, which run on to the cascodes' sources, and its gates on m;
# returns the x of its first drain, the gate tie and the right end
proc mirror_pair {x0} {
    global at
    set w 10.0
    set l 0.5
    set cy $at(mirror_y)
    set pattern {A B B A A B B A A B B A A B B A A B B A A B B A}
    set units [concat 1 [lrepeat 24 2] 1]
    set records [mos_row pfet_01v8 xmirror $x0 $cy $w $l $units]
    set bus_y(cm) [expr {$cy + 3.6}]
    set bus_y(cb) [expr {$cy + 1.2}]
    set bus_y(sm) [expr {$cy - 1.2}]
    set bus_y(sb) [expr {$cy - 3.6}]
    vdd_dummies $records {0 25} $cy $w $l

    # units with sources outside and the drain in the middle
    foreach side $pattern k [range 1 24] {
        set unit [lindex $records $k]
        if {$side eq "A"} {
            tap_stripes $unit $l {0 2} $bus_y(sm)
            tap_stripes $unit $l {1} $bus_y(cm)
        } else {
            tap_stripes $unit $l {0 2} $bus_y(sb)
            tap_stripes $unit $l {1} $bus_y(cb)
        }
    }
    set first [lindex $records 1]
    set last [lindex $records 24]
    set x1 [stripe_x $first $l 0]
    set x2 [stripe_x $last $l 2]
    hwire metal2 [expr {$x0 - 8.5}] $x2 $bus_y(sm) 0.4
    hwire metal2 [expr {$x0 - 9.5}] $x2 $bus_y(sb) 0.4
    pin sm metal2 [expr {$x1 - 1.0}] $bus_y(sm)
    pin sb metal2 [expr {$x1 - 1.0}] $bus_y(sb)

    # one gate bar over every unit, tied to m at the cascode end
    set bar_y [expr {$cy + $w / 2.0 + 0.32}]
    foreach y [list $bar_y [expr {2 * $cy - $bar_y}]] {
        rect metal1 [expr {[finger_x $first $l 0] - 0.23}] [expr {$y - 0.13}] \
            [expr {[finger_x $last $l 1] + 0.23}] [expr {$y + 0.13}]
    }
    set gate_x [stripe_x $last $l 1]
    via1_bar $gate_x $bar_y
    via2 $gate_x $bar_y
    return [list [stripe_x $first $l 1] $gate_x $bar_y [stripe_x [lindex $records end] $l 1]]
}

# mirror cascodes beside the mirror, ABBA units of two fingers between vdd
# dummies, the sources on the mirror's drain buses and the drains in the
# middle on m and b; returns the x where b ends and its height
proc mirror_cascodes {mirror} {
    global at
    lassign $mirror drain_x gate_x gate_y mirror_end
    set w 12.0
    set l 0.5
    set cy $at(mirror_y)
    set pattern {A B B A A B B A}
    set units [concat 1 [lrepeat 8 2] 1]
    set records [mos_row pfet_01v8 xmc [expr {$mirror_end + 1.5}] $cy $w $l $units]
    set bus_y(cm) [expr {$cy + 3.6}]
    set bus_y(cb) [expr {$cy + 1.2}]
    set bus_y(m) [expr {$cy - 1.2}]
    set bus_y(b) [expr {$cy - 3.6}]
    vdd_dummies $records {0 9} $cy $w $l

    foreach side $pattern k [range 1 8] {
        set unit [lindex $records $k]
        if {$side eq "A"} {
            set source cm
            set drain m
        } else {
            set source cb
            set drain b
        }
        tap_stripes $unit $l {0 2} $bus_y($source)
        tap_stripes $unit $l {1} $bus_y($drain)
        lappend span($source) [stripe_x $unit $l 0] [stripe_x $unit $l 2]
        lappend span($drain) [stripe_x $unit $l 1]
    }
    foreach net {cm cb m b} {
        set span($net) [lsort -real $span($net)]
    }

    # the mirror's drain buses run on over the sources
    foreach net {cm cb} {
        hwire metal2 $drain_x [lindex $span($net) end] $bus_y($net) 0.4
        pin $net metal2 [expr {$mirror_end + 0.75}] $bus_y($net)
    }

    # m to the mirror's gate bar, on metal 3 across the other buses
    set m_first [lindex $span(m) 0]
    hwire metal2 $m_first [lindex $span(m) end] $bus_y(m) 0.4
    vwire metal3 $gate_x $gate_y $bus_y(m) 0.4
    hwire metal3 $gate_x $m_first $bus_y(m) 0.4
    via2 $m_first $bus_y(m)
    pin m metal2 [lindex $span(m) end] $bus_y(m)

    # gate bars on vbpc
    set first [lindex $records 1]
    set last [lindex $records 8]
    set bar_y [expr {$cy + $w / 2.0 + 0.32}]
    foreach y [list $bar_y [expr {2 * $cy - $bar_y}]] {
        rect metal1 [expr {[finger_x $first $l 0] - 0.23}] [expr {$y - 0.13}] \
            [expr {[finger_x $last $l 1] + 0.23}] [expr {$y + 0.13}]
    }
    set x [stripe_x [lindex $records 4] $l 1]
    via1_bar $x $bar_y
    vwire metal2 $x $bar_y [expr {$bar_y + 1.5}] 0.3
    pin vbpc metal2 $x [expr {$bar_y + 1.4}]
    return [list [lindex $span(b) 0] $bus_y(b) [stripe_x [lindex $records end] $l 1]]
}

# degeneration resistors between dummy strips, returning the mirror's left end
proc degeneration_resistors {} {
    global at
    set pad_y [expr {$at(mirror_y) - 1.2}]
    set sb_y [expr {$at(mirror_y) - 3.6}]
    set cy [expr {$pad_y + 24.0}]
    set top_y [expr {$cy + 24.0}]
    set ring_top [expr {[lindex $at(vdd_ring) 3] - 0.3}]
    set ring_bottom [expr {[lindex $at(vdd_ring) 1] + 0.3}]
    set x [expr {[lindex $at(vdd_ring) 0] + 6.0}]
    foreach name {xrdummy0 xrm xrm2 xrdummy1} {
        device res_high_po_5p73 $name $x $cy l 46
        set res_x($name) $x
        vwire metal1 $x $top_y $ring_top 1.0
        set x [expr {$x + 7.5}]
    }
    foreach name {xrdummy0 xrdummy1} {
        vwire metal1 $res_x($name) $pad_y $ring_bottom 1.0
    }

    # xrm by metal 3 over xrm2, xrm2 down to the sb bus
    set mirror_x [expr {$res_x(xrm2) + 12.5}]
    set sm_x [expr {$mirror_x - 8.5}]
    set sb_x [expr {$mirror_x - 9.5}]
    set x $res_x(xrm)
    via1 $x $pad_y
    via2 [expr {$x + 0.5}] $pad_y
    hwire metal2 $x [expr {$x + 0.5}] $pad_y 0.4
    hwire metal3 [expr {$x + 0.5}] $sm_x $pad_y 0.4
    via2 $sm_x $pad_y
    set x $res_x(xrm2)
    via1 [expr {$x + 1.5}] $pad_y
    hwire metal2 [expr {$x + 1.5}] $sb_x $pad_y 0.4
    vwire metal2 $sb_x $pad_y $sb_y 0.4
    return $mirror_x
}

# output driver beside the cascodes, its gate on b from the cascodes' b bus
proc output_driver {b} {
    global at
    lassign $b b_first b_y cascode_end
    set w 10.0
    set l 0.3
    set cy $at(mirror_y)
    set record [lindex [mos_row pfet_01v8 xdrv [expr {$cascode_end + 1.5}] $cy $w $l {8}] 0]
    set vdd_y [expr {$cy + 2.0}]
    set vout_y [expr {$cy - 2.0}]
    set ring_x [expr {[lindex $at(vdd_ring) 2] - 0.3}]
    tap_stripes $record $l [range 0 8 2] $vdd_y
    tap_stripes $record $l [range 1 7 2] $vout_y
    hwire metal2 [stripe_x $record $l 0] $ring_x $vdd_y 0.4
    via1 $ring_x $vdd_y
    hwire metal2 [stripe_x $record $l 1] $at(vout_x) $vout_y 0.4
    via2 $at(vout_x) $vout_y
    vwire metal3 $at(vout_x) $vout_y $at(vout_y) 0.6
    hwire metal3 $at(vout_x) [expr {$at(cap_x) - 7.9}] [lindex $at(cap_rows) 0] 0.6
    pin vout metal3 $at(vout_x) 50.0

    # gate on the bottom bar, from the b bus
    set gate_y [gate_bar pfet_01v8 $record $cy $w $l 0 7]
    set bottom_y [expr {2 * $cy - $gate_y}]
    set x [finger_x $record $l 0]
    via1_bar $x $bottom_y
    vwire metal2 $x $bottom_y $b_y 0.3
    hwire metal2 $b_first $x $b_y 0.4
}

# folding sinks, two rows, vss dummies at the row ends
proc folding_sinks {} {
    global at
    set w 14.0
    set l 4.0
    set patterns {{a2 a a2 a a a2 a a2} {a2 a a2 a a a2 a a2}}
    set riser_x(a) $at(a_x)
    set riser_x(a2) $at(a2_x)
    set row 0
    foreach cy $at(sink_rows) pattern $patterns {
        set record [lindex [mos_row nfet_01v8 xsinks$row $at(sink_x) $cy $w $l {18}] 0]
        set vss_y [expr {$cy + 1.5}]
        set bus_y(a2) [expr {$cy - 4.5}]
        set bus_y(a) [expr {$cy + 4.5}]
        tap_stripes $record $l [concat {0 1} [range 3 15 2] {17 18}] $vss_y
        set span(a) $riser_x(a)
        set span(a2) $riser_x(a2)
        foreach drain $pattern i [range 2 16 2] {
            tap_stripes $record $l [list $i] $bus_y($drain)
            lappend span($drain) [stripe_x $record $l $i]
        }
        set ring_x [expr {[lindex $at(vss_ring) 2] - 0.3}]
        hwire metal2 [stripe_x $record $l 0] $ring_x $vss_y 0.2
        via1 $ring_x $vss_y
        foreach drain {a a2} {
            set xs [lsort -real $span($drain)]
            hwire metal2 [lindex $xs 0] [lindex $xs end] $bus_y($drain) 0.2
            via2 $riser_x($drain) $bus_y($drain)
            lappend bus_at($drain) $bus_y($drain)
        }
        tie_end_finger nfet_01v8 $record $cy $w $l left
        tie_end_finger nfet_01v8 $record $cy $w $l right
        set gate_y [gate_bar nfet_01v8 $record $cy $w $l 1 16]
        set x [finger_x $record $l 1]
        via1_bar $x $gate_y
        hwire metal2 $at(vbn_x) $x $gate_y 0.3
        via2 $at(vbn_x) $gate_y
        set bar($row) $gate_y
        incr row
    }
    vwire metal3 $at(vbn_x) $bar(0) $bar(1) 0.4
    pin vbn metal3 $at(vbn_x) 20.0

    # p-tap between the rows, within the latch-up distance
    tap_strips p [list [list [expr {$at(vbn_x) + 1.5}] 18.7 [lindex $at(vss_ring) 2] 19.3]]

    # risers up to the pair
    lassign $at(pair_rows) top_y
    vwire metal3 $riser_x(a) [lindex $bus_at(a) 0] $top_y 0.3
    vwire metal3 $riser_x(a2) [lindex $bus_at(a2) 0] [expr {$top_y - 3.0}] 0.4
}

# cascodes, ABBAAB units of four and three fingers (4 4 3 3 4 4, eleven a
# side) between vss dummies, in their own p-tap ring beside C_C
proc cascodes {} {
    global at
    set w 8.0
    set l 0.55
    set cy $at(cascode_y)
    set x0 [expr {[lindex $at(cascode_ring) 0] + 1.6}]
    set sides {A B B A A B}
    set sizes {4 4 3 3 4 4}
    set records [mos_row nfet_01v8 xcascode $x0 $cy $w $l [concat 1 $sizes 1]]
    set bus_y(a) [expr {$cy + 2.4}]
    set bus_y(a2) [expr {$cy + 0.8}]
    set bus_y(m) [expr {$cy - 0.8}]
    set bus_y(b) [expr {$cy - 2.4}]
    set ring_top [expr {[lindex $at(cascode_ring) 3] - 0.3}]
    foreach k {0 7} {
        set dummy [lindex $records $k]
        tie_dummy nfet_01v8 $dummy $cy $w $l
        foreach i {0 1} {
            vwire metal1 [stripe_x $dummy $l $i] [expr {$cy + 4.0}] $ring_top 0.23
        }
    }

    # sources on the even stripes, drains on the odd ones
    foreach side $sides k [range 1 6] {
        set unit [lindex $records $k]
        set nf [lindex $unit 2]
        if {$side eq "A"} {
            set source a
            set drain b
        } else {
            set source a2
            set drain m
        }
        foreach net [list $source $drain] stripes [list [range 0 $nf 2] [range 1 $nf 2]] {
            tap_stripes $unit $l $stripes $bus_y($net)
            foreach i $stripes {
                lappend span($net) [stripe_x $unit $l $i]
            }
        }
    }
    lappend span(a2) $at(a2_x)
    foreach net {a a2 m b} {
        set xs [lsort -real $span($net)]
        hwire metal2 [lindex $xs 0] [lindex $xs end] $bus_y($net) 0.2
        set end($net) [lindex $xs end]
    }
    via2 $at(a2_x) $bus_y(a2)
    vwire metal3 $at(a2_x) $bus_y(a2) [expr {[lindex $at(pair_rows) 0] - 3.0}] 0.4

    # risers up to the mirror cascodes' drain buses
    foreach net {b m} top [list [expr {$at(mirror_y) - 3.6}] [expr {$at(mirror_y) - 1.2}]] {
        via2 $at(${net}_x) $bus_y($net)
        vwire metal3 $at(${net}_x) $bus_y($net) $top 0.4
        via2 $at(${net}_x) $top
    }
    pin b metal3 $at(b_x) 74.0

    # a up to the metal 4 line from the pair
    via2 $end(a) $bus_y(a)
    via3 $end(a) $bus_y(a)

    set first [lindex $records 1]
    set last [lindex $records 6]
    set half [expr {[pad_width $l] / 2.0}]
    set bar_y [expr {$cy + $w / 2.0 + 0.275}]
    foreach y [list $bar_y [expr {2 * $cy - $bar_y}]] {
        rect metal1 [expr {[finger_x $first $l 0] - $half}] [expr {$y - 0.13}] \
            [expr {[finger_x $last $l [expr {[lindex $last 2] - 1}]] + $half}] [expr {$y + 0.13}]
    }
    set x [finger_x $first $l 1]
    via1_bar $x $bar_y
    vwire metal2 $x $bar_y [expr {$bar_y + 1.2}] 0.3
    pin vbnc metal2 $x [expr {$bar_y + 1.1}]
}

# row of 20/0.5 sink fingers with a vss dummy at each end, sources to the ring
# on its left and drains on a vout bus below the sources' bus
proc sink_row {name cy fingers ring} {
    global at
    set w 20.0
    set l 0.5
    set last [expr {$fingers + 2}]
    set record [lindex [mos_row nfet_01v8 $name $at(output_x) $cy $w $l [list $last]] 0]
    set vss_y [expr {$cy + 2.0}]
    set vout_y [expr {$cy - 2.0}]
    set ring_x [expr {[lindex $ring 0] + 0.3}]
    tap_stripes $record $l [concat {0 1} [range 3 [expr {$last - 3}] 2] [list [expr {$last - 1}] $last]] $vss_y
    tap_stripes $record $l [range 2 [expr {$last - 2}] 2] $vout_y
    hwire metal2 $ring_x [stripe_x $record $l $last] $vss_y 0.4
    via1 $ring_x $vss_y
    tie_end_finger nfet_01v8 $record $cy $w $l left
    tie_end_finger nfet_01v8 $record $cy $w $l right
    return [list $record $vout_y]
}

# output sink
proc output_sink {} {
    global at
    set l 0.5
    set cy $at(output_y)
    lassign [sink_row xsink_out $cy 30 $at(vss_ring)] record vout_y
    set riser_x [expr {[stripe_x $record $l 32] + 1.5}]
    hwire metal2 [stripe_x $record $l 2] $riser_x $vout_y 0.4
    via2 $riser_x $vout_y
    vwire metal3 $riser_x $vout_y $at(vout_y) 0.6
    hwire metal3 $riser_x $at(vout_x) $at(vout_y) 0.6
    set gate_y [gate_bar nfet_01v8 $record $cy 20.0 $l 1 30]
    set x [finger_x $record $l 15]
    via1_bar $x $gate_y
    vwire metal2 $x $gate_y [expr {$gate_y + 1.2}] 0.3
    pin vbo metal2 $x [expr {$gate_y + 1.1}]

    # p-tap above the sink, within the latch-up distance
    set tap_y [expr {$cy + 20.0 / 2.0 + 3.0}]
    tap_strips p [list [list [lindex $at(vss_ring) 0] [expr {$tap_y - 0.3}] \
        [expr {$at(vbn_x) - 1.0}] [expr {$tap_y + 0.3}]]]
    return [list $riser_x $vout_y $x [expr {$gate_y + 1.2}] $tap_y]
}

# second sink segment above the first, in a p-tap ring of its own on top of the
# vss band, its drains on the first one's vout riser
proc output_segment {sink} {
    global at
    lassign $sink riser_x riser_y
    set l 0.5
    set cy $at(segment_y)
    lassign [sink_row xsegment $cy 40 $at(segment_ring)] record vout_y
    hwire metal2 [stripe_x $record $l 2] [stripe_x $record $l 40] $vout_y 0.4
    gate_bar nfet_01v8 $record $cy 20.0 $l 1 40

    # vout down the first segment's riser, which passes over stripe 34
    via2 [stripe_x $record $l 34] $vout_y
    vwire metal3 $riser_x $riser_y $vout_y 0.6
}

# height of a switch's gate pad, below or above its channel
proc pad_y {cy w side} {
    set offset [expr {$w / 2.0 + [pad_offset nfet_01v8]}]
    if {$side eq "below"} {
        return [expr {$cy - $offset}]
    }
    return [expr {$cy + $offset}]
}

# on and off switches of a range node: the on switch joins the node on its left
# stripe to the far node on its right one, the off switch ties the node to
# metal 1 at its left, which the caller joins to a p-tap or to vout, and each gate
# strap runs left on metal 2, from the pads on the given side, to its rail's
# riser; returns the x of the node's via, of the far stripe and of the off
# switch's tie
proc range_switches {prefix cx cy side on_rail off_rail} {
    set off_x [expr {$cx - 1.6}]
    set node_x [expr {$cx - 0.8}]
    set tap_x [expr {$off_x - 1.0}]
    device nfet_01v8 ${prefix}_on $cx $cy w 2 l 0.15 nf 1
    device nfet_01v8 ${prefix}_off $off_x $cy w 0.42 l 0.15 nf 1
    rect metal1 [expr {$off_x + 0.105}] [expr {$cy - 0.115}] [expr {$cx - 0.105}] [expr {$cy + 0.115}]
    via1 $node_x $cy
    rect metal1 $tap_x [expr {$cy - 0.115}] [expr {$off_x - 0.105}] [expr {$cy + 0.115}]

    # gate straps, and the other pads grown to metal 1's minimum area
    foreach x [list $cx $off_x] w {2.0 0.42} rail [list $on_rail $off_rail] {
        set y [pad_y $cy $w $side]
        via1_bar $x $y
        hwire metal2 $x $rail $y 0.3
        via2 $rail $y
        hwire metal1 [expr {$x - 0.12}] [expr {$x + 0.12}] [expr {2 * $cy - $y}] 0.26
    }
    return [list $node_x [expr {$cx + 0.22}] $tap_x]
}

# segment gate switches between the two segments, go up to the new one's
# bottom gate bar and vbo from the first one's gate pin
proc segment_gate {sink} {
    global at
    lassign $sink riser_x riser_y vbo_x vbo_y tap_y
    lassign $at(gate_switch) cx cy
    lassign [range_switches xgate $cx $cy below [lindex $at(range_rail) 0] [lindex $at(range_n_rail) 0]] \
        node_x far_x tap_x

    # vbo onto the on switch's source
    set y [expr {$cy + 0.5}]
    via1 $far_x $y
    hwire metal2 $far_x $vbo_x $y 0.3
    vwire metal2 $vbo_x $vbo_y $y 0.3

    # go to the segment
    set bar_y [expr {$at(segment_y) - 10.0 - [pad_offset nfet_01v8]}]
    vwire metal2 $node_x $cy $bar_y 0.3
    via1_bar $node_x $bar_y

    # p-tap down to the strip above the first segment
    tap_strips p [list [list [expr {$tap_x - 0.3}] $tap_y [expr {$tap_x + 0.3}] [expr {$cy + 0.3}]]]
}

# C_C column, bottom plates joined on metal 3 at their far edge, away from the
# top plates, and top plates on a metal 4 strap
proc compensation_cap {} {
    global at
    set cx $at(cap_x)
    set centres $at(cap_rows)
    set index 0
    foreach cy $centres {
        device cap_mim_m3_1 xcc$index $cx $cy w 14.7 l 14.7
        incr index
    }
    foreach lower [lrange $centres 0 end-1] upper [lrange $centres 1 end] {
        rect metal3 [expr {$cx + 7.28}] [expr {$lower + 7.55}] [expr {$cx + 8.28}] [expr {$upper - 7.55}]
    }
    vwire metal4 [expr {$cx - 6.4}] [lindex $centres 0] [lindex $centres end] 0.5
}

# switched unit above C_C's column, its switches in the gap between the two
proc switched_cap {} {
    global at
    lassign $at(ccr_switch) cx cy
    lassign $at(ccr_unit) unit_x unit_y
    set plate_top [expr {[lindex $at(cap_rows) end] + 7.15}]
    lassign [range_switches xccr $cx $cy above [lindex $at(range_rail) 1] [lindex $at(range_n_rail) 1]] \
        node_x far_x tap_x
    device cap_mim_m3_1 xccr $unit_x $unit_y w 12 l 12

    # Node A is taken from the on switch's drain straight down into the top
    # unit's plate, so its stub is about 2.5 um of metal 4. The via's metal 3
    # must stay 1.2 um off the plate's own.
    via1 $far_x $cy
    via2 $far_x $cy
    via3 $far_x $cy
    vwire metal4 $far_x $cy [expr {$plate_top - 0.5}] 0.3

    # top plate on the switched node, its vias offset from node A's
    set y [expr {$cy + 0.5}]
    via1 $node_x $y
    via2 $node_x $y
    via3 $node_x $y
    vwire metal4 $node_x $y [expr {$unit_y - 5.3}] 0.5
    pin ccr metal4 $node_x [expr {$y + 1.0}]

    # bottom plate to the column's join
    rect metal3 [expr {$unit_x + 5.93}] [expr {$plate_top - 0.1}] \
        [expr {$at(cap_x) + 8.28}] [expr {$unit_y - 5.7}]

    # off switch's source on vout, so that the idle unit's plates sit together
    # The strap runs on metal 2 just above the column's top unit to its bottom plate
    # join, because metal 3 near the unit's plate breaks capm.11.
    set y [expr {$cy - 0.2}]
    set strap_y [expr {$cy - 1.05}]
    set join_x [expr {$at(cap_x) + 7.1}]
    via1 $tap_x $y
    vwire metal2 $tap_x $y $strap_y 0.3
    hwire metal2 $tap_x $join_x $strap_y 0.3
    via2 $join_x $strap_y

    # p-tap up from the cascodes' ring, short of that source
    lassign $at(cascode_ring) x1 y1 x2 y2
    tap_strips p [list [list [expr {$x2 - 0.6}] [expr {$y2 - 0.6}] $x2 [expr {$cy + 0.3}]] \
        [list [expr {$x2 - 0.6}] [expr {$cy - 0.3}] [expr {$tap_x - 0.9}] [expr {$cy + 0.3}]]]
}

# range and range_n, a rail each above the pair's well with a riser at each
# switch pair
proc range_rails {} {
    global at
    set low [pad_y [lindex $at(gate_switch) 1] 2.0 below]
    set high [pad_y [lindex $at(ccr_switch) 1] 2.0 above]
    foreach net {range range_n} {
        lassign $at(${net}_rail) left right y
        hwire metal2 $left $right $y 0.4
        via2 $left $y
        via2 $right $y
        vwire metal3 $left $low $y 0.4
        vwire metal3 $right $y $high 0.4
        pin $net metal2 50.0 $y
    }
}

input_pair
tail_source
output_driver [mirror_cascodes [mirror_pair [degeneration_resistors]]]
folding_sinks
cascodes
set sink [output_sink]
output_segment $sink
segment_gate $sink
compensation_cap
switched_cap
range_rails

# wells and tap rings
foreach ring {pair_ring vdd_ring} {
    lassign $at($ring) x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    tap_ring n $x1 $y1 $x2 $y2
}
tap_ring p {*}$at(vss_ring)
tap_ring p {*}$at(segment_ring)
tap_ring p {*}$at(cascode_ring)
lassign $at(cascode_ring) x1 y1 x2
set x [expr {min($x2, [lindex $at(vss_ring) 2]) - 0.3}]
vwire metal1 $x [expr {[lindex $at(vss_ring) 3] - 0.3}] [expr {$y1 + 0.3}] 0.6
pin vdd metal1 60.0 [expr {[lindex $at(vdd_ring) 3] - 0.3}]
pin vss metal1 50.0 0.3

# write the cell
writeall force
gds write nevbuf_core.gds
quit -noprompt
