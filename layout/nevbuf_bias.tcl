# nevbuf bias layout

snap internal
load nevbuf_bias
cellname delete (UNNAMED)

# geometry helpers, in um on the 5 nm grid
source [file join [file dirname [file normalize [info script]]] geometry.tcl]

# floorplan
#
# Passives stand in a west column with the two MIM capacitors over the
# resistors. Devices stand in rows to the east of it, each row with a channel
# of metal 1 tracks below it, and a channel above it where its gates come up.
# Metal 2 stubs drop from the terminals to the tracks, and metal 2 spines at
# the east edge join the channels.

array set at {
    height 124.0
    rail 1.6
    device_x 34.5
    track_pitch 0.45
    spine_pitch 0.5
    cap_x 14.8
    cap_riser_x 30.6
    pc_jog_x 31.4
    nr_jog_x 32.2
    nc_jog_x 33.0
    xrp_x 1.6
    xrb_x {8.0 11.0 14.0}
    xrc_x {18.5 21.0 23.5}
    resistor_bottom 2.2
    nc_cap_rows {15.4 43.4}
    nc_cap_w 26.375
    vbp_cap_w 15.6
}

# rows, top to bottom, as {name well items west}
#
# An item is {single kind name w l nf stripe_nets gate side ?room?} or
# {group kind w l gate units gate_units}. A unit is {name nf stripe_nets} or
# {dummy name stripe_nets}, its gate tied to its outer stripe. The room of a single is the length that its place is
# kept for.
set rows {
    {beta p {
        {group pfet_01v8 8.0 1.0 vbp {
            {dummy xpu_dummy0 {vdd vdd}}
            {xtdp 16 {vdd tdp vdd tdp vdd tdp vdd tdp vdd tdp vdd tdp vdd tdp vdd tdp vdd}}
            {xmp5 1 {det vdd}}
            {xmp1 1 {vdd nl}}
            {xmp2 1 {vbp vdd}}
            {xmp3 4 {vdd vbnc vdd vbnc vdd}}
            {xmp6 6 {vdd vbn vdd vbn vdd vbn vdd}}
            {xbst 4 {vdd bst vdd bst vdd}}
            {xmp4r 2 {vdd vbo_r vdd}}
            {dummy xpu_dummy1 {vdd vdd}}
        } {xmp1 xmp2}}
        {single pfet_01v8 xmp4 12.0 1.0 1 {vdd vbo} vbp down 4.0}
        {single pfet_01v8 xmpc 12.0 0.5 1 {pc vbpc} vbpc down}
    } {{pc pc_jog_x} {vbp cap_riser_x}}}
    {logic_p p {
        {single pfet_01v8 xeninvp 1.0 0.5 1 {vdd enb} en up}
        {single pfet_01v8 xrangep 1.0 0.5 1 {vdd range_n} range up}
        {single pfet_01v8 xdetp 1.0 0.5 1 {vdd detb} det up}
        {single pfet_01v8 xokp1 1.0 0.5 1 {vdd okb} en up}
        {single pfet_01v8 xokp2 1.0 0.5 1 {okb vdd} detb up}
        {single pfet_01v8 xoutp 2.0 0.5 1 {vdd bias_ok} okb up}
        {single pfet_01v8 xkp1 1.0 0.5 1 {vdd kickb} en up}
        {single pfet_01v8 xkp2 1.0 0.5 1 {kickb vdd} det up}
        {single pfet_01v8 xkinvp 1.0 0.5 1 {vdd kick} kickb up}
        {single pfet_01v8 xtdpsw 4.0 0.5 1 {tdp su} kickb up}
        {single pfet_01v8 xbstsw 4.0 0.5 1 {bst nl} kickb up}
        {single pfet_01v8 xpre 3.0 0.5 1 {vdd vbn} kickb up}
        {single pfet_01v8 xpreo 1.0 2.0 1 {vdd vbo} kickb up}
        {single pfet_01v8 xpdp 2.0 0.5 1 {vdd vbp} en up}
        {single pfet_01v8 xpdd 1.0 0.5 1 {vdd det} en up}
        {single pfet_01v8 xpdpc 1.0 0.5 1 {vdd vbpc} en up}
        {single pfet_01v8 xmp4r_sw 2.0 0.5 1 {vbo_r vbo} range_n up}
        {single pfet_01v8 xdetup 0.42 20.0 1 {vdd det} enb up}
    } {}}
    {logic_n n {
        {single nfet_01v8 xeninvn 0.42 0.5 1 {vss enb} en up}
        {single nfet_01v8 xrangen 0.42 0.5 1 {vss range_n} range up}
        {single nfet_01v8 xdetn 0.42 0.5 1 {vss detb} det up}
        {single nfet_01v8 xokn1 0.84 0.5 1 {okm okb} en up}
        {single nfet_01v8 xokn2 0.84 0.5 1 {vss okm} detb up}
        {single nfet_01v8 xoutn 1.0 0.5 1 {vss bias_ok} okb up}
        {single nfet_01v8 xkn1 0.84 0.5 1 {km kickb} en up}
        {single nfet_01v8 xkn2 0.84 0.5 1 {vss km} det up}
        {single nfet_01v8 xkinvn 0.42 0.5 1 {vss kick} kickb up}
        {single nfet_01v8 xsu1 1.0 1.0 1 {su vbp} det up}
        {single nfet_01v8 xsu2 1.0 1.0 1 {vss su} en up}
        {single nfet_01v8 xhold 2.0 0.5 1 {vss vbnc} okb up}
        {single nfet_01v8 xntdsw 4.0 0.15 1 {ntd nl} kick up}
        {single nfet_01v8 xtdsw 10.0 0.15 1 {vss td} kick up}
        {single nfet_01v8 xpdl 1.0 0.15 1 {vss nl} enb up}
        {single nfet_01v8 xpdn 1.0 0.15 1 {vss vbn} enb up}
        {single nfet_01v8 xpdo 1.0 0.15 1 {vss vbo} enb up}
        {single nfet_01v8 xmn4r_sw 4.0 0.15 1 {vss vbo_s} range up}
    } {}}
    {loop n {
        {group nfet_01v8 14.0 4.0 nl {
            {dummy xk_dummy0 {vss vss}}
            {xmn2a 2 {nr vbp nr}}
            {xmn1 1 {vss nl}}
            {xmn2b 2 {nr vbp nr}}
            {dummy xk_dummy1 {vss vss}}
        } {xmn1}}
        {single nfet_01v8 xntd 3.5 1.0 4 {vss ntd vss ntd vss} ntd down}
    } {{nr nr_jog_x}}}
    {sinks n {
        {group nfet_01v8 14.0 4.0 vbn {
            {dummy xm_dummy0 {vss vss}}
            {xmn6 6 {vss vbn vss vbn vss vbn vss}}
            {xmnpc 2 {vss vbpc vss}}
            {dummy xm_dummy1 {vss vss}}
        } {xmn6}}
        {single nfet_01v8 xmn5 21.0 4.0 1 {vss det} nl down}
        {single nfet_01v8 xtdio 20.0 0.5 1 {td vbn} vbn down}
        {single nfet_01v8 xmn3 8.0 0.55 4 {nc vbnc nc vbnc nc} vbnc down}
        {single nfet_01v8 xmn4 20.0 0.5 1 {vss vbo} vbo down}
        {single nfet_01v8 xmn4r 26.67 0.5 1 {vbo_s vbo} vbo down}
    } {{nc cap_riser_x}}}
}

