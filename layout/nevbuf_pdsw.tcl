# nevbuf power-down switches layout

snap internal
load nevbuf_pdsw
cellname delete (UNNAMED)

# geometry helpers, in um on the 5 nm grid
source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# floorplan

array set at {
    width 145.0
    south_rail {0 1.2}
    band_rail {62.8 63.8}
    band_rail_end 129.5
    n_top 66.2
    track0 67.45
    track_pitch 0.7
    stub_pitch 0.6
    jog 0.45
    logic_x 0.6
    long_p_x 36.0
    long_n_x 66.0
    short_p_x 60.0
    short_n_x 35.0
    cap_x0 31.0
    cap_pitch_x 33.06
    cap_rows {16.6 47.5}
    hold_cap {7.0 56.0}
    hold_riser 8.0
    ready_riser 28.0
    b_x 102.0
    clamp_x 117.0
    vout_x 125.7
    header_x 131.0
    header_rows {39.0 45.4 51.8 58.2}
    header_tie 130.5
    vdd_column {144.1 145.0}
    seq_strap {63.05 64.8}
}

# logic devices as {name kind w l left gate right}
set long_n {
    {weak_sink1 nfet_01v8 0.42 10 hold weak_gate weak_stack}
    {weak_sink2 nfet_01v8 0.42 10 weak_stack weak_gate vss}
    {bias_sink nfet_01v8 0.42 6 hold vbn vss}
}
set long_p {
    {weak_top pfet_01v8 0.42 10 vdd en_n weak_mid}
    {weak_bot pfet_01v8 0.42 10 weak_mid bias_ok weak_gate}
}
set schmitt_p {
    {schmitt_up1 pfet_01v8 0.42 2 vdd hold schmitt_p}
    {schmitt_up2 pfet_01v8 0.42 2 schmitt_p hold hold_n}
    {schmitt_upfb pfet_01v8 0.42 4 vss hold_n schmitt_p}
}
set short_p {
    {charge_n_ok pfet_01v8 0.84 0.25 charge_n bias_ok vdd}
    {charge_n_en pfet_01v8 0.84 0.25 vdd en charge_n}
    {charge pfet_01v8 1 0.25 vdd charge_n hold}
    {en_n_up pfet_01v8 0.84 0.25 vdd en en_n}
    {rst_up1 pfet_01v8 0.84 0.25 vdd en_n rst_stack}
    {rst_up2 pfet_01v8 0.84 0.25 rst_stack hold_n rst_n}
    {ready_n_en pfet_01v8 0.84 0.25 vdd en ready_n}
    {ready_n_raw pfet_01v8 0.84 0.25 ready_n ready_raw vdd}
    {ready_up0 pfet_01v8 1 0.25 vdd ready_n ready}
    {ready_up1 pfet_01v8 1 0.25 ready ready_n vdd}
    {clamp_on_en pfet_01v8 0.84 0.25 vdd en clamp_on}
    {clamp_on_raw pfet_01v8 0.84 0.25 clamp_on unclamp_raw vdd}
    {unclamp_up pfet_01v8 0.84 0.25 vdd clamp_on unclamp}
    {header_gate_up0 pfet_01v8 1 0.25 vdd en header_gate}
    {header_gate_up1 pfet_01v8 1 0.25 header_gate en vdd}
}
set short_n {
    {charge_n_top nfet_01v8 0.84 0.18 charge_stack bias_ok charge_n}
    {charge_n_bot nfet_01v8 0.84 0.18 vss en charge_stack}
    {reset nfet_01v8 0.42 0.18 hold en_n vss}
    {en_n_dn nfet_01v8 0.42 0.18 vss en en_n}
    {rst_dn1 nfet_01v8 0.42 0.18 vss en_n rst_n}
    {rst_dn2 nfet_01v8 0.42 0.18 rst_n hold_n vss}
    {ready_n_top nfet_01v8 0.84 0.18 ready_n ready_raw ready_stack}
    {ready_n_bot nfet_01v8 0.84 0.18 ready_stack en vss}
    {ready_dn nfet_01v8 1 0.18 vss ready_n ready}
    {clamp_on_top nfet_01v8 0.84 0.18 clamp_on unclamp_raw clamp_stack}
    {clamp_on_bot nfet_01v8 0.84 0.18 clamp_stack en vss}
    {unclamp_dn nfet_01v8 0.42 0.18 vss clamp_on unclamp}
    {header_gate_dn nfet_01v8 0.42 1 vss en header_gate}
}
set schmitt_n {
    {weak_diode0 nfet_01v8 1.68 2 vss weak_gate weak_gate}
    {weak_diode1 nfet_01v8 1.68 2 weak_gate weak_gate vss}
    {weak_diode2 nfet_01v8 1.68 2 vss weak_gate weak_gate}
    {weak_diode3 nfet_01v8 1.68 2 weak_gate weak_gate vss}
    {weak_diode4 nfet_01v8 1.68 2 vss weak_gate weak_gate}
    {schmitt_dn1 nfet_01v8 0.42 2 vss hold schmitt_n}
    {schmitt_dn2 nfet_01v8 0.42 2 schmitt_n hold hold_n}
    {schmitt_dnfb nfet_01v8 0.42 4 vdd hold_n schmitt_n}
}
set p_devices [concat $long_p $schmitt_p $short_p]
set n_devices [concat $long_n $schmitt_n $short_n]

