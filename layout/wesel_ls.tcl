source layout/draw.tcl

# metal1 stub from a gate contact head or bar to a via1 on a metal2 track
proc gate {x from track} {
    if {$track > $from} {
        vbus metal1 $x $from [expr {$track + 0.2}] 0.26
    } else {
        vbus metal1 $x [expr {$track - 0.2}] $from 0.26
    }
    via via1 $x $track
}

# drain strip to a metal3 riser: via1 on the strip, a metal2 stub over the device, via2 on the riser
proc drain {strip y riser} {
    via via1 $strip $y
    via metal2 $strip $y 0.2
    hbus metal2 $y [expr {min($strip, $riser)}] [expr {max($strip, $riser)}] 0.26
    via metal2 $riser $y 0.2
    via via2 $riser $y
}

# via stack from metal1 up to metal5, with a pad on every metal between
proc stack {x y} {
    via via1 $x $y
    foreach layer {metal2 metal3 metal4} {
        via $layer $x $y 0.3
    }
    via via2 $x $y
    via via3 $x $y
    via via4 $x $y
}

# cap top plate down to a metal2 track: TopMetal1 and Metal5 pads on TopVia1, then single vias
proc top_plate {x y} {
    via metal6 $x $y 1.1
    via metal5 $x $y 1.1
    via via5 $x $y 0.8
    via via4 $x $y
    via metal4 $x $y 0.3
    via via3 $x $y
    via metal3 $x $y 0.3
    via via2 $x $y
}

# device units, with no Via1 or Metal2 of their own so that the tracks can cross them
proc unit {device args} {
    return [magic::gencell_makecell sg13g2::$device {*}$args m 1 \
        topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]
}
# M1 twice as wide as M2 for a mid-rail trip point, both at the kit's minimum length
set core_pmos [unit sg13_lv_pmos w 1 l 0.13 nf 1]
set core_nmos [unit sg13_lv_nmos w 0.5 l 0.13 nf 1]
# M3 and M4, long and weak so that the pull-downs win; M4 half as wide again sets the power-up state
set latch_narrow [unit sg13_hv_pmos w 1 l 2 nf 1]
set latch_wide [unit sg13_hv_pmos w 1.5 l 2 nf 1]
# M5 and M6, two 6 um fingers for 1.08 V of gate drive at ss and -20 C
set pulldown [unit sg13_hv_nmos w 6 l 0.45 nf 2]
# M7 and M11 strong, M8 and M12 weak and long, so each output rises late for break-before-make
set first_pmos [unit sg13_hv_pmos w 4 l 0.45 nf 1]
set first_nmos [unit sg13_hv_nmos w 1 l 1 nf 1]
# M9 and M13 two 5 um fingers, M10 and M14 four, for one switch gate of about 1 pF
set output_pmos [unit sg13_hv_pmos w 5 l 0.45 nf 2]
set output_nmos [unit sg13_hv_nmos w 5 l 0.45 nf 4]
# C1 and C2, 4.5 um square (about 31 fF), which hold x low and lift xb while VDDA ramps
set skew_cap [magic::gencell_makecell sg13g2::cap_cmim w 4.5 l 4.5 doports 0]

load wesel_ls
box values 0 0 0 0

# cell outline, rail centres and the axis of the latch
set width 21.8
set height 19.4
set axis 12.5
set vssd_y 0.3
set vssa_y 1.3
set vdda_y [expr {$height - 1.3}]
set vddd_y [expr {$height - 0.3}]
set nmos_bottom 2.4
set pmos_top [expr {$height - 2.4}]

# metal2 tracks through the channel between the two rows
set in_y 9.2
set inb_y 9.8
set x_y 10.4
set xb_y 11.0

# rails
hbus metal1 $vssd_y 0 $width 0.6
hbus metal1 $vssa_y 0 $width 0.8
hbus metal1 $vdda_y 0 $width 0.8
hbus metal1 $vddd_y 0 $width 0.6
tap psc 4.3 0.9 21.6 1.7
rect nwell 4.86 11.3 20.14 18.8
tap nsc 5.1 17.7 19.9 18.5

