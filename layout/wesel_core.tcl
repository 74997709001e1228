source layout/draw.tcl

# gate stub from the contact head of a unit to its bus, up (+1) or down (-1)
proc gate {x pad_edge bus_y direction} {
    if {$direction > 0} {
        vbus metal1 $x $pad_edge [expr {$bus_y + 0.2}] 0.26
    } else {
        vbus metal1 $x [expr {$bus_y - 0.2}] $pad_edge 0.26
    }
    via1 $x $bus_y
}

# device units, with no Via1 or Metal2 of their own so that the buses can cross them
set pair_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 50 l 2 nf 1 m 1 \
    topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
set bias_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 4.4 l 2 nf 1 m 1 \
    topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
set mirror_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 12 l 4 nf 1 m 1 \
    topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
set driver_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 50 l 0.5 nf 2 m 1 \
    topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
set switch_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.5 nf 1 m 1 \
    topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
set rest_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1.8 l 0.5 nf 1 m 1 \
    topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
set zero_resistor [magic::gencell_makecell sg13g2::rppd w 2 l 17 m 1 nx 1 bar 0 guard 0 doports 0]
set level_resistor [magic::gencell_makecell sg13g2::rppd w 1 l 58 m 1 nx 1 bar 0 guard 0 doports 0]
set source_resistor [magic::gencell_makecell sg13g2::rppd w 2 l 24 m 1 nx 1 bar 0 guard 0 doports 0]
set miller_cap [magic::gencell_makecell sg13g2::cap_cmim w 44 l 44 doports 0]

# offsets from a unit's centre, as the generator draws them: the centre of each outer source and
# drain strip, the outer edge of those strips, and the inner edge of the gate contact head. The
# driver's two fingers have their gates and contact heads at 0.44 either side of its middle strip
array set strip {pair 1.19 bias 1.19 mirror 2.19 driver 0.88 switch 0.44 rest 0.44}
array set half {pair 1.32 bias 1.32 mirror 2.32 driver 1.01 switch 0.57 rest 0.57}
array set head {pair 25.045 bias 2.245 mirror 6.045 driver 25.045 switch 2.045 rest 0.945}
set finger_offset 0.44

# dummy shorted by one metal1 plate over drain, source and gate, running on to the ring
proc dummy {kind x y ring_edge direction} {
    global half head
    set from [expr {$y + $direction * ($head($kind) - 0.4)}]
    if {$direction > 0} {
        rect metal1 [expr {$x - $half($kind)}] $from [expr {$x + $half($kind)}] $ring_edge
    } else {
        rect metal1 [expr {$x - $half($kind)}] $ring_edge [expr {$x + $half($kind)}] $from
    }
}

# wesel_buffer
new_cell wesel_buffer

# tail and output-source row, with a free slot at x = 70 for the bias unit
set row_y 200.0
set vdda_y 201.3
set tail_y 200.0
set source_y 198.7
set vb1_y 203.5
for {set i 0} {$i <= 26} {incr i} {
    set x [expr {5.0 + 5.0 * $i}]
    if {$i == 13} continue
    place $bias_unit $x $row_y
    if {$i == 0 || $i == 26} {
        dummy bias $x $row_y 205.5 1
        continue
    }
    via1 [expr {$x - $strip(bias)}] $vdda_y
    if {$i >= 11 && $i <= 15} {
        via1 [expr {$x + $strip(bias)}] $tail_y
    } else {
        via1 [expr {$x + $strip(bias)}] $source_y
    }
    gate $x [expr {$row_y + $head(bias)}] $vb1_y 1
}
rect nwell -1.7 193.3 141.7 206.7
# the top side stops short of the slot, where the bias cell's own tap goes, so that the contact
# grids of the two cells never overlap in wesel_core
tap nsc -1.1 193.9 141.1 194.5
tap nsc -1.1 193.9 -0.5 206.1
tap nsc 140.5 193.9 141.1 206.1
tap nsc -1.1 205.5 65.9 206.1
tap nsc 74.1 205.5 141.1 206.1
hbus metal2 $vdda_y -4.1 141.1 0.5
via1 -0.8 $vdda_y
via1 140.8 $vdda_y
hbus metal2 $source_y 3.0 137.0 0.5
hbus metal2 $tail_y 49.0 81.5 0.5
hbus metal2 $vb1_y -5.3 137.0 0.5

