# isolation resistor body length: 15 um gives 2 kohm (Wesel), 7.5 um gives 1 kohm (Wesel10)
set iso_length 15.0

source layout/draw.tcl

# one cut of each via from metal1 (1) up to metal5 (5), in 0.6 um boxes
proc stack {x y lower upper} {
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# top plate of a MIM down to metal2 or metal3: a TopMetal1 strap from the plate over a 2.2 um
# Metal5 pad, which keeps TopVia1 0.42 um inside TopMetal1
proc plate {x y plate_y lower} {
    rect metal6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] $plate_y
    rect metal5 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    for {set level 5} {$level >= $lower} {incr level -1} {
        rect via$level [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
}

# resistor standing on its lower head at y, returning the centre of its upper head
proc resistor {cell x y length} {
    place $cell $x [expr {$y + 0.425 + $length / 2.0}]
    return [expr {$y + $length + 0.665}]
}

# switches at the schematic's sizes, each a single finger 0.45 um long. nmos: Mpre1n 1 um and
# Mpre2n 2 um (lost in their resistors), path gates 4 um (at most 1 kohm at slow_cold). pmos: the
# precharge ones as wide as their nmos, the path ones 12 um so that their overlap charge cancels
foreach width {1 2 4} {
    set nmos($width) [magic::gencell_makecell sg13g2::sg13_hv_nmos w $width l 0.45 nf 1 m 1 \
        topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
}
foreach width {1 2 12} {
    set pmos($width) [magic::gencell_makecell sg13g2::sg13_hv_pmos w $width l 0.45 nf 1 m 1 \
        topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
}

# resistors drawn straight. A bent schematic resistor (b bends of length l) is drawn as one stripe
# of its centre-line length, (b + 1) l + b (2 w + 0.18 um), which sign-off reads back as l and b
# Rpre1a and Rpre1b, 165 kohm each
set precharge_resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 323.54 m 1 nx 1 bar 0 guard 0 doports 0]
# Rpre2, 11 kohm
set step_resistor [magic::gencell_makecell sg13g2::rppd w 1 l 42 m 1 nx 1 bar 0 guard 0 doports 0]
# Riso
set iso_resistor [magic::gencell_makecell sg13g2::rppd w 2 l $iso_length m 1 nx 1 bar 0 guard 0 doports 0]
# Rpre2g1 and Rpre2g2, 1 Mohm for a 300 ns edge
set step_gate_resistor [magic::gencell_makecell sg13g2::rhigh w 0.5 l 338.36 m 1 nx 1 bar 0 guard 0 doports 0]
# Rbufg1, Rbufg2, Rladg1 and Rladg2, 100 kohm for a 30 ns edge
set path_gate_resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l 190 m 1 nx 1 bar 0 guard 0 doports 0]
# Cpre1, 1 pF to ramp the first step's current in over 80 ns
set tap_cap [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26 doports 0]
# gate-line caps, 0.3 pF
set gate_cap [magic::gencell_makecell sg13g2::cap_cmim w 14 l 14 doports 0]

new_cell wesel_testmux

# four slices of 17 um, left to right: first precharge, second precharge, buffered path, ladder
# path. Each has its nmos at x + 3, its mid node at x + 5.5 and its pmos at x + 8.5, with every
# gate contact head ending at y = 0
set pitch 17.0
set mid_y -14.0
set atest_y -15.5
set vdda_y -17.0
set vssa_y -19.3
set gate_y 3.0
set resistor_y 45.0
set out_y 44.0
set top_y 401.0
set right_x [expr {4 * $pitch}]
set slices {{pre1 1 1} {pre2 2 2} {buf 4 12} {lad 4 12}}

# substrate ties: a strip under the buses and a column left of each nmos
tap psc -4.0 -19.6 [expr {$right_x + 0.6}] -19.0
hbus metal2 $vssa_y -4.0 [expr {$right_x + 0.6}] 0.6
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$k * $pitch}]
    tap psc $x -19.6 [expr {$x + 0.6}] 1.0
    via1 [expr {$x + 0.3}] $vssa_y
}
hbus metal2 $atest_y -4.0 [expr {$right_x - 4.0}] 0.6
hbus metal2 $vdda_y -4.0 [expr {$right_x - 4.0}] 0.6