# channel plan

# stubs into the channel as {net x side}, and each row's device spans
set stubs {}
set spans(p) {}
set spans(n) {}

proc rail_of {kind} {
    return [expr {$kind eq "pfet_01v8" ? "vdd" : "vss"}]
}

# a stub may not come within a stub pitch of the other row's stubs
proc clear_of {x side} {
    global stubs at
    foreach stub $stubs {
        if {[lindex $stub 2] ne $side && abs([lindex $stub 1] - $x) < $at(stub_pitch) - 1e-6} {
            return 0
        }
    }
    return 1
}

proc free_span {x1 x2 side} {
    global spans at
    foreach span $spans($side) {
        lassign $span a b
        if {$x1 < $b + $at(stub_pitch) - 1e-6 && $x2 > $a - $at(stub_pitch) + 1e-6} {
            return 0
        }
    }
    return 1
}

# place devices from x on, each at the first spot that is free in its row and
# clear of the other row's stubs, so that every stub owns its height in the channel
proc plan_row {devices side start} {
    global stubs at placed spans
    foreach device $devices {
        lassign $device name kind w l left gate right
        set half [expr {[pitch $l 1] / 2.0 + $at(jog)}]
        set cx [expr {$start + $half}]
        while {1} {
            set xs [list [expr {$cx - $half}] $cx [expr {$cx + $half}]]
            set nets [list $left $gate $right]
            set ok [free_span [lindex $xs 0] [lindex $xs 2] $side]
            foreach x $xs net $nets {
                if {$ok && ($net ne [rail_of $kind] || $x == $cx) && ![clear_of $x $side]} {
                    set ok 0
                }
            }
            if {$ok} {
                break
            }
            set cx [expr {$cx + 0.05}]
        }
        foreach x $xs net $nets {
            if {$net ne [rail_of $kind] || $x == $cx} {
                lappend stubs [list $net $x $side]
            }
        }
        lappend spans($side) [list [lindex $xs 0] [lindex $xs 2]]
        set placed($name) $cx
    }
}

# first spot from x on that is clear of both rows
proc clear_spot {x side} {
    while {![clear_of $x $side] || ![free_span $x $x $side]} {
        set x [expr {$x + 0.05}]
    }
    return $x
}

# long devices first, then the short ones in the gaps of the other row
lappend stubs [list hold $at(hold_riser) n]
lappend stubs [list ready $at(ready_riser) n]
lappend spans(n) [list $at(hold_riser) $at(hold_riser)] [list $at(ready_riser) $at(ready_riser)]
plan_row $long_p p $at(long_p_x)
plan_row $long_n n $at(long_n_x)
plan_row $schmitt_p p $at(logic_x)
plan_row $schmitt_n n $at(logic_x)
plan_row $short_p p $at(short_p_x)
plan_row $short_n n $at(short_n_x)
set vdd_tie [clear_spot $at(logic_x) p]
lappend stubs [list vdd $vdd_tie p]
set vss_tie [clear_spot $at(logic_x) n]
lappend stubs [list vss $vss_tie n]
set pull_up_gate [expr {$at(b_x) + 0.8 + 4 * 0.47}]
lappend stubs [list unclamp $pull_up_gate p]
set clamp_gate [expr {$at(clamp_x) + 5 * 0.79}]
lappend stubs [list clamp_on $clamp_gate n]
lappend stubs [list header_gate $at(header_tie) n]

# ports on the channel at the west and east edges
foreach net {en bias_ok vbn} {
    lappend stubs [list $net 0.2 edge]
}
foreach net {rst_n unclamp_raw ready_raw} {
    lappend stubs [list $net [expr {$at(width) - 0.2}] edge]
}

# assign tracks from the west, one net per span
foreach stub $stubs {
    lassign $stub net x
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    }
    lassign $span($net) x1 x2
    set span($net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}