# ports on the east edge, on a track of the first channel that holds each
set east_ports {vbp vbn vbnc vbpc vbo range_n}
set south_ports {en range bias_ok}

# an NMOS this narrow takes its drain and source out sideways on li
proc eared {kind w} {
    return [expr {$kind eq "nfet_01v8" && $w < 0.5}]
}

# place each row's devices along x, and list the terminals as
# {net x dy side} about the row's centre line
proc place_row {items} {
    global at
    set cursor $at(device_x)
    set placed {}
    set terms {}
    foreach item $items {
        if {[lindex $item 0] eq "single"} {
            lassign $item type kind name w l nf nets gate side room
            if {$room eq {}} {
                set room $l
            }
            set ear [eared $kind $w]
            set left 0.3
            if {$side eq "down"} {
                set left [expr {$left + 1.0}]
            }
            if {$ear} {
                set left [expr {$left + 0.85}]
            }
            set span [expr {$nf * [pitch $room $nf]}]
            set centre [expr {$cursor + $left + $span / 2.0}]
            set record [list $name $centre $nf]
            set p [pitch $l $nf]
            foreach i [range 0 $nf] {
                set x [stripe_x $record $l $i]
                set dy 0.0
                if {$ear} {
                    set x [expr {$i == 0 ? $x - 0.55 : $x + 0.55}]
                } elseif {$p < 0.6} {
                    set dy [expr {$i % 2 ? -0.25 : 0.25}]
                }
                lappend terms [list [lindex $nets $i] $x $dy down]
            }
            if {$side eq "up"} {
                set y [expr {$w / 2.0 + [pad_offset $kind]}]
                lappend terms [list $gate [finger_x $record $l 0] $y up]
            } else {
                set y [expr {-$w / 2.0 - [pad_offset $kind]}]
                lappend terms [list $gate [expr {[stripe_x $record $l 0] - 0.55}] $y down]
            }
            lappend placed [list single $kind $record $w $l $nets $side $ear]
            set right [expr {$centre + $span / 2.0 + ($ear ? 0.85 : 0.0) + 0.3}]
            set cursor [expr {$right + 0.4}]
        } else {
            lassign $item type kind w l gate units gate_units
            set stripe [expr {$cursor + 0.3}]
            set records {}
            set gate_xs {}
            foreach unit $units {
                if {[lindex $unit 0] eq "dummy"} {
                    lassign $unit tag name nets
                    set nf 1
                } else {
                    lassign $unit name nf nets
                }
                set p [pitch $l $nf]
                set record [list $name [expr {$stripe + $nf * $p / 2.0}] $nf]
                lappend records [list $record [lindex $unit 0] [lindex $unit end]]
                foreach net $nets i [range 0 [expr {[llength $nets] - 1}]] {
                    lappend terms [list $net [stripe_x $record $l $i] 0.0 down]
                }
                if {[lsearch $gate_units $name] >= 0} {
                    set x [finger_x $record $l [expr {$nf / 2}]]
                    lappend terms [list $gate $x [expr {-$w / 2.0 - [pad_offset $kind]}] down]
                    lappend gate_xs $x
                }
                set stripe [expr {$stripe + $nf * $p + 0.6}]
            }
            lappend placed [list group $kind $records $w $l $gate_xs]
            set cursor [expr {$stripe - 0.6 + 0.3 + 0.4}]
        }
    }
    return [list $placed $terms [expr {$cursor - 0.4}]]
}