# VDDD inverter, a thin-oxide island with its own well and taps. DigiSub puts the substrate under
# M2 on vssd, because Magic would otherwise join vssd to vssa through the substrate
set x 2.1
set nmos_y [expr {$nmos_bottom + 0.345}]
set pmos_y [expr {$pmos_top - 0.595}]
place $core_nmos $x $nmos_y
place $core_pmos $x $pmos_y v
rect digisub 0.3 0 3.9 8.8
rect nwell 0.6 15.6 2.9 17.4
tap psc 0.9 2.3 1.4 3.0
tap nsc 0.9 16.0 1.4 17.0
rect metal1 1.4 2.47 1.975 2.83
rect metal1 1.4 16.07 1.975 16.93
foreach {y rail} [list 2.65 $vssd_y 16.5 $vddd_y] {
    via via1 1.15 $y
    vbus metal2 1.15 [expr {min($y, $rail) - 0.2}] [expr {max($y, $rail) + 0.2}] 0.26
    via via1 1.15 $rail
}
vbus metal1 $x [expr {$nmos_y + 0.295}] [expr {$pmos_y - 0.545}] 0.26
via via1 $x $in_y
drain 2.355 [expr {$nmos_y - 0.095}] 2.355
drain 2.355 [expr {$pmos_y - 0.135}] 2.355
vbus metal3 2.355 [expr {$nmos_y - 0.245}] [expr {$pmos_y + 0.015}] 0.3
via via2 2.355 $inb_y

# pull-downs, M6 (xb) left of the axis and M5 (x) right, drains on the middle strip
foreach {side gate_track} [list -1 $in_y 1 $inb_y] {
    set x [expr {$axis + $side * 1.23}]
    set y [expr {$nmos_bottom + 3.095}]
    place $pulldown $x $y
    foreach source {-0.83 0.83} {
        vbus metal1 [expr {$x + $source}] $vssa_y [expr {$y - 2.9}] 0.26
    }
    rect metal1 [expr {$x - 0.62}] [expr {$y + 3.045}] [expr {$x + 0.62}] [expr {$y + 3.205}]
    gate [expr {$x + $side * 0.32}] [expr {$y + 3.045}] $gate_track
    drain $x [expr {$y + 2.635}] $x
}

# latch PMOS, M4 (xb, wide) left and M3 (x) right, both hanging from the rail, drains on the axis
# side and gates across to the other side's track
foreach {side unit head track} [list -1 $latch_wide 0.955 $x_y 1 $latch_narrow 0.705 $xb_y] {
    set x [expr {$axis + $side * 1.59}]
    set y [expr {$pmos_top - $head + 0.11}]
    place $unit $x $y v
    vbus metal1 [expr {$x + $side * 1.19}] [expr {$y + $head - 0.37}] $vdda_y 0.26
    drain [expr {$x - $side * 1.19}] [expr {$y - $head + 0.57}] [expr {$axis + $side * 1.23}]
    gate [expr {$x - $side * 0.71}] [expr {$y - $head}] $track
}

# latch risers, xb on the left and x on the right
foreach side {-1 1} track [list $xb_y $x_y] {
    set riser [expr {$axis + $side * 1.23}]
    vbus metal3 $riser [expr {$nmos_bottom + 5.58}] [expr {$pmos_top - 0.4}] 0.3
    via via2 $riser $track
}

# first inverters, M11 and M12 (midb) left, M7 and M8 (mid) right, sources outside
foreach {side gate_track drain_track} [list -1 $xb_y $x_y 1 $x_y $xb_y] {
    set xn [expr {$axis + $side * 3.55}]
    set xp [expr {$axis + $side * 3.995}]
    set yn [expr {$nmos_bottom + 0.595}]
    set yp [expr {$pmos_top - 2.095}]
    place $first_nmos $xn $yn
    place $first_pmos $xp $yp v
    vbus metal1 [expr {$xn + $side * 0.69}] $vssa_y [expr {$yn - 0.4}] 0.26
    vbus metal1 [expr {$xp + $side * 0.415}] [expr {$yp + 1.9}] $vdda_y 0.26
    set riser [expr {$xp - $side * 0.415}]
    drain [expr {$xn - $side * 0.69}] [expr {$yn + 0.135}] $riser
    drain $riser [expr {$yp - 1.635}] $riser
    vbus metal3 $riser [expr {$yn - 0.015}] [expr {$yp - 1.485}] 0.3
    via via2 $riser $drain_track
    set x [expr {$axis + $side * 3.91}]
    vbus metal1 $x [expr {$yn + 0.545}] [expr {$yp - 2.045}] 0.26
    via via1 $x $gate_track
}