set order [lsort -real -index 1 [lmap net [array names span] {list $net [lindex $span($net) 0]}]]
set track_end {}
foreach item $order {
    set net [lindex $item 0]
    lassign $span($net) x1 x2
    set chosen -1
    set index 0
    foreach end $track_end {
        if {$end + 0.7 < $x1} {
            set chosen $index
            break
        }
        incr index
    }
    if {$chosen < 0} {
        set chosen [llength $track_end]
        lappend track_end $x2
    } else {
        lset track_end $chosen $x2
    }
    set track($net) $chosen
}
set tracks [llength $track_end]
set at(top_track) [expr {$at(track0) + ($tracks - 1) * $at(track_pitch)}]
set at(p_via) [expr {$at(top_track) + 0.5}]
set at(p_bottom) [expr {$at(p_via) + 0.45}]
set at(vdd_rail) [list [expr {$at(p_bottom) + 2.0}] [expr {$at(p_bottom) + 3.0}]]
set at(height) [lindex $at(vdd_rail) 1]
set at(n_via) [expr {$at(n_top) + 0.6}]

proc track_y {net} {
    global at track
    return [expr {$at(track0) + $track($net) * $at(track_pitch)}]
}

# drop a stub on metal 2 from y to its net's track
proc stub {net x y} {
    vwire metal2 $x $y [track_y $net] 0.3
    via2 $x [track_y $net]
}

# logic devices, every stripe jogged out beside its device
proc logic_device {device side} {
    global at placed
    lassign $device name kind w l left gate right
    set cx $placed($name)
    if {$side eq "p"} {
        set cy [expr {$at(p_bottom) + $w / 2.0}]
        set pad [expr {$at(p_bottom) - [pad_offset $kind]}]
        set via_y $at(p_via)
        set rail_y [lindex $at(vdd_rail) 0]
    } else {
        set cy [expr {$at(n_top) - $w / 2.0}]
        set pad [expr {$at(n_top) + [pad_offset $kind]}]
        set via_y $at(n_via)
        set rail_y [lindex $at(band_rail) 1]
    }
    device $kind x$name $cx $cy w $w l $l nf 1
    set stripe [expr {[pitch $l 1] / 2.0}]
    foreach net [list $left $right] sign {-1 1} {
        set x [expr {$cx + $sign * ($stripe + $at(jog))}]
        hwire metal1 [expr {$cx + $sign * $stripe}] $x $cy 0.26
        if {$net eq [rail_of $kind]} {
            vwire metal1 $x $cy $rail_y 0.26
        } else {
            vwire metal1 $x $cy $via_y 0.26
            via1 $x $via_y
            stub $net $x $via_y
        }
    }
    via1_bar $cx $pad
    stub $gate $cx $pad
    hwire metal1 [expr {$cx - 0.12}] [expr {$cx + 0.12}] [expr {2 * $cy - $pad}] 0.26
}

# clamp on vout, its drains on a bus that rises to the vout pin
proc clamp {} {
    global at clamp_gate
    set w 1.6
    set l 0.5
    set cy [expr {$at(n_top) - $w / 2.0}]
    set record [lindex [mos_row nfet_01v8 xclamp $at(clamp_x) $cy $w $l {10}] 0]
    set source_y [expr {$cy - 0.4}]
    set drain_y [expr {$cy + 0.4}]
    tap_stripes $record $l [range 0 10 2] $source_y
    tap_stripes $record $l [range 1 9 2] $drain_y
    set tie_x [expr {$at(clamp_x) - 0.8}]
    hwire metal2 $tie_x [stripe_x $record $l 10] $source_y 0.32
    via1 $tie_x $source_y
    vwire metal1 $tie_x $source_y [lindex $at(band_rail) 1] 0.26
    hwire metal2 [stripe_x $record $l 1] $at(vout_x) $drain_y 0.32
    vwire metal2 $at(vout_x) $drain_y $at(height) 0.4
    pin vout metal2 $at(vout_x) [expr {$at(height) - 0.2}]

    # gate bar over the top pads
    set bar_y [expr {$at(n_top) + [pad_offset nfet_01v8]}]
    set half [expr {[pad_width $l] / 2.0}]
    rect metal1 [expr {[finger_x $record $l 0] - $half}] [expr {$bar_y - 0.13}] \
        [expr {[finger_x $record $l 9] + $half}] [expr {$bar_y + 0.13}]
    via1_bar $clamp_gate $bar_y
    stub clamp_on $clamp_gate $bar_y
}