set k 0
foreach slice $slices {
    lassign $slice name nmos_width pmos_width
    set x [expr {$k * $pitch}]
    set nx [expr {$x + 3.0}]
    set px [expr {$x + 8.5}]
    set gate($name) [list $nx $px]
    set mid($name) [expr {$x + 5.5}]

    # transmission gate: nmos drain and pmos source on mid, the others on atest
    set y [expr {-$nmos_width / 2.0 - 0.205}]
    place $nmos($nmos_width) $nx $y
    vbus metal1 [expr {$nx - 0.415}] [expr {$mid_y - 0.2}] [expr {$y - $nmos_width / 2.0 + 0.2}] 0.26
    via1 [expr {$nx - 0.415}] $mid_y
    vbus metal1 [expr {$nx + 0.415}] [expr {$atest_y - 0.2}] [expr {$y - $nmos_width / 2.0 + 0.2}] 0.26
    via1 [expr {$nx + 0.415}] $atest_y
    set y [expr {-$pmos_width / 2.0 - 0.205}]
    place $pmos($pmos_width) $px $y
    vbus metal1 [expr {$px - 0.415}] [expr {$atest_y - 0.2}] [expr {$y - $pmos_width / 2.0 + 0.2}] 0.26
    via1 [expr {$px - 0.415}] $atest_y
    vbus metal1 [expr {$px + 0.415}] [expr {$mid_y - 0.2}] [expr {$y - $pmos_width / 2.0 + 0.2}] 0.26
    via1 [expr {$px + 0.415}] $mid_y
    hbus metal2 $mid_y [expr {$nx - 0.715}] [expr {$px + 0.715}] 0.6
    foreach gx [list $nx $px] {
        vbus metal1 $gx -0.16 [expr {$gate_y + 0.2}] 0.26
        via1 $gx $gate_y
    }

    # pmos well, tied to vdda on its right
    rect nwell [expr {$x + 6.0}] -18.1 [expr {$x + 12.0}] 1.6
    tap nsc [expr {$x + 10.8}] -17.5 [expr {$x + 11.4}] 1.0
    via1 [expr {$x + 11.1}] $vdda_y
    incr k
}

# gate filters: nmos cap to vssa under the pmos cap to vdda, each top plate on its gate line
foreach name {pre2 buf lad} {
    lassign $gate($name) nx px
    set x [expr {$nx - 3.0}]
    place $gate_cap [expr {$x + 5.75}] 14.0
    place $gate_cap [expr {$x + 5.75}] 34.0
    plate $nx 4.6 8.0 2
    plate $px 24.1 28.0 2

    rect metal1 $x 1.0 [expr {$x + 0.6}] 4.9
    stack [expr {$x + 0.3}] 4.6 1 5
    rect metal5 [expr {$x - 0.5}] 4.0 [expr {$x + 1.1}] 6.5
    rect metal1 [expr {$x + 10.8}] 1.0 [expr {$x + 11.4}] 25.2
    stack [expr {$x + 11.1}] 24.9 1 5
    rect metal5 [expr {$x + 10.3}] 24.3 [expr {$x + 11.9}] 26.5
}

# gate resistors from each gate line up to its enable
set ports {pre2 {en_pre2 en_pre2b} buf {en_buf en_bufb} lad {en_lad en_ladb}}
foreach {name enables} $ports {
    set cell [expr {$name eq "pre2" ? $step_gate_resistor : $path_gate_resistor}]
    set length [expr {$name eq "pre2" ? 338.36 : 190.0}]
    foreach gx $gate($name) enable $enables {
        vbus metal2 $gx [expr {$gate_y - 0.25}] [expr {$resistor_y + 0.2}] 0.5
        set head [resistor $cell $gx $resistor_y $length]
        vbus metal2 $gx [expr {$head - 0.2}] $top_y 0.5
        pin $enable metal2 [expr {$gx - 0.25}] [expr {$top_y - 1.0}] [expr {$gx + 0.25}] $top_y
    }
}