# output inverters, M13 and M14 (outb) left, M9 and M10 (out) right, each riser the output pin
foreach {side gate_track name} [list -1 $x_y outb 1 $xb_y out] {
    set xn [expr {$axis + $side * 6.7}]
    set xp [expr {$axis + $side * 6.04}]
    set yn [expr {$nmos_bottom + 2.595}]
    set yp [expr {$pmos_top - 2.595}]
    place $output_nmos $xn $yn
    place $output_pmos $xp $yp v
    foreach source {-1.66 0 1.66} {
        vbus metal1 [expr {$xn + $source}] $vssa_y [expr {$yn - 2.4}] 0.26
    }
    foreach source {-0.83 0.83} {
        vbus metal1 [expr {$xp + $source}] [expr {$yp + 2.4}] $vdda_y 0.26
    }
    rect metal1 [expr {$xn - 1.45}] [expr {$yn + 2.545}] [expr {$xn + 1.45}] [expr {$yn + 2.705}]
    rect metal1 [expr {$xp - 0.62}] [expr {$yp - 2.705}] [expr {$xp + 0.62}] [expr {$yp - 2.545}]
    foreach strip {-0.83 0.83} {
        drain [expr {$xn + $strip}] [expr {$yn + 2.135}] $xn
    }
    drain $xp [expr {$yp - 2.135}] $xn
    vbus metal3 $xn [expr {$yn + 1.985}] [expr {$yp - 1.985}] 0.3
    set x [expr {$axis + $side * 6.0}]
    vbus metal1 $x [expr {$yn + 2.545}] [expr {$yp - 2.545}] 0.26
    via via1 $x $gate_track
    pin $name metal3 [expr {$xn - 0.15}] 8.0 [expr {$xn + 0.15}] 9.0
}

# metal2 tracks: in and inb from the island, then midb, x, xb and mid
hbus metal2 $in_y 0 [expr {$axis - 1.35}] 0.3
hbus metal2 $inb_y 2.155 [expr {$axis + 1.75}] 0.3
hbus metal2 $x_y [expr {$axis - 6.2}] [expr {$axis - 3.38}] 0.3
hbus metal2 $x_y [expr {$axis - 1.08}] [expr {$axis + 4.11}] 0.3
hbus metal2 $xb_y [expr {$axis - 4.11}] [expr {$axis + 1.08}] 0.3
hbus metal2 $xb_y [expr {$axis + 3.38}] [expr {$axis + 6.2}] 0.3

# C2 (xb to vdda) over the PMOS row and C1 (x to vssa) over the NMOS row, each bottom plate down
# to its own rail on the axis and each top plate on its node's track, mirrored about the axis
place $skew_cap $axis 15.3
place $skew_cap $axis 4.1
top_plate [expr {$axis - 2.4}] $xb_y
top_plate [expr {$axis + 2.4}] $x_y
# each strap turns over the cap and enters it at full width, 0.6 um clear of the MIM edge, because
# TopMetal1 outside the MIM must stay 1.64 um wide
rect metal6 [expr {$axis - 3.5}] 9.9 [expr {$axis - 1.3}] 12.45
rect metal6 [expr {$axis - 3.5}] 10.8 [expr {$axis - 0.4}] 12.45
rect metal6 [expr {$axis - 2.05}] 12.45 [expr {$axis - 0.4}] 13.4
rect metal6 [expr {$axis + 1.3}] 6.95 [expr {$axis + 3.5}] 11.5
rect metal6 [expr {$axis + 0.4}] 6.95 [expr {$axis + 3.5}] 8.6
rect metal6 [expr {$axis + 0.4}] 6.0 [expr {$axis + 2.05}] 6.95
rect metal5 [expr {$axis - 0.5}] 17.5 [expr {$axis + 0.5}] 18.5
rect metal5 [expr {$axis - 0.5}] 0.9 [expr {$axis + 0.5}] 1.7
stack $axis $vdda_y
stack $axis $vssa_y

# ports
pin in metal2 0 [expr {$in_y - 0.15}] 0.6 [expr {$in_y + 0.15}]
pin vssd metal1 0 0 1.0 0.6
pin vssa metal1 0 0.9 1.0 1.7
pin vdda metal1 0 [expr {$vdda_y - 0.4}] 1.0 [expr {$vdda_y + 0.4}]
pin vddd metal1 0 [expr {$vddd_y - 0.3}] 1.0 $height

gds write $out_dir/wesel_ls.gds
quit -noprompt