# pull-up on b, its drains on a bus that rises on metal 3 to the b pin
proc pull_up {} {
    global at pull_up_gate
    set w 1.25
    set l 0.18
    set cy [expr {$at(p_bottom) + $w / 2.0}]
    set x0 [expr {$at(b_x) + 0.8}]
    set record [lindex [mos_row pfet_01v8 xpull_up $x0 $cy $w $l {8}] 0]
    set drain_y [expr {$cy - 0.35}]
    set source_y [expr {$cy + 0.35}]
    tap_stripes $record $l [range 1 7 2] $drain_y
    tap_stripes $record $l [range 0 8 2] $source_y
    set tie_x [expr {[stripe_x $record $l 8] + 0.8}]
    hwire metal2 [stripe_x $record $l 0] $tie_x $source_y 0.32
    via1 $tie_x $source_y
    vwire metal1 $tie_x $source_y [lindex $at(vdd_rail) 0] 0.26
    hwire metal2 $at(b_x) [stripe_x $record $l 7] $drain_y 0.32
    via2 $at(b_x) $drain_y
    vwire metal3 $at(b_x) $drain_y $at(height) 0.3
    pin b metal3 $at(b_x) [expr {$at(height) - 0.2}]
    set gate_y [gate_bar pfet_01v8 $record $cy $w $l 0 7]
    set bottom_y [expr {2 * $cy - $gate_y}]
    via1_bar $pull_up_gate $bottom_y
    stub unclamp $pull_up_gate $bottom_y
}

# headers, rows of 5 um fingers sharing gate strips between rows
proc headers {} {
    global at
    set w 5.0
    set l 0.5
    set rows $at(header_rows)
    set pad [expr {$w / 2.0 + [pad_offset pfet_01v8]}]
    set column_x [expr {([lindex $at(vdd_column) 0] + [lindex $at(vdd_column) 1]) / 2.0}]
    set index 0
    foreach cy $rows {
        set record [lindex [mos_row pfet_01v8 xheader$index $at(header_x) $cy $w $l {16}] 0]
        foreach offset {1.0 1.8} {
            tap_stripes $record $l [range 0 16 2] [expr {$cy + $offset}]
            tap_stripes $record $l [range 1 15 2] [expr {$cy - $offset}]
        }
        rect metal2 [stripe_x $record $l 0] [expr {$cy + 0.75}] $column_x [expr {$cy + 2.05}]
        rect metal2 [stripe_x $record $l 1] [expr {$cy - 2.05}] [stripe_x $record $l 15] [expr {$cy - 0.75}]
        foreach offset {1.0 1.8} {
            via1 $column_x [expr {$cy + $offset}]
        }

        # drains up to the vdd_seq sheet on metal 4
        rect metal3 [stripe_x $record $l 1] [expr {$cy - 1.75}] [stripe_x $record $l 15] [expr {$cy - 1.05}]
        foreach i [range 1 13 2] {
            set x [expr {[stripe_x $record $l $i] + 0.395}]
            via2 $x [expr {$cy - 1.4}]
            via3 $x [expr {$cy - 1.4}]
        }
        set last $record
        incr index
    }

    # gate strips between rows and a tie on the west
    set x1 $at(header_tie)
    set x2 [expr {[finger_x $last $l 15] + [pad_width $l] / 2.0}]
    set bottom [expr {[lindex $rows 0] - $pad}]
    set top [expr {[lindex $rows end] + $pad}]
    hwire metal1 $x1 $x2 $bottom 0.26
    hwire metal1 $x1 $x2 $top 0.26
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        rect metal1 [expr {$x1 - 0.13}] [expr {$lower + $pad - 0.13}] $x2 [expr {$upper - $pad + 0.13}]
    }
    vwire metal1 $x1 $bottom $top 0.26
    set y [expr {$top - 0.12}]
    via1 $x1 $y
    stub header_gate $x1 $y

    # well and n-tap along the vdd column
    set y1 [expr {[lindex $rows 0] - $w / 2.0 - 0.9}]
    set y2 [expr {[lindex $rows end] + $w / 2.0 + 0.9}]
    rect nwell [expr {$at(header_x) - 0.9}] $y1 $at(width) $y2
    tap_strips n [list [list 144.2 [expr {$y1 + 0.4}] 144.8 [expr {$y2 - 0.4}]]]
}

