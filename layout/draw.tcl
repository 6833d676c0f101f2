# Drawing helpers of the bias and output-transistor layouts

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via centred on a point, through the kit's helpers, which read the box in internal units
proc via {level x y {dir vert}} {
    set saved [units]
    units internal
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    if {$level == 1} {
        sg13g2::via1_draw $dir
    } else {
        sg13g2::via2_draw
    }
    units {*}$saved
}

# Closed tap ring of diffusion, contact strip and Metal1 between two boxes
proc tap_ring {diff contact x1 y1 x2 y2 width} {
    set x3 [expr {$x1 + $width}]
    set y3 [expr {$y1 + $width}]
    set x4 [expr {$x2 - $width}]
    set y4 [expr {$y2 - $width}]
    foreach side [list [list $x1 $y1 $x2 $y3] [list $x1 $y4 $x2 $y2] \
                       [list $x1 $y1 $x3 $y2] [list $x4 $y1 $x2 $y2]] {
        rect $diff {*}$side
        rect m1 {*}$side
    }
    set inset [expr {($width - 0.36) / 2.0}]
    set cx1 [expr {$x1 + $inset}]
    set cy1 [expr {$y1 + $inset}]
    set cx2 [expr {$x2 - $inset}]
    set cy2 [expr {$y2 - $inset}]
    rect $contact $cx1 $cy1 $cx2 [expr {$cy1 + 0.36}]
    rect $contact $cx1 [expr {$cy2 - 0.36}] $cx2 $cy2
    rect $contact $cx1 $cy1 [expr {$cx1 + 0.36}] $cy2
    rect $contact [expr {$cx2 - 0.36}] $cy1 $cx2 $cy2
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
}