# draw a placed item at its row's centre line
proc draw_item {item cy} {
    if {[lindex $item 0] eq "single"} {
        lassign $item type kind record w l nets side ear
        lassign $record name centre nf
        device $kind $name $centre $cy w $w l $l nf $nf
        set p [pitch $l $nf]
        foreach i [range 0 $nf] {
            set x [stripe_x $record $l $i]
            if {$ear} {
                set xe [expr {$i == 0 ? $x - 0.55 : $x + 0.55}]
                rect locali [expr {min($x, $xe) - 0.085}] [expr {$cy - 0.085}] \
                    [expr {max($x, $xe) + 0.085}] [expr {$cy + 0.085}]
                square locali $xe $cy 0.33
                square mcon $xe $cy 0.17
                via1 $xe $cy
            } elseif {$p < 0.6} {
                via1 $x [expr {$cy + ($i % 2 ? -0.25 : 0.25)}]
            } else {
                via1 $x $cy
            }
        }
        set half [expr {[pad_width $l] / 2.0}]
        set offset [expr {$w / 2.0 + [pad_offset $kind]}]

        # the pad left free is grown to metal 1's minimum area
        if {$l < 0.26} {
            set y [expr {$side eq "up" ? $cy - $offset : $cy + $offset}]
            hwire metal1 [expr {[finger_x $record $l 0] - 0.12}] [expr {[finger_x $record $l 0] + 0.12}] $y 0.26
        }
        if {$side eq "up"} {
            via1_bar [finger_x $record $l 0] [expr {$cy + $offset}]
        } else {
            set y [expr {$cy - $w / 2.0 - [pad_offset $kind]}]
            set xg [expr {[stripe_x $record $l 0] - 0.55}]
            rect metal1 [expr {$xg - 0.25}] [expr {$y - 0.13}] \
                [expr {[finger_x $record $l [expr {$nf - 1}]] + $half}] [expr {$y + 0.13}]
            via1_bar $xg $y
        }
        return
    }
    lassign $item type kind records w l gate_xs
    set first {}
    foreach entry $records {
        lassign $entry record tag
        lassign $record name centre nf
        device $kind $name $centre $cy w $w l $l nf $nf
        foreach i [range 0 $nf] {
            via1 [stripe_x $record $l $i] $cy
        }
        if {$tag eq "dummy"} {
            set end [expr {$first eq {} ? "left" : "right"}]
            tie_end_finger $kind $record $cy $w $l $end
            continue
        }
        if {$first eq {}} {
            set first [finger_x $record $l 0]
        }
        set last [finger_x $record $l [expr {$nf - 1}]]
    }

    # one gate bar along the bottom pads of every unit
    set half [expr {[pad_width $l] / 2.0}]
    set y [expr {$cy - $w / 2.0 - [pad_offset $kind]}]
    rect metal1 [expr {$first - $half}] [expr {$y - 0.13}] [expr {$last + $half}] [expr {$y + 0.13}]
    foreach x $gate_xs {
        via1_bar $x $y
    }
}

