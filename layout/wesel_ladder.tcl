source layout/draw.tcl

proc name_net {name layer x y} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
}

load wesel_ladder
box values 0 0 0 0

# units and switches from the kit's generators. Every switch finger is 10 um wide, as in the
# schematic (w = 400u with ng = 40, w = 240u with ng = 24)
# unit R of 8.9 kohm at tt, under 10 kohm at wcs and 105 C
set unit_length 103
set unit_width 3
set pitch 5.0
proc unit_cell {length} {
    global unit_cells unit_width
    if {![info exists unit_cells($length)]} {
        set unit_cells($length) [magic::gencell_makecell sg13g2::rppd w $unit_width l $length m 1 nx 1 \
            bar 0 guard 0 doports 0]
        # the generator leaves the box in its own cell
        load wesel_ladder
        box values 0 0 0 0
    }
    return $unit_cells($length)
}
set high_switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.45 nf 40 m 1 \
    topc 1 botc 0 guard 0 conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 100]
set low_switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.45 nf 24 m 1 \
    topc 1 botc 0 guard 0 conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 100]
# finger pitch of both switches as the generator draws them
set finger_pitch 0.83

# slot, top net, bottom net, from the centre of the row (x = 5 um * slot), with two dummies at each
# end. The MSB leg is at slots -1 and +1, and each other leg is mirrored about the centre. Series arms of neighbouring
# weight sit on opposite sides (Ra5 at +2, Ra4 at -2), which cancels most of a linear gradient.
# Every node alternates between the top and bottom edge, so each unit reaches both its nets
# without metal across a body
set units {
    {-14 vssa vssa} {-13 vssa vssa}
    {-12 midt n0} {-11 mid0 leg0} {-10 leg1 mid1} {-9 mid2 n2} {-8 n3 mid3} {-7 mid4 leg4}
    {-6 leg5 mid5} {-5 mid6 n6} {-4 n1 n2} {-3 n3 n4} {-2 n5 n4} {-1 lad mid7}
    {0 lad n6}
    {1 leg7 mid7} {2 n5 n6} {3 n3 n2} {4 n1 n0} {5 mid6 leg6} {6 n5 mid5} {7 mid4 n4}
    {8 leg3 mid3} {9 mid2 leg2} {10 n1 mid1} {11 mid0 n0} {12 midt legt}
    {13 vssa vssa} {14 vssa vssa}
}

# substrate ring round the row, which the dummies are tied to
set ring_x 72.5
set ring_y 53.0
ring psc [expr {-$ring_x - 0.6}] [expr {-$ring_y - 0.6}] [expr {$ring_x + 0.6}] [expr {$ring_y + 0.6}] 0.6

# track for every node and mid net, Metal3, in rows outward from the ring. A mid net joins the two
# units of one 2R leg across the centre, and its width is solved so that the track and its two
# Metal2 stubs add up to the same 40 squares in every leg. mid7 spans only 10 um, so it goes
# outside the bottom nodes, where its stubs are long enough for a legal width
foreach entry $units {
    lassign $entry slot top bottom
    foreach net [list $top $bottom] side {1 -1} {
        if {$net eq "vssa" || [string match leg* $net]} continue
        lappend track_x($net) [expr {$pitch * $slot}]
    }
}
set track_order(1) {midt mid0 mid2 mid4 mid6 n1 n3 n5 lad}
set track_order(-1) {mid1 mid3 mid5 n0 n2 n4 n6 mid7}
set stub_width 2.0
set leg_squares 40.0
set pad_edge [expr {$unit_length / 2.0 + 0.055}]
foreach side {1 -1} {
    set edge [expr {$ring_y + 1.4}]
    foreach net $track_order($side) {
        set xs [lsort -real $track_x($net)]
        set left [expr {[lindex $xs 0] - $stub_width / 2}]
        set right [expr {[lindex $xs end] + $stub_width / 2}]
        if {[string match mid* $net]} {
            set span [expr {[lindex $xs end] - [lindex $xs 0]}]
            set rest [expr {$leg_squares - ($edge - $pad_edge) * 2 / $stub_width}]
            set root [expr {$rest * $rest - 8 * $span / $stub_width}]
            if {$root < 0} {error "$net cannot reach $leg_squares squares"}
            set width [expr {($rest - sqrt($root)) * $stub_width / 4}]
            if {$width < 0.5} {error "$net would be [format %.2f $width] um wide"}
        } else {
            set width 2.0
        }
        # lad runs on to the right edge, where the buffer takes it
        if {$net eq "lad"} {set right 73.0}
        set track_y($net) [expr {$side * ($edge + $width / 2)}]
        set track_width($net) $width
        hbus metal3 $track_y($net) $left $right $width
        if {$net ne "lad"} {
            name_net $net metal3 [expr {[lindex $xs 0] + 0.5 * $stub_width}] $track_y($net)
        }
        set edge [expr {$edge + $width + 0.6}]
    }
    set tracks_end($side) $edge
}