# M11 outside the ring, in the same well, with its drain on the rest trunk
set x -5.0
place $bias_unit $x $row_y
rect nwell -7.6 193.3 -1.7 206.7
via1 [expr {$x + $strip(bias)}] $vdda_y
via1 [expr {$x - $strip(bias)}] $source_y
gate $x [expr {$row_y + $head(bias)}] $vb1_y 1
hbus metal2 $source_y -9.3 [expr {$x - $strip(bias) + 0.23}] 0.5
via2 -9.0 $source_y
pin vdda metal2 -1.1 [expr {$vdda_y - 0.25}] 1.5 [expr {$vdda_y + 0.25}]
pin vb1 metal2 3.0 [expr {$vb1_y - 0.25}] 5.0 [expr {$vb1_y + 0.25}]

# output cascode row in its own well on net source
set row_y 186.0
set out_y 184.7
set cascode_source_y 187.3
set vb2_y 182.5
for {set i 0} {$i <= 21} {incr i} {
    set x [expr {17.5 + 5.0 * $i}]
    place $bias_unit $x $row_y v
    if {$i == 0 || $i == 21} {
        dummy bias $x $row_y 180.6 -1
        via1 [expr {$x - $strip(bias)}] $cascode_source_y
        continue
    }
    via1 [expr {$x - $strip(bias)}] $cascode_source_y
    via1 [expr {$x + $strip(bias)}] $out_y
    gate $x [expr {$row_y - $head(bias)}] $vb2_y -1
}
rect nwell 11.9 179.4 128.1 191.2
ring nsc 12.5 180.0 127.5 190.6 0.6
hbus metal2 $cascode_source_y 12.5 127.5 0.5
via1 12.8 $cascode_source_y
via1 127.2 $cascode_source_y
hbus metal2 $out_y 15.0 125.0 0.5
hbus metal2 $vb2_y 15.0 125.0 0.5
pin vb2 metal2 15.0 [expr {$vb2_y - 0.25}] 17.0 [expr {$vb2_y + 0.25}]
foreach x {30.0 110.0} {
    vbus metal3 $x [expr {$cascode_source_y - 0.5}] [expr {$source_y + 0.5}] 1.0
    via2 $x $cascode_source_y
    via2 $x $source_y
}

# vb2 up to the bias cell, through the gaps of the cascode and source rows
via2 75.0 $vb2_y
vbus metal3 75.0 [expr {$vb2_y - 0.5}] 192.8 1.0
hbus metal3 192.3 72.0 75.5 1.0
vbus metal3 72.5 191.8 220.5 1.0
rect metal2 70.94 219.6 73.0 220.4
via2 72.5 220.0