# first precharge: its gates straight from the enables, Rpre1a from out and Rpre1b to mid, joined
# at the top over Cpre1
lassign $gate(pre1) nx px
foreach gx [list $nx $px] enable {en_pre1 en_pre1b} {
    vbus metal2 $gx [expr {$gate_y - 0.25}] $top_y 0.5
    pin $enable metal2 [expr {$gx - 0.25}] [expr {$top_y - 1.0}] [expr {$gx + 0.25}] $top_y
}
set mx $mid(pre1)
vbus metal2 $mx [expr {$mid_y - 0.3}] [expr {$resistor_y + 0.2}] 0.5
resistor $precharge_resistor $mx $resistor_y 323.54
set head [resistor $precharge_resistor 1.0 $resistor_y 323.54]
vbus metal2 1.0 [expr {$out_y - 0.3}] [expr {$resistor_y + 0.2}] 0.5
via2 1.0 $out_y
foreach rx [list 1.0 $mx] {
    rect metal2 [expr {$rx - 0.3}] [expr {$head - 0.3}] [expr {$rx + 0.3}] [expr {$head + 0.3}]
    via2 $rx $head
}
hbus metal3 $head 0.7 [expr {$mx + 0.3}] 0.6
place $tap_cap 5.75 [expr {$head + 17.0}]
plate 3.25 [expr {$head + 0.8}] [expr {$head + 5.0}] 3

# vssa up the left edge to the bottom plate of Cpre1
vbus metal4 -3.0 [expr {$vssa_y - 0.3}] [expr {$head + 2.0}] 0.6
stack -3.0 $vssa_y 2 4
rect metal5 -3.8 [expr {$head + 1.2}] -2.2 [expr {$head + 3.6}]
stack -3.0 [expr {$head + 1.7}] 4 5

# second precharge and isolation resistors, each from its mid line up to a metal3 drop beside it
# to the out bus
foreach {name cell length drop} [list pre2 $step_resistor 42.0 1.5 buf $iso_resistor $iso_length 1.8] {
    set mx $mid($name)
    vbus metal2 $mx [expr {$mid_y - 0.3}] [expr {$resistor_y + 0.2}] 0.5
    set head [resistor $cell $mx $resistor_y $length]
    rect metal2 $mx [expr {$head - 0.25}] [expr {$mx + $drop + 0.3}] [expr {$head + 0.25}]
    via2 [expr {$mx + $drop}] $head
    vbus metal3 [expr {$mx + $drop}] [expr {$out_y - 0.3}] [expr {$head + 0.3}] 0.6
}
hbus metal3 $out_y -4.0 [expr {$mid(buf) + 2.1}] 0.6

# ladder mid bus out to the right edge
hbus metal2 $mid_y [expr {3 * $pitch + 2.285}] $right_x 0.6

# pins
pin out metal3 -4.0 [expr {$out_y - 0.3}] -3.5 [expr {$out_y + 0.3}]
pin lad metal2 [expr {$right_x - 0.5}] [expr {$mid_y - 0.3}] $right_x [expr {$mid_y + 0.3}]
pin atest metal2 -4.0 [expr {$atest_y - 0.3}] -3.5 [expr {$atest_y + 0.3}]
pin vdda metal2 -4.0 [expr {$vdda_y - 0.3}] -3.5 [expr {$vdda_y + 0.3}]
pin vssa metal2 -4.0 [expr {$vssa_y - 0.3}] -3.5 [expr {$vssa_y + 0.3}]

gds write $out_dir/wesel_testmux.gds

quit -noprompt