# the switch rows, a column for each leg under its leg unit, both rows at the same distance from
# the units so that every leg wire has the same length
set column_edge(1) [expr {max($tracks_end(1), $tracks_end(-1)) + 1.0}]
set column_edge(-1) $column_edge(1)

# units, each head on its track, its leg column or the ring
foreach entry $units {
    lassign $entry slot top bottom
    set x [expr {$pitch * $slot}]
    set length $unit_length
    place [unit_cell $length] $x 0
    set pad [expr {$length / 2.0 + 0.055}]
    foreach net [list $top $bottom] side {1 -1} {
        if {$net eq "vssa"} {
            rect metal1 [expr {$x - 1.48}] [expr {$side * ($pad + 0.04)}] [expr {$x + 1.48}] \
                [expr {$side * ($ring_y + 0.6)}]
        } elseif {[string match leg* $net]} {
            vbus metal2 $x [expr {$side * $pad}] [expr {$side * ($column_edge($side) + 1.0)}] $stub_width
            name_net $net metal2 $x [expr {$side * ($ring_y + 1.0)}]
            set leg_x($net) $x
        } else {
            set far [expr {abs($track_y($net)) + $track_width($net) / 2}]
            vbus metal2 $x [expr {$side * $pad}] [expr {$side * $far}] $stub_width
            set inset [expr {min($track_width($net) / 2 - 0.12, 0.8)}]
            if {$inset < 0.13} {set inset 0.13}
            rect via2 [expr {$x - 0.8}] [expr {$track_y($net) - $inset}] [expr {$x + 0.8}] \
                [expr {$track_y($net) + $inset}]
        }
    }
}

# switch columns: the VREFH switch next to the tracks, the VREFL switch beyond it, one substrate
# ring round both. The drain bus of both lies straight under the leg unit, so every leg has the
# same wire from its unit to its switches. Offsets along the column (u) run outward from the
# ring's inner side. The thick-oxide boxes of the two switches (half heights 17.02 and 10.38 um)
# stand 1 um from the ring and 2 um apart, above the 0.86 um of TGO.e
set high_u [expr {1.0 + 17.02}]
set low_u [expr {$high_u + 17.02 + 2.0 + 10.38}]
set ring_u 58.8
set edge_u 61.0
proc along {side u} {
    global column_edge
    return [expr {$side * ($column_edge($side) + 0.6 + $u)}]
}

proc strips {side centre fingers source_bus drain_bus} {
    global finger_pitch
    for {set j 0} {$j <= $fingers} {incr j} {
        set y [along $side [expr {$centre + ($j - $fingers / 2.0) * $finger_pitch}]]
        if {$j % 2 == 0} {
            via1 $source_bus $y
        } else {
            via1 $drain_bus $y
        }
    }
}