# input pair, ABBA over BAAB with end dummies, in one well on vdda
set pair_x 57.5
set rows [list {140.0 1 {D A B B A A B B A D}} {84.0 -1 {D B A A B B A A B D}}]
foreach row $rows {
    lassign $row y direction pattern
    set orientation [expr {$direction > 0 ? 0 : "v"}]
    set tail_bus [expr {$y + 12.0}]
    set mirror_bus $y
    set stage_bus [expr {$y - 12.0}]
    set inn_bus [expr {$y + $direction * 27.0}]
    set inp_bus [expr {$y + $direction * 28.5}]
    set ring_edge [expr {$y + $direction * 31.0}]
    for {set i 0} {$i < 10} {incr i} {
        set x [expr {$pair_x + 5.0 * $i}]
        set unit [lindex $pattern $i]
        place $pair_unit $x $y $orientation
        if {$unit eq "D"} {
            dummy pair $x $y $ring_edge $direction
            continue
        }
        via1 [expr {$x - $strip(pair)}] $tail_bus
        set pad [expr {$y + $direction * $head(pair)}]
        if {$unit eq "A"} {
            via1 [expr {$x + $strip(pair)}] $mirror_bus
            gate $x $pad $inn_bus $direction
        } else {
            via1 [expr {$x + $strip(pair)}] $stage_bus
            gate $x $pad $inp_bus $direction
        }
    }
    hbus metal2 $tail_bus 49.0 96.8 0.8
    hbus metal2 $mirror_bus 63.2 99.2 0.8
    hbus metal2 $stage_bus 63.2 99.2 0.8
    hbus metal2 $inn_bus 47.0 97.7 0.6
    hbus metal2 $inp_bus 45.0 97.7 0.6
    via2 49.5 $tail_bus
    via2 90.5 $mirror_bus
    via2 95.0 $stage_bus
    via2 47.5 $inn_bus
    via2 45.5 $inp_bus
}
rect nwell 51.4 51.8 109.2 172.2
ring nsc 52.0 52.4 108.6 171.6 0.6
# centre tap column on the pair's axis of symmetry, which keeps every P+ within 20 um of a tie (LU.a)
tap nsc 79.7 52.4 80.3 171.6
vbus metal3 45.5 55.0 169.0 1.0
vbus metal3 47.5 56.5 167.5 1.0
vbus metal3 49.5 95.5 200.5 1.0
via2 49.5 $tail_y
pin inp metal3 45.0 100.0 46.0 102.0
pin inn metal3 47.0 100.0 48.0 102.0

# pair well to the vdda rail of the source row
rect metal1 42.5 171.0 52.6 171.6
rect via1 42.7 171.0 43.3 171.6
rect via2 42.7 171.0 43.3 171.6
vbus metal3 43.0 170.8 201.8 1.0
via2 43.0 $vdda_y

# NMOS mirror, M4 (A) and M5 (B) between dummies, in a substrate ring, each side's sources on a
# bus of its own to its degeneration resistor
set y 35.0
set mirror_x 52.5
set sa_bus 39.3
set sb_bus 36.9
set diode_bus 34.5
set stage_bus 32.1
set gate_bus 42.5
set pattern {D A B B A D}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$mirror_x + 6.4 * $i}]
    set unit [lindex $pattern $i]
    place $mirror_unit $x $y
    if {$unit eq "D"} {
        dummy mirror $x $y 44.5 1
        continue
    }
    if {$unit eq "A"} {
        via1 [expr {$x - $strip(mirror)}] $sa_bus
        via1 [expr {$x + $strip(mirror)}] $diode_bus
    } else {
        via1 [expr {$x - $strip(mirror)}] $sb_bus
        via1 [expr {$x + $strip(mirror)}] $stage_bus
    }
    gate $x [expr {$y + $head(mirror)}] $gate_bus 1
}
ring psc 46.5 25.9 89.1 45.1 0.6
hbus metal2 $sa_bus 34.6 76.3 0.8
hbus metal2 $sb_bus 30.6 69.9 0.8
hbus metal2 $diode_bus 42.6 80.6 0.8
hbus metal2 $stage_bus 65.5 95.5 0.8
hbus metal2 $gate_bus 42.6 91.0 0.8
# every trunk over the pair runs in a gap between units and past both rows, so that A and B see
# the same metal
vbus metal3 90.5 42.0 173.0 1.0
vbus metal3 95.0 6.5 173.0 1.0
via2 90.5 $gate_bus
via2 95.0 $stage_bus

# level-shift resistor in the mirror's diode, left of the mirror
place $level_resistor 40.0 44.0
rect metal2 39.6 72.85 43.4 73.65
vbus metal2 43.0 $gate_bus 73.65 0.8
rect metal2 39.6 14.35 43.4 15.15
vbus metal2 43.0 14.35 $diode_bus 0.8

