# drawing procs that every layout script sources, in um, from the project's root

set out_dir build/gds
file mkdir $out_dir

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc place {cell x y {orientation 0}} {
    box position [snap $x]um [snap $y]um
    getcell $cell $orientation child 0 0
}

proc via {layer x y {half 0.13}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    via via1 $x $y
}

proc via2 {x y} {
    via via2 $x $y
}

proc hbus {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbus {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# tap strip, with contacts 0.07 um inside the diffusion and metal1
array set tap_diffusion {psc psd nsc nsd}
proc tap {contact x1 y1 x2 y2} {
    global tap_diffusion
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $tap_diffusion($contact) $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc ring {contact x1 y1 x2 y2 width} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    tap $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $contact $x1 [expr {$y2 - $width}] $x2 $y2
    tap $contact $x1 $y1 [expr {$x1 + $width}] $y2
    tap $contact [expr {$x2 - $width}] $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

proc new_cell {name} {
    load $name
    box values 0 0 0 0
}