proc column {x_leg side high_gate low_gate} {
    global high_switch low_switch high_u low_u ring_u edge_u finger_pitch gate_pin ring_y column_x
    set x [expr {$x_leg - 2.5}]
    lappend column_x($side) $x
    set source_x [expr {$x - 2.5}]
    place $high_switch $x [along $side $high_u] 270
    place $low_switch $x [along $side $low_u] 90
    ring psc [expr {$x - 7.0}] [along $side -0.6] [expr {$x + 7.0}] [along $side [expr {$ring_u + 0.6}]] 0.6

    # drain bus, the leg unit's wire continued to the last VREFL strip
    set high_half [expr {20 * $finger_pitch + 0.13}]
    set low_half [expr {12 * $finger_pitch + 0.13}]
    vbus metal2 $x_leg [along $side -1.6] [along $side [expr {$low_u + $low_half}]] 2.0
    vbus metal2 $source_x [along $side [expr {$high_u - $high_half}]] \
        [along $side [expr {$high_u + $high_half}]] 2.0
    vbus metal2 $source_x [along $side [expr {$low_u - $low_half}]] \
        [along $side [expr {$low_u + $low_half}]] 2.0
    strips $side $high_u 40 $source_x $x_leg
    strips $side $low_u 24 $source_x $x_leg
    foreach u [list $high_u $low_u] {
        rect via2 [expr {$source_x - 0.8}] [along $side [expr {$u - 3.8}]] [expr {$source_x + 0.8}] \
            [along $side [expr {$u + 3.8}]]
    }

    # gate straps out to the row's outer edge, the VREFH gate on the left and the VREFL gate on
    # the right. The terminating leg's VREFH gate ends on the ring (vssa)
    set high_gate_x [expr {$x - 5.25}]
    set low_gate_x [expr {$x + 5.25}]
    if {$high_gate eq "vssa"} {
        vbus metal2 $high_gate_x [along $side [expr {$high_u - $high_half + 0.13}]] \
            [along $side [expr {$ring_u + 0.6}]] 0.54
        via1 $high_gate_x [along $side [expr {$ring_u + 0.3}]]
    } else {
        vbus metal2 $high_gate_x [along $side [expr {$high_u - $high_half + 0.13}]] [along $side $edge_u] 0.54
        set gate_pin($high_gate) [list metal2 [expr {$high_gate_x - 0.27}] [along $side [expr {$edge_u - 1.0}]] \
            [expr {$high_gate_x + 0.27}] [along $side $edge_u]]
    }
    vbus metal2 $low_gate_x [along $side [expr {$low_u - $low_half + 0.13}]] [along $side $edge_u] 0.54
    set gate_pin($low_gate) [list metal2 [expr {$low_gate_x - 0.27}] [along $side [expr {$edge_u - 1.0}]] \
        [expr {$low_gate_x + 0.27}] [along $side $edge_u]]

    # substrate ring to the row's ring
    vbus metal2 $x [expr {$side * $ring_y}] [along $side 0.0] 1.0
    via1 $x [expr {$side * ($ring_y + 0.3)}]
    via1 $x [along $side -0.3]
}

column $leg_x(leg7) 1 d7 db7
column $leg_x(leg5) 1 d5 db5
column $leg_x(leg3) 1 d3 db3
column $leg_x(leg1) 1 d1 db1
column $leg_x(leg6) -1 d6 db6
column $leg_x(leg4) -1 d4 db4
column $leg_x(leg2) -1 d2 db2
column $leg_x(leg0) -1 d0 db0
column $leg_x(legt) -1 vssa vdda

# reference buses along both switch rows on Metal3, joined on Metal4 at the ends, VREFH on the left
# and VREFL on the right
set strap 76.0
foreach side {1 -1} {
    set xs [lsort -real $column_x($side)]
    set first [expr {[lindex $xs 0] - 7.0}]
    set last [expr {[lindex $xs end] + 7.0}]
    hbus metal3 [along $side $high_u] [expr {-$strap - 2.0}] $last 8.0
    hbus metal3 [along $side $low_u] $first [expr {$strap + 2.0}] 8.0
    rect via3 [expr {-$strap - 1.8}] [along $side [expr {$high_u - 3.8}]] [expr {-$strap + 1.8}] \
        [along $side [expr {$high_u + 3.8}]]
    rect via3 [expr {$strap - 1.8}] [along $side [expr {$low_u - 3.8}]] [expr {$strap + 1.8}] \
        [along $side [expr {$low_u + 3.8}]]
}
vbus metal4 [expr {-$strap}] [along -1 [expr {$high_u + 4.0}]] [along 1 [expr {$high_u + 4.0}]] 4.0
vbus metal4 $strap [along -1 [expr {$low_u + 4.0}]] [along 1 [expr {$low_u + 4.0}]] 4.0

# ports, in the schematic's order
foreach name {d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0} {
    pin $name {*}$gate_pin($name)
}
pin vrefh metal4 [expr {-$strap - 2.0}] -1.0 [expr {-$strap + 2.0}] 1.0
pin vrefl metal4 [expr {$strap - 2.0}] -1.0 [expr {$strap + 2.0}] 1.0
pin lad metal3 72.0 [expr {$track_y(lad) - 1.0}] 73.0 [expr {$track_y(lad) + 1.0}]
pin vdda {*}$gate_pin(vdda)
pin vssa metal1 [expr {-$ring_x - 0.6}] -1.0 [expr {-$ring_x}] 1.0

gds write $out_dir/wesel_ladder.gds
quit -noprompt