# degeneration resistors R3 (A, x = 35) and R4 (B, x = 31), upright side by side in the same
# orientation, each top end on its source bus and each bottom end down to the driver ring (VSSA)
place $source_resistor 35.0 [expr {$sa_bus + 0.4 - 12.65}]
place $source_resistor 31.0 [expr {$sb_bus + 0.4 - 12.65}]
foreach {x bottom} [list 35.0 [expr {$sa_bus + 0.4 - 25.3}] 31.0 [expr {$sb_bus + 0.4 - 25.3}]] {
    vbus metal2 $x 10.0 [expr {$bottom + 0.8}] 0.8
    via1 $x 10.3
}

# driver, three groups of five two-finger units between substrate tap columns, each unit with its
# drain in the middle strip and its sources outside
set y -20.0
set stage_bus 7.0
set out_buses {-5.0 -15.0}
set vssa_buses {-25.0 -35.0}
set taps {0.0 19.6 39.2 58.8}
foreach tap $taps {
    tap psc [expr {$tap - 0.3}] -46.5 [expr {$tap + 0.3}] 10.0
    foreach bus $vssa_buses {
        via1 $tap $bus
    }
}
ring psc -0.3 -47.1 59.1 10.6 0.6
foreach tap [lrange $taps 0 2] {
    for {set j 0} {$j < 5} {incr j} {
        set x [expr {$tap + 2.44 + 3.68 * $j}]
        place $driver_unit $x $y
        foreach bus $vssa_buses {
            via1 [expr {$x - $strip(driver)}] $bus
            via1 [expr {$x + $strip(driver)}] $bus
        }
        foreach bus $out_buses {
            via1 $x $bus
        }
        gate [expr {$x - $finger_offset}] [expr {$y + $head(driver)}] $stage_bus 1
        gate [expr {$x + $finger_offset}] [expr {$y + $head(driver)}] $stage_bus 1
    }
}
foreach bus $vssa_buses {
    hbus metal2 $bus -0.3 59.1 0.8
}
hbus metal2 [lindex $out_buses 0] 2.0 86.4 0.8
hbus metal2 [lindex $out_buses 1] 2.0 96.0 0.8
hbus metal2 $stage_bus -6.7 103.6 0.8
via2 95.0 $stage_bus
pin vssa metal2 -0.3 [expr {[lindex $vssa_buses 1] - 0.4}] 1.7 [expr {[lindex $vssa_buses 1] + 0.4}]

# gate lift, M9 (switch) and M10 (diode) left of the driver ring, which ties their substrate
set y 3.0
set rest_bus 5.5
set x -6.0
place $switch_unit $x $y v
vbus metal1 [expr {$x - $strip(switch)}] 4.8 [expr {$stage_bus + 0.2}] 0.26
via1 [expr {$x - $strip(switch)}] $stage_bus
vbus metal1 [expr {$x + $strip(switch)}] 4.8 [expr {$rest_bus + 0.2}] 0.26
via1 [expr {$x + $strip(switch)}] $rest_bus
gate $x [expr {$y - $head(switch)}] -1.5 -1
hbus metal2 -1.5 -12.5 [expr {$x + 0.25}] 0.5
pin lift metal2 -12.5 -1.75 -11.5 -1.25

set x -3.0
place $rest_unit $x $y
via1 [expr {$x - $strip(rest)}] 2.9
vbus metal2 [expr {$x - $strip(rest)}] 2.77 $rest_bus 0.3
gate $x [expr {$y + $head(rest)}] $rest_bus 1
rect metal1 [expr {$x + 0.31}] 2.6 0.0 3.2
hbus metal2 $rest_bus -9.3 [expr {$x + 0.15}] 0.5
via2 -9.0 $rest_bus
vbus metal3 -9.0 [expr {$rest_bus - 0.5}] [expr {$source_y + 0.5}] 1.0