proc item_height {item} {
    lassign $item type kind
    set w [lindex $item 3]
    return [expr {$w / 2.0 + [pad_offset $kind] + 0.2}]
}

# place every row along x
set index 0
set device_right 0
foreach row $rows {
    lassign $row name well items west
    lassign [place_row $items] placed($index) terms($index) right
    set device_right [expr {max($device_right, $right)}]
    incr index
}
set row_count $index

# channel nets in order of first use
proc channel_nets {terms side extra} {
    set nets {}
    foreach term $terms {
        lassign $term net x dy s
        if {$s eq $side && [lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
    foreach term $extra {
        set net [lindex $term 0]
        if {[lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
    return $nets
}

# stack the rows and their channels from the top
set cursor [expr {$at(height) - $at(rail) - 0.5}]
set channels {}
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] name well items west
    set up_nets [channel_nets $terms($r) up {}]
    if {[llength $up_nets] > 0} {
        set channel up$r
        lappend channels $channel
        set cursor [expr {$cursor - 0.3}]
        foreach net $up_nets {
            set track($channel,$net) $cursor
            set cursor [expr {$cursor - $at(track_pitch)}]
        }
        set cursor [expr {$cursor - 0.3}]
    }
    set top 0
    foreach item $placed($r) {
        set top [expr {max($top, [item_height $item])}]
    }
    set top_tap_y($r) [expr {$cursor - 0.3}]
    set cursor [expr {$cursor - 0.8}]
    set cy($r) [expr {$cursor - $top}]
    set cursor [expr {$cy($r) - $top - 0.2}]

    # tap strip under the row
    set tap_y($r) [expr {$cursor - 0.3}]
    set cursor [expr {$cursor - 0.95}]

    set channel down$r
    lappend channels $channel
    set west_terms {}
    foreach term $west {
        lappend west_terms [list [lindex $term 0] $at([lindex $term 1])]
    }
    set west_of($channel) $west_terms
    foreach net [channel_nets $terms($r) down $west_terms] {
        set track($channel,$net) $cursor
        set cursor [expr {$cursor - $at(track_pitch)}]
    }
    set cursor [expr {$cursor - 0.3}]
    set bottom($r) $cursor
}

# spines for nets of several channels, the rails and the south ports
set spine_nets {vdd vss}
foreach net $south_ports {
    lappend spine_nets $net
}
foreach key [lsort [array names track]] {
    lassign [split $key ,] channel net
    lappend held($net) $channel
}
foreach net [lsort [array names held]] {
    if {[llength $held($net)] > 1 && [lsearch $spine_nets $net] < 0} {
        lappend spine_nets $net
    }
}
set spine_x0 [expr {$device_right + 1.0}]
set index 0
foreach net $spine_nets {
    set spine($net) [expr {$spine_x0 + $index * $at(spine_pitch)}]
    incr index
}
set width [expr {$spine_x0 + ($index - 1) * $at(spine_pitch) + 0.6}]

# devices, stubs and tracks
for {set r 0} {$r < $row_count} {incr r} {
    foreach item $placed($r) {
        draw_item $item $cy($r)
    }
    foreach term $terms($r) {
        lassign $term net x dy side
        set channel $side$r
        set y $track($channel,$net)
        vwire metal2 $x [expr {$cy($r) + $dy}] $y 0.14
        via1_bar $x $y
        lappend reach($channel,$net) $x
    }
}
foreach channel $channels {
    if {[info exists west_of($channel)]} {
        foreach term $west_of($channel) {
            lassign $term net x
            lappend reach($channel,$net) $x
            via1_bar $x $track($channel,$net)
        }
    }
}
set ported {}
foreach channel $channels {
    foreach key [array names track $channel,*] {
        set net [lindex [split $key ,] 1]
        set y $track($key)
        set xs $reach($key)
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            via1_bar $spine($net) $y
            lappend spine_y($net) $y
        }
        if {[lsearch $east_ports $net] >= 0 && [lsearch $ported $net] < 0} {
            lappend ported $net
            lappend xs $width
            pin $net metal1 [expr {$width - 0.3}] $y
        }
        set xs [lsort -real $xs]
        hwire metal1 [lindex $xs 0] [lindex $xs end] $y 0.26
    }
}

# rails with taps along them
set top_rail [expr {$at(height) - $at(rail) / 2.0}]
set bottom_rail [expr {$at(rail) / 2.0}]
rect metal1 0 [expr {$at(height) - $at(rail)}] $width $at(height)
rect metal1 0 0 $width $at(rail)
tap_strips n [list [list 0.3 [expr {$top_rail - 0.3}] [expr {$width - 0.3}] [expr {$top_rail + 0.3}]]]
tap_strips p [list [list 0.3 [expr {$bottom_rail - 0.3}] [expr {$width - 0.3}] [expr {$bottom_rail + 0.3}]]]
lappend spine_y(vdd) $top_rail
lappend spine_y(vss) $bottom_rail
via1 $spine(vdd) $top_rail
via1 $spine(vss) $bottom_rail
foreach net $south_ports {
    lappend spine_y($net) 0.15
    pin $net metal2 $spine($net) 0.3
}

# tap strips over and under the rows, out to their rail's spine
set nwell_bottom $at(height)
for {set r 0} {$r < $row_count} {incr r} {
    set well [lindex $rows $r 1]
    set net [expr {$well eq "p" ? "vdd" : "vss"}]
    set kind [expr {$well eq "p" ? "n" : "p"}]
    foreach y [list $top_tap_y($r) $tap_y($r)] {
        tap_strips $kind [list [list [expr {$at(device_x) - 0.3}] [expr {$y - 0.3}] \
            [expr {$spine_x0 - 0.8}] [expr {$y + 0.3}]]]
        hwire metal1 [expr {$spine_x0 - 0.8}] $spine($net) $y 0.6
        via1 $spine($net) $y
        lappend spine_y($net) $y
    }
    if {$well eq "p"} {
        set nwell_bottom [expr {$bottom($r) + 0.1}]
    }
}

# spines
foreach net $spine_nets {
    set ys [lsort -real $spine_y($net)]
    vwire metal2 $spine($net) [lindex $ys 0] [lindex $ys end] 0.2
}

# nwell over the PMOS rows
rect nwell 0 $nwell_bottom $width $at(height)

# resistor strips, heads at l/2 + 1 from the centre
proc resistor {name x bottom w l} {
    set cy [expr {$bottom + $l / 2.0 + 2.08}]
    device res_high_po_$w $name $x $cy l $l
    return [list [expr {$cy + $l / 2.0 + 1.0}] [expr {$cy - $l / 2.0 - 1.0}]]
}

# R_p in an nwell column of its own, vdd at the top rail
set l 85
set bottom_y [expr {$at(height) - 2.0 - $l - 4.16}]
lassign [resistor xrp $at(xrp_x) $bottom_y 0p69 $l] head_top head_bottom
vwire metal1 $at(xrp_x) $head_top [expr {$at(height) - 0.8}] 0.59
rect nwell 0 [expr {$bottom_y - 1.5}] 4.4 $at(height)
tap_strips n [list [list 3.0 [expr {$bottom_y - 0.5}] 3.6 [expr {$at(height) - 1.0}]]]

# pc from the bottom head under the capacitors to its jog
via1 $at(xrp_x) $head_bottom
hwire metal2 $at(xrp_x) $at(pc_jog_x) $head_bottom 0.3
vwire metal2 $at(pc_jog_x) $head_bottom $track(down0,pc) 0.3

# R_b and R_c each between vss dummies, the dummies' top heads down a side wire
proc resistor_set {names xs w l side_xs jog_x net net_y} {
    global at
    foreach name $names x $xs side $side_xs {
        lassign [resistor $name $x $at(resistor_bottom) $w $l] head_top head_bottom
        vwire metal1 $x $head_bottom 0.8 0.5
        if {$side ne {}} {
            hwire metal1 $x $side $head_top 0.4
            vwire metal1 $side $head_top 0.8 0.4
        } else {
            vwire metal1 $x $head_top [expr {$head_top + 2.2}] 0.5
            hwire metal1 $x $jog_x [expr {$head_top + 2.2}] 0.5
            via1 $jog_x [expr {$head_top + 2.2}]
            vwire metal2 $jog_x [expr {$head_top + 2.2}] $net_y 0.3
            via1_bar $jog_x $net_y
        }
    }
}
resistor_set {xrb_dummy0 xrb xrb_dummy1} $at(xrb_x) 1p41 55 {6.5 {} 16.25} \
    $at(nr_jog_x) nr $track(down3,nr)
resistor_set {xrc_dummy0 xrc xrc_dummy1} $at(xrc_x) 0p69 33 {16.25 {} 25.3} \
    $at(nc_jog_x) nc $track(down4,nc)

# MIM capacitor with its bottom plate contact turned to the west, and a
# metal 4 lead from its top plate east to a via at x_lead
proc mim {name cx cy w x_lead} {
    device cap_mim_m3_1 $name $cx $cy w $w l $w
    select cell $name
    sideways
    select clear
    hwire metal4 [expr {$cx + $w / 2.0 - 2.0}] $x_lead $cy 1.0
    via3 $x_lead $cy
}

# C_nc, two units over the resistors, bottom plates joined along the west edge to vss
set index 1
foreach y $at(nc_cap_rows) {
    mim xcnc$index $at(cap_x) $y $at(nc_cap_w) $at(cap_riser_x)
    incr index
}
set plate_x [expr {$at(cap_x) - $at(nc_cap_w) / 2.0 - 0.99}]
rect metal3 $plate_x 0.3 [expr {$plate_x + 1.0}] [lindex $at(nc_cap_rows) 1]
foreach x [list [expr {$plate_x + 0.3}] [expr {$plate_x + 0.8}]] {
    via12 $x $bottom_rail
}
set ys [lsort -real [concat $at(nc_cap_rows) $track(down4,nc)]]
vwire metal3 $at(cap_riser_x) [lindex $ys 0] [lindex $ys end] 0.4
via2 $at(cap_riser_x) $track(down4,nc)

# C_vbp at the top, its bottom plate up to the vdd rail
set cap_y [expr {$at(height) - $at(rail) - 0.5 - 8.0}]
mim xcvbp $at(cap_x) $cap_y $at(vbp_cap_w) $at(cap_riser_x)
set plate_x [expr {$at(cap_x) - $at(vbp_cap_w) / 2.0 - 0.93}]
rect metal3 $plate_x $cap_y [expr {$plate_x + 1.0}] [expr {$at(height) - 0.3}]
foreach x [list [expr {$plate_x + 0.3}] [expr {$plate_x + 0.8}]] {
    via12 $x $top_rail
}
vwire metal3 $at(cap_riser_x) $cap_y $track(down0,vbp) 0.4
via2 $at(cap_riser_x) $track(down0,vbp)

pin vdd metal1 [expr {$width / 2.0}] $top_rail
pin vss metal1 [expr {$width / 2.0}] $bottom_rail

# write the cell
writeall force
gds write nevbuf_bias.gds
quit -noprompt