# decoupling, six units on one bottom plate of metal 3, top plates on metal 4
proc decoupling {} {
    global at
    set index 0
    foreach cy $at(cap_rows) {
        foreach column {0 1 2} {
            set cx [expr {$at(cap_x0) + 15.93 + $column * $at(cap_pitch_x)}]
            device cap_mim_m3_1 xdecap$index $cx $cy w 30 l 30
            lappend centres($column) $cx
            incr index
        }
    }
    set x2 [expr {$at(cap_x0) + 2 * $at(cap_pitch_x) + 31.86}]
    rect metal3 $at(cap_x0) 0.2 $x2 63.6

    # bottom plate to both vss rails
    for {set x [expr {$at(cap_x0) + 1.5}]} {$x < $x2 - 1.0} {set x [expr {$x + 3.0}]} {
        via1 $x 0.6
        via2 $x 0.6
        via1 $x 63.3
        via2 $x 63.3
    }

    # Join the top plates away from the units' own metal 4 bottom contacts, which
    # run down the east side of every unit.
    lassign $at(cap_rows) low high
    foreach column {0 1 2} {
        set cx [lindex $centres($column) 0]
        rect metal4 [expr {$cx - 12.0}] [expr {$low + 14.0}] [expr {$cx + 10.0}] [expr {$high - 14.0}]
        rect metal4 [expr {$cx - 12.0}] [expr {$high + 14.0}] [expr {$cx + 10.0}] [lindex $at(seq_strap) 1]
    }
    lassign $at(seq_strap) y1 y2
    rect metal4 [expr {$at(cap_x0) + 3.0}] $y1 $at(width) $y2
    rect metal4 129.4 [expr {[lindex $at(header_rows) 0] - 3.5}] $at(width) $y2
    pin vdd_seq metal4 [expr {$at(width) - 0.3}] 50.0
}

# hold capacitor under the band, bottom plate to the band's rail
proc hold_cap {} {
    global at
    lassign $at(hold_cap) cx cy
    device cap_mim_m3_1 xhold_cap $cx $cy w 5.5 l 5.5
    rect metal3 [expr {$cx - 2.0}] $cy [expr {$cx - 1.0}] 63.6
    via1 [expr {$cx - 1.5}] 63.3
    via2 [expr {$cx - 1.5}] 63.3
    set x $at(hold_riser)
    set y [expr {$cy + 5.0}]
    rect metal4 [expr {$x - 0.5}] $cy [expr {$x + 0.5}] [expr {$y + 0.25}]
    via3 $x $y
    via2 $x $y
    stub hold $x $y
}

# draw the logic
foreach device $p_devices {
    logic_device $device p
}
foreach device $n_devices {
    logic_device $device n
}

# tie the rail nets that reach the channel
set x $vdd_tie
stub vdd $x [lindex $at(vdd_rail) 0]
via1 $x [expr {[lindex $at(vdd_rail) 0] + 0.3}]
set x $vss_tie
stub vss $x [lindex $at(band_rail) 0]
via1 $x [expr {[lindex $at(band_rail) 0] + 0.3}]

clamp
pull_up
headers
decoupling
hold_cap

# ready down to the south edge
stub ready $at(ready_riser) 0.15
pin ready metal2 $at(ready_riser) 0.2

# tracks, and the ports on their edge ends
foreach net [array names span] {
    lassign $span($net) x1 x2
    hwire metal3 $x1 $x2 [track_y $net] 0.4
}
foreach net {en bias_ok vbn} {
    pin $net metal3 0.2 [track_y $net]
}
foreach net {rst_n unclamp_raw ready_raw} {
    pin $net metal3 [expr {$at(width) - 0.2}] [track_y $net]
}

# rails, wells and taps
lassign $at(south_rail) y1 y2
rect metal1 0 $y1 $at(width) $y2
tap_strips p [list [list 0.3 [expr {$y1 + 0.3}] [expr {$at(width) - 0.3}] [expr {$y1 + 0.9}]]]
lassign $at(band_rail) y1 y2
rect metal1 0 $y1 $at(band_rail_end) $y2
tap_strips p [list [list 0.3 [expr {$y1 + 0.2}] [expr {$at(band_rail_end) - 0.3}] [expr {$y1 + 0.8}]]]
lassign $at(vdd_rail) y1 y2
rect metal1 0 $y1 $at(width) $y2
lassign $at(vdd_column) x1 x2
rect metal1 $x1 [expr {[lindex $at(header_rows) 0] - 3.0}] $x2 $y2
rect nwell 0 [expr {$at(p_bottom) - 0.6}] 108.8 $y2
tap_strips n [list [list 0.3 [expr {$y1 + 0.2}] 108.3 [expr {$y1 + 0.8}]]]
pin vdd metal1 60.0 [expr {$y1 + 0.5}]
pin vss metal1 60.0 0.6

# write the cell
writeall force
gds write nevbuf_pdsw.gds
quit -noprompt