# vssa up the left edge to the bias cell's ring. Both cells tap the substrate, so Magic would merge
# the two grounds and LVS would pass without this metal
hbus metal2 [lindex $vssa_buses 0] -11.5 -0.3 0.8
via2 -11.0 [lindex $vssa_buses 0]
vbus metal3 -11.0 [expr {[lindex $vssa_buses 0] - 0.5}] 231.0 1.0
hbus metal3 230.5 -11.5 64.8 1.0
rect metal1 63.8 230.0 64.8 231.0
rect metal2 63.8 230.0 64.8 231.0
via1 64.3 230.5
via2 64.3 230.5

# mirror ring to the driver ring
rect metal1 56.0 10.0 58.0 26.5

# output trunk from the cascode drains to the driver drains
vbus metal3 85.0 -15.5 185.2 1.0
via2 85.0 $out_y
foreach bus $out_buses {
    via2 85.0 $bus
}
pin out metal3 84.5 100.0 85.5 102.0

# Rz and Cc beside the driver, Cc with its top plate on stage
place $zero_resistor 95.0 -23.74
place $miller_cap 120.0 -20.0
rect metal2 94.6 -32.88 99.2 -32.08
rect metal5 97.6 -33.3 100.0 -31.7
foreach layer {via4 via3 via2} {
    rect $layer 97.6 -33.3 99.2 -31.7
}
rect metal6 101.7 -0.2 103.9 8.1
rect metal5 101.7 5.9 103.9 8.1
foreach layer {via5 via4 via3 via2} {
    rect $layer 102.0 6.2 103.6 7.8
}

# wesel_bias
# drawn in the buffer's coordinates, so that M1 lands in the free slot of the source row
new_cell wesel_bias

# M1 on vdda in the slot
set x 70.0
set y 200.0
place $bias_unit $x $y
rect metal1 [expr {$x + 0.5}] [expr {$y + 1.8}] [expr {$x + $half(bias)}] [expr {$y + 2.405}]
gate $x [expr {$y + $head(bias)}] 203.5 1
rect metal2 69.75 203.25 70.25 212.75
rect metal1 67.6 [expr {$y - 2.225}] [expr {$x - 1.06}] [expr {$y - 1.8}]
rect metal1 67.6 [expr {$y - 2.225}] 68.0 205.5
rect nwell 65.8 193.3 74.2 206.7
tap nsc 66.4 205.5 73.6 206.1
rect metal1 65.6 205.5 74.4 206.1
rect metal1 66.4 205.5 67.4 207.2
pin vdda metal1 66.4 206.2 67.4 207.2

# M2 in its own well on vb1
set y 213.5
place $bias_unit $x $y
rect metal2 68.55 212.25 70.25 212.75
via1 [expr {$x - $strip(bias)}] 212.5
rect metal1 [expr {$x + 0.5}] [expr {$y + 1.8}] [expr {$x + $half(bias)}] [expr {$y + 2.405}]
rect nwell 63.4 209.6 74.0 217.2
tap nsc 64.0 210.8 64.6 215.6
rect metal1 64.0 211.3 [expr {$x - 1.06}] 211.8
pin vb1 metal2 69.75 207.0 70.25 208.0

# M3 in a substrate ring
set y 232.0
place $mirror_unit $x $y
via1 [expr {$x + $strip(bias)}] 215.2
rect metal2 [expr {$x + 0.94}] 214.95 [expr {$x + 1.44}] 226.75
rect metal2 [expr {$x + 0.94}] 226.25 [expr {$x + 2.44}] 226.75
via1 [expr {$x + $strip(mirror)}] 226.5
rect metal1 [expr {$x + 0.5}] [expr {$y + 5.6}] [expr {$x + $half(mirror)}] [expr {$y + 6.205}]
ring psc 65.1 223.4 74.9 240.6 0.6
rect metal1 65.1 226.0 [expr {$x - 2.06}] 226.5
pin vb2 metal2 [expr {$x + 0.94}] 219.0 [expr {$x + 1.44}] 220.0
rect metal1 63.8 230.0 65.7 231.0
pin vssa metal1 63.8 230.0 64.8 231.0

foreach cell {wesel_bias wesel_buffer} {
    load $cell
    gds write $out_dir/$cell.gds
}
quit -noprompt
