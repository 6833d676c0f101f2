# DIBOR drawn core

crashbackups stop

# Shapes, all in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias

# Draw a via through the kit's helpers, which read the box in internal units
proc via {level x y} {
    set saved [units]
    units internal
    if {$level == 5} {
        set half 0.31
    } else {
        set half 0.1
    }
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    switch $level {
        1 {sg13g2::via1_draw vert}
        2 {sg13g2::via2_draw}
        3 {sg13g2::via3_draw}
        4 {sg13g2::via4_draw}
        5 {sg13g2::via5_draw}
    }
    units {*}$saved
}

# Stack drawn pads and cuts from metal lo up to metal hi, centred on a point
proc via_stack {x y lo hi} {
    array set pad_size {1 0.3 2 0.4 3 0.4 4 0.4 5 0.82 6 1.64}
    array set cut_size {1 0.2 2 0.2 3 0.2 4 0.2 5 0.62}
    for {set level $lo} {$level <= $hi} {incr level} {
        pad m$level $x $y $pad_size($level)
    }
    for {set level $lo} {$level < $hi} {incr level} {
        pad via$level $x $y $cut_size($level)
    }
}

# Taps

# Draw a tap strip (p for the substrate, n for a well)
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        rect hvpsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        rect hvpsc $x1 $y1 $x2 $y2
    } else {
        rect hvnsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
        rect hvnsc $x1 $y1 $x2 $y2
    }
    rect m1 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
}

# Draw a closed tap ring on the centre lines x1, x2, y1, y2 with the widths of its
# diffusion, Metal1 and contact strips
proc tap_ring {diff contact x1 y1 x2 y2 {widths {0.6 0.4 0.2}}} {
    foreach layer [list $diff m1 $contact] width $widths {
        hwire $layer $y1 $x1 $x2 $width
        hwire $layer $y2 $x1 $x2 $width
        vwire $layer $x1 $y1 $y2 $width
        vwire $layer $x2 $y1 $y2 $width
    }
}

# Devices

# Place a generated cell by its origin, under an instance name if one is given
proc place {cell x y {name {}}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    if {$name ne {}} {
        identify $name
    }
}

proc layer_box {layer} {
    select clear
    select top cell
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# Place a kit MOS by its diffusion's lower-left corner and note its terminals
proc mos {name kind x y w l} {
    global cell dev
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf 1 m 1 botc 0 topc 1 guard 0
    set child [instance list celldef $name]
    load $child
    select top cell
    set outline [box values]
    set contact [layer_box [expr {$kind eq "nmos" ? "hvndc" : "hvpdc"}]]
    set gate [layer_box pc]
    load $cell
    set dx [expr {$x - ([lindex $contact 0] - 0.07 - [lindex $outline 0])}]
    set dy [expr {$y - ([lindex $contact 1] - 0.07 - [lindex $outline 1])}]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
    set shift_x [expr {$dx - [lindex $outline 0]}]
    set shift_y [expr {$dy - [lindex $outline 1]}]
    lassign $contact cx1 cy1 cx2 cy2
    lassign $gate gx1 gy1 gx2 gy2
    set dev($name,D) [expr {$cx1 + 0.08 + $shift_x}]
    set dev($name,S) [expr {$cx2 - 0.08 + $shift_x}]
    set dev($name,bottom) [expr {$cy1 + $shift_y}]
    set dev($name,top) [expr {$cy2 + $shift_y}]
    set dev($name,gate) [list [expr {$gx1 + $shift_x}] [expr {$gx2 + $shift_x}] \
        [expr {($gy1 + $gy2) / 2.0 + $shift_y}]]

    # Lengthen the kit's Metal2 on narrow stripes and short gates, which miss M2.d (0.144 um2)
    if {$w < 1.0} {
        foreach side {D S} {
            set x $dev($name,$side)
            rect m2 [expr {$x - 0.1}] [expr {$dev($name,bottom) - 0.34}] \
                [expr {$x + 0.1}] [expr {$dev($name,bottom)}]
        }
    }
    if {$l < 0.6} {
        lassign $dev($name,gate) x1 x2 gy
        rect m2 $x1 [expr {$gy - 0.145}] $x2 [expr {$gy + 0.4}]
    }
}

# Place a kit rhigh by its centre and note its end pads
proc rhigh {name x y w l} {
    global cell dev
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh $name w $w l $l m 1 nx 1 guard 0 bar 0
    set child [instance list celldef $name]
    load $child
    select top cell
    set outline [box values]
    set vias [layer_box via1]
    load $cell
    set dx [expr {$x + [lindex $outline 0]}]
    set dy [expr {$y + [lindex $outline 1]}]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
    set dev($name,x) $x
    set dev($name,R1) [expr {$y + [lindex $vias 3] - 0.14}]
    set dev($name,R2) [expr {$y + [lindex $vias 1] + 0.14}]
}

# Place a kit MIM by the lower-left corner of its MIM
proc mim {name x y size} {
    box values [expr {$x - 0.6}]um [expr {$y - 0.6}]um [expr {$x - 0.6}]um [expr {$y - 0.6}]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size wmax 75 lmax 75
}

# Ports

# Label a port on a box centred on a point (width 0 leaves a bare text)
proc pin {name layer x y index {width 0.2} {height {}}} {
    if {$height eq {}} {
        set height $width
    }
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    box values [expr {$x - $half_width}]um [expr {$y - $half_height}]um \
        [expr {$x + $half_width}]um [expr {$y + $half_height}]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Cells

# Start a cell. The four cells run at global level in one interpreter, so a name must not
# be an array in one cell and a plain variable in another.
proc begin {name} {
    global cell
    set cell $name
    cellname create $cell
    load $cell
    drc off
    box values 0 0 0 0
}

# Check the cell with Magic's rules and write its GDS
proc finish {} {
    global cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    drc on
    drc check
    drc catchup
    puts "$cell: Magic DRC errors: [drc list count total]"
    file mkdir build/gds
    gds write build/gds/$cell.gds
    puts "$cell: wrote build/gds/$cell.gds"
}

# Add the rppd and rhigh marker layers that Magic leaves out of the GDS
proc add_resistor_layers {} {
    global cell env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python layout/resistor_layers.py build/gds/$cell.gds 2>@1} result]} {
        puts "$cell: resistor_layers.py failed: $result"
        exit 1
    }
    puts $result
}

# Reference wiring on Metal3 lines and Metal4 columns

# Drop a Metal2 point onto the net's Metal3 line at height y
proc drop {net x y} {
    global lines
    via 2 $x $y
    lappend lines($net,$y) $x
}

# Extend a line without a via
proc reach {net x y} {
    global lines
    lappend lines($net,$y) $x
}

# Rise from a line to the net's Metal4 column at x
proc riser {net x y} {
    global lines columns
    via 3 $x $y
    lappend lines($net,$y) $x
    lappend columns($net,$x) $y
}

# Connect a drain or source stripe
proc terminal {name side net y} {
    global dev
    drop $net $dev($name,$side) $y
}

# Strap a gate to a line
proc gate {name net y} {
    global dev
    lassign $dev($name,gate) x1 x2 gy
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y < $gy} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $gy
    } else {
        rect m2 [expr {$x - 0.1}] $gy [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    drop $net $x $y
}

# Tie the gate to the drain
proc diode {name} {
    global dev
    lassign $dev($name,gate) x1 x2 gy
    rect m1 [expr {$dev($name,D) - 0.15}] [expr {$dev($name,top) - 0.3}] \
        [expr {$x1 + 0.3}] [expr {$gy + 0.105}]
}

# Tie all three terminals of a dummy
proc short {name} {
    global dev
    lassign $dev($name,gate) x1 x2 gy
    rect m1 [expr {$dev($name,D) - 0.15}] [expr {$dev($name,top) - 0.3}] \
        [expr {$dev($name,S) + 0.15}] [expr {$gy + 0.105}]
}

# Tie the gate to the source
proc gate_to_source {name} {
    global dev
    lassign $dev($name,gate) x1 x2 gy
    set left [expr {max($x2 - 0.3, $dev($name,D) + 0.35)}]
    rect m1 $left [expr {$dev($name,top) - 0.3}] \
        [expr {$dev($name,S) + 0.15}] [expr {$gy + 0.105}]
}

# Run a stripe down to a tap rail
proc to_rail {name side y} {
    global dev
    set x $dev($name,$side)
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$dev($name,bottom) + 0.1}]
}

# Roof a band with Metal4 pieces, each tied by a via to the shield line below
proc roof {low high shield_y spans} {
    foreach {x1 x2} $spans {
        rect m4 $x1 $low $x2 $high
        via 3 [expr {$x1 + 1.0}] $shield_y
    }
}

# Join a column to a Metal5 plate
proc plate {net x y} {
    global columns
    via 4 $x $y
    lappend columns($net,$x) $y
}

# Join a tap rail to a column
proc stack {net x y} {
    via 1 $x $y
    via 2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    riser $net $x $y
}

# Strap a MIM top plate down to a column
proc strap {net x1 y1 x2 y2 x y} {
    rect m6 $x1 $y1 $x2 $y2
    via 5 $x $y
    plate $net $x $y
}

# Stack vias from Metal1 to Metal5
proc tower {x y} {
    via 1 $x $y
    via 2 $x $y
    via 3 $x $y
    via 4 $x $y
    foreach layer {m2 m3 m4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Set line heights over a row, bottom up
proc levels {name row pitch nets} {
    upvar $name level
    array unset level
    set i 0
    foreach net $nets {
        set level($net) [expr {$row + 0.2 + $pitch * $i}]
        incr i
    }
}

# Draw the lines and columns through their points
proc draw_lines {} {
    global lines columns
    foreach key [array names lines] {
        lassign [split $key ,] net y
        set xs [lsort -real $lines($key)]
        set x1 [expr {[lindex $xs 0] - 0.145}]
        set x2 [expr {[lindex $xs end] + 0.145}]
        if {$x2 - $x1 < 0.8} {
            set x2 [expr {$x1 + 0.8}]
        }
        rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
    foreach key [array names columns] {
        lassign [split $key ,] net x
        set ys [lsort -real $columns($key)]
        set y1 [expr {[lindex $ys 0] - 0.145}]
        set y2 [expr {[lindex $ys end] + 0.145}]
        if {$y2 - $y1 < 0.8} {
            set y2 [expr {$y1 + 0.8}]
        }
        rect m4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# Amplifier wiring on Metal2 tracks and Metal3 channel rails

proc unit_x {position} {
    global resistor_x0 resistor_pitch
    expr {$resistor_x0 + ($position + 1) * $resistor_pitch}
}

proc head_to_track {position head track} {
    set x [unit_x $position]
    vwire m1 $x $head $track
    via_stack $x $track 1 2
}

proc track_link {from to head track} {
    head_to_track $from $head $track
    head_to_track $to $head $track
    hwire m2 $track [unit_x $from] [unit_x $to]
}

proc row_x {x0 pitch index} {
    expr {$x0 + $index * $pitch}
}

# Lift a strap or gate line on Metal2 to a tie ring or a channel rail
proc lift {x y_via y_end lo hi} {
    via_stack $x $y_via 1 2
    vwire m2 $x $y_via $y_end
    via_stack $x $y_end $lo $hi
}

proc to_channel {x y_via name} {
    global channel channel_points
    lift $x $y_via $channel($name) 2 3
    lappend channel_points($name) $x
}

proc row_ring {diff contact x0 count pitch kind y} {
    global ring_offset ring_margin diff_half
    set x1 [expr {$x0 - $diff_half($kind) - $ring_margin - 0.3}]
    set x2 [expr {$x0 + ($count - 1) * $pitch + $diff_half($kind) + $ring_margin + 0.3}]
    tap_ring $diff $contact $x1 [expr {$y - $ring_offset}] $x2 [expr {$y + $ring_offset}]
    return [list $x1 $x2]
}

# Mirror wiring on Metal2 straps and Metal3 buses

# Take a source or a dummy terminal up to the vdda ring
proc strap_to_ring {x} {
    global strap_top ring_top
    rect m2 [expr {$x - 0.1}] $strap_top [expr {$x + 0.1}] $ring_top
    via 1 $x $ring_top
}

# Take a drain up to its bus
proc strap_to_bus {x name} {
    global strap_top bus
    set mid [expr {([lindex $bus($name) 0] + [lindex $bus($name) 1]) / 2.0}]
    rect m2 [expr {$x - 0.1}] $strap_top [expr {$x + 0.1}] [expr {$mid + 0.1}]
    via 2 $x $mid
}

# Threshold-voltage reference

begin vref

# Reserve the column spine
array set spine {
    vloc 132.8 vss 133.8 pg 135.0 e3 135.6 vref 136.2 e5 136.8
    a 137.4 c 138.0 n1 138.6 vc 139.2 b 139.8 d 140.4
}

# Set row heights and pitches
set bleed_low 1.8
set bleed_high 3.6
set nmos_row 8.0
set pmos_row 19.0
set source_row 25.0
set upper_row 29.5
set hold_pmos_row 34.0
set nmos_pitch 3.18
set pmos_pitch 9.18
set source_pitch 5.18

# Lay substrate rails
tap p 2.5 0.8 205.5 1.1
tap p 2.5 [expr {$nmos_row - 1.0}] 167.0 [expr {$nmos_row - 0.7}]
tap p 2.5 [expr {$upper_row - 1.0}] 66.0 [expr {$upper_row - 0.7}]
tap p 113.5 [expr {$upper_row - 1.0}] 134.3 [expr {$upper_row - 0.7}]
set rail(bottom) 0.95
set rail(nmos) [expr {$nmos_row - 0.85}]
set rail(upper) [expr {$upper_row - 0.85}]

# Place the bleed stack
mos xbn2 nmos 3.0 $bleed_low 0.5 200
mos xbn1 nmos 3.6 $bleed_high 0.5 200
diode xbn2
diode xbn1
to_rail xbn2 S $rail(bottom)

# Join h1 at the right end and take bg up from the gate
set h1_gate [lindex $dev(xbn2,gate) 2]
set h1_source [expr {$bleed_high + 0.25}]
drop h1 202.5 $h1_gate
drop h1 $dev(xbn1,S) $h1_source
reach h1 $dev(xbn1,S) $h1_gate
rect m3 [expr {$dev(xbn1,S) - 0.1}] $h1_gate [expr {$dev(xbn1,S) + 0.1}] $h1_source
drop bg 64.0 [lindex $dev(xbn1,gate) 2]
riser bg 64.0 [lindex $dev(xbn1,gate) 2]
puts "vref: bleed stack placed"

# Place the unit NMOS array
set order {
    nd1 xnk2 xfb_na xfd_na xfb_nb xfd_nb xn2a xn2b xn2c xn2d xn1
    xc2 xn2e xn2f xn2g xn2h xfd_nc xfb_nc xfd_nd xfb_nd xnk1 nd2
}
set x 3.0
foreach name $order {
    mos $name nmos $x $nmos_row 8 2
    set x [expr {$x + $nmos_pitch}]
}
mos xn4 nmos 73.5 $nmos_row 8 5
mos xnr nmos 80.2 $nmos_row 1 20

# Tie the dummies, diodes and sources
foreach name {nd1 nd2} {
    short $name
    to_rail $name D $rail(nmos)
    to_rail $name S $rail(nmos)
}
foreach name {xn1 xnk1 xnk2 xn4} {diode $name}
foreach name {xn1 xnk2 xn4 xnr} {to_rail $name S $rail(nmos)}

# Wire the array over its diffusion. The follower drains e3 and e5 get stiff neighbours,
# because a coupling between them would join the two follower loops.
levels level $nmos_row 0.5 {nr e2 b vc e3 k d pg e5 n1 a c vref}
foreach name {xn2a xn2b xn2c xn2d xn2e xn2f xn2g xn2h} {
    terminal $name S nr $level(nr)
    terminal $name D e2 $level(e2)
    gate $name n1 $level(n1)
}
terminal xnr D nr $level(nr)
terminal xc2 S e2 $level(e2)
terminal xc2 D pg $level(pg)
gate xc2 vc $level(vc)
terminal xnk1 S k $level(k)
terminal xnk2 D k $level(k)
terminal xnk1 D vc $level(vc)
terminal xn1 D n1 $level(n1)
terminal xn4 D a $level(a)
foreach suffix {na nb nc nd} {
    terminal xfb_$suffix S b $level(b)
    terminal xfd_$suffix S d $level(d)
    terminal xfb_$suffix D e3 $level(e3)
    terminal xfd_$suffix D e5 $level(e5)
    gate xfb_$suffix a $level(a)
    gate xfd_$suffix c $level(c)
}
gate xnr vref $level(vref)
foreach net {b d e3 e5 vc n1 a c vref} {
    riser $net $spine($net) $level($net)
}

# Take pg straight up from the cascode's drain to the PMOS row. A line along the array would
# couple the mirror gate to the loop nodes, which slowed start-up and let vdda steps into vref.
set pg_column $dev(xc2,D)
riser pg $pg_column $level(pg)
puts "vref: unit NMOS array placed"

# Lay the PMOS well and its tap rails
set rail(pmos) [expr {$pmos_row - 0.75}]
set rail(source) [expr {$source_row - 0.75}]
rect nwell 1.4 [expr {$pmos_row - 1.7}] 134.0 [expr {$source_row + 2.62}]
tap n 2.5 [expr {$pmos_row - 0.9}] 133.2 [expr {$pmos_row - 0.6}]
tap n 2.5 [expr {$source_row - 0.9}] 65.2 [expr {$source_row - 0.6}]

# Place the unit PMOS array
set order {pd1 xpv1 xpk xpa1 xpm1 xpv2 xfb_p xfd_p xpv3 xpm2 xpa2 xpc xpv4 pd2}
set x 3.0
foreach name $order {
    mos $name pmos $x $pmos_row 4 8
    to_rail $name S $rail(pmos)
    set x [expr {$x + $pmos_pitch}]
}

# Wire the unit PMOS array. The mirror gate pg runs on top with a vloc shield between it and
# the loop nodes, so that it couples only to its own source rail.
levels level $pmos_row 0.45 {a c vc n1 vref e3 e5 shield pg}
foreach name {pd1 pd2} {
    short $name
    to_rail $name D $rail(pmos)
}
foreach name [lrange $order 1 end-1] {gate $name pg $level(pg)}
foreach {name net} {
    xfd_p e5 xfb_p e3 xpc c xpk vc xpm2 n1 xpa1 a xpa2 a
    xpv1 vref xpv2 vref xpv3 vref xpv4 vref xpm1 pg
} {
    terminal $name D $net $level($net)
}
foreach net {e5 vref e3 n1 c vc a} {
    riser $net $spine($net) $level($net)
}
reach vloc 2.6 $level(shield)
riser vloc $spine(vloc) $level(shield)
riser pg $pg_column $level(pg)
riser pg $spine(pg) $level(pg)
set pmos_pg_level $level(pg)

# Roof pg and the gate heads with vloc under the MIM capacitors, whose bottom plates are vss
roof [expr {$level(shield) - 0.15}] [expr {[lindex $dev(xpv1,gate) 2] + 0.5}] $level(shield) \
    [list 3.0 [expr {$pg_column - 0.5}] [expr {$pg_column + 0.5}] 61.0 66.0 104.2]

# Place and wire the bias copies
set order {pd3 xpb1 xpb2 xpb3 xpb4 xpb5 xpb6 xpb7 xpb8 xpb9 xpb10 pd4}
set x 3.0
foreach name $order {
    mos $name pmos $x $source_row 2 4
    to_rail $name S $rail(source)
    set x [expr {$x + $source_pitch}]
}
set ibamp_level [expr {$source_row + 0.2}]
set source_shield_level [expr {$source_row + 0.65}]
set source_gate_level [expr {$source_row + 1.1}]
foreach name {pd3 pd4} {
    short $name
    to_rail $name D $rail(source)
}
foreach name [lrange $order 1 end-1] {
    terminal $name D ibamp $ibamp_level
    gate $name pg $source_gate_level
}
reach ibamp 0.8 $ibamp_level

# Join the bias copies' gates to the PMOS row at the left end, shielded from ibamp by vloc
reach vloc 2.6 $source_shield_level
riser vloc 62.9 $source_shield_level
riser pg 2.4 $source_gate_level
riser pg 2.4 $pmos_pg_level
roof [expr {$source_shield_level - 0.15}] [expr {[lindex $dev(xpb1,gate) 2] + 0.5}] \
    $source_shield_level {3.0 61.0}

# Tie the well rails to vloc
stack vloc 62.9 $rail(pmos)
stack vloc 62.9 $rail(source)
stack vloc $spine(vloc) $rail(pmos)
puts "vref: unit PMOS array and bias copies placed"

# Place the shunts and diodes
set order {xsb_ns xsd_ns xn6 xn7}
set x 114.0
foreach name $order width {2 2 2 3.5} {
    mos $name nmos $x $upper_row $width 2
    set x [expr {$x + $nmos_pitch}]
}

# Wire the shunts and diodes
levels level $upper_row 0.45 {b c d e3 vref e5}
diode xn6
diode xn7
to_rail xsb_ns S $rail(upper)
to_rail xsd_ns S $rail(upper)
terminal xsb_ns D b $level(b)
terminal xn6 S b $level(b)
terminal xsd_ns D d $level(d)
terminal xn7 S d $level(d)
terminal xn6 D c $level(c)
gate xsb_ns e3 $level(e3)
gate xsd_ns e5 $level(e5)
terminal xn7 D vref $level(vref)
foreach net {b d c e3 e5 vref} {
    riser $net $spine($net) $level($net)
}
set vref_level $level(vref)
set e3_level $level(e3)
set e5_level $level(e5)
stack vss $spine(vss) $rail(upper)

# Place the hold injector
mos xsi2 nmos 3.0 $upper_row 0.5 40
mos xdet nmos 44.68 $upper_row 0.5 20
to_rail xsi2 S $rail(upper)
to_rail xdet S $rail(upper)
set body [expr {$upper_row + 0.25}]
set u_level [expr {$upper_row + 1.55}]
drop pg $dev(xsi2,D) $body
riser pg 2.4 $body
gate xsi2 u $u_level
drop u $dev(xdet,D) $body
riser u $dev(xdet,D) $body
riser u $dev(xdet,D) $u_level
gate xdet vref $vref_level

# Place the bleed mirror in its own well
rect nwell 44.2 [expr {$hold_pmos_row - 1.7}] 66.3 [expr {$hold_pmos_row + 1.62}]
tap n 45.0 [expr {$hold_pmos_row - 0.9}] 65.5 [expr {$hold_pmos_row - 0.6}]
set rail(hold) [expr {$hold_pmos_row - 0.75}]
mos xbq pmos 46.0 $hold_pmos_row 0.5 13
mos xbp pmos 60.5 $hold_pmos_row 1 4
diode xbp
to_rail xbq S $rail(hold)
to_rail xbp S $rail(hold)
set body [expr {$hold_pmos_row + 0.25}]
drop u $dev(xbq,D) $body
riser u $dev(xbq,D) $body
riser u $dev(xbq,D) $u_level
drop bg $dev(xbp,D) $body
riser bg 64.0 $body
gate xbq bg [expr {$hold_pmos_row + 1.5}]
riser bg 64.0 [expr {$hold_pmos_row + 1.5}]

# Tie the substrate and well rails
stack vloc 62.9 $rail(hold)
stack vss 61.55 $rail(upper)
stack vss 61.55 $rail(nmos)
stack vss 61.55 $rail(bottom)
stack vss 65.6 $rail(nmos)
stack vss $spine(vss) $rail(nmos)
stack vss $spine(vss) $rail(bottom)
puts "vref: shunts, diodes and hold injector placed"

# Ring the start-up pulse
set ring {142.5 7.0 167.0 54.0}
lassign $ring left bottom right top
tap p $left $bottom $right [expr {$bottom + 0.3}]
tap p $left [expr {$top - 0.3}] $right $top
tap p $left $bottom [expr {$left + 0.3}] $top
tap p [expr {$right - 0.3}] $bottom $right $top
set rail(ring) [expr {$bottom + 0.15}]

# Place the pulse NMOS
mos xsl nmos 144.3 9.0 40 0.5
gate_to_source xsl
to_rail xsl S $rail(ring)
set pulse_row 10.0
mos xsi nmos 147.5 $pulse_row 0.5 10
mos xsn nmos 159.2 $pulse_row 0.5 4
to_rail xsi S $rail(ring)
to_rail xsn S $rail(ring)
set body [expr {$pulse_row + 0.25}]
set t_level [expr {$pulse_row + 1.5}]
set s_level [expr {$pulse_row + 2.0}]
set s_column $dev(xsl,D)
drop pg $dev(xsi,D) $body
riser pg $dev(xsi,D) $body
gate xsi t $t_level
drop t $dev(xsn,D) $body
riser t $dev(xsn,D) $body
riser t $dev(xsn,D) $t_level
gate xsn s $s_level
drop s $s_column $s_level
riser s $s_column $s_level

# Place the pulse PMOS in their own well
set pulse_well 41.0
rect nwell 147.2 [expr {$pulse_well - 1.7}] 160.3 [expr {$pulse_well + 1.62}]
tap n 148.0 [expr {$pulse_well - 0.9}] 159.5 [expr {$pulse_well - 0.6}]
set rail(pulse) [expr {$pulse_well - 0.75}]
mos xss pmos 148.5 $pulse_well 1 4
mos xsp pmos 154.2 $pulse_well 0.5 4
to_rail xss S $rail(pulse)
to_rail xsp S $rail(pulse)
set body [expr {$pulse_well + 0.25}]
drop s $dev(xss,D) $body
riser s $s_column $body
drop t $dev(xsp,D) $body
riser t $dev(xsp,D) $body
riser t $dev(xsp,D) $t_level
set pulse_pg [expr {$pulse_well + 2.5}]
gate xss pg $pulse_pg
riser pg $dev(xsi,D) $pulse_pg
riser pg $spine(pg) $pulse_pg
set pulse_s [expr {$pulse_well + 3.3}]
gate xsp s $pulse_s
riser s $s_column $pulse_s
stack vloc 148.3 $rail(pulse)
riser vloc $spine(vloc) $rail(pulse)
puts "vref: start-up pulse placed"

# Place the supply filter
mos xdr nmos 168.0 55.0 2 1
diode xdr
set chain {xrra 172.0 xrrb 174.0 xrrc 176.0}
foreach {name x} $chain {rhigh $name $x 34.0 0.5 55}

# Chain the resistors and widen the end pads, which miss M2.d
rect m2 [expr {$dev(xrra,x) - 0.18}] [expr {$dev(xrra,R2) - 0.15}] \
    [expr {$dev(xrrb,x) + 0.18}] [expr {$dev(xrra,R2) + 0.15}]
rect m2 [expr {$dev(xrrb,x) - 0.18}] [expr {$dev(xrrb,R1) - 0.15}] \
    [expr {$dev(xrrc,x) + 0.18}] [expr {$dev(xrrb,R1) + 0.15}]
foreach {name end} {xrra R1 xrrc R2} {
    rect m2 [expr {$dev($name,x) - 0.18}] [expr {$dev($name,$end) - 0.3}] \
        [expr {$dev($name,x) + 0.18}] [expr {$dev($name,$end) + 0.3}]
}

# Wire vdda and vloc
drop vloc $dev(xrrc,x) $dev(xrrc,R2)
riser vloc $spine(vloc) $dev(xrrc,R2)
terminal xdr S vloc 55.5
riser vloc $spine(vloc) 55.5
drop vdda $dev(xdr,D) 56.5
riser vdda $dev(xdr,D) 56.5
riser vdda $dev(xdr,D) $dev(xrra,R1)
drop vdda $dev(xrra,x) $dev(xrra,R1)
puts "vref: supply filter placed"

# Place the capacitors over the core
mim xcr 2.6 1.6 58
mim xcv 66.6 22.0 37
mim xcs_e3 104.9 52.1 5
mim xcs_e5 104.9 45.8 5
mim xcs_s 148.0 25.0 7

# Strap the top plates
strap vloc 60.4 39.0 63.53 41.0 62.9 40.0
strap vref 103.4 24.0 106.13 26.0 105.5 25.0
strap e3 109.7 53.6 112.13 55.6 111.5 54.6
strap e5 109.7 47.3 112.93 49.3 112.3 48.3
strap s 143.82 27.5 148.2 29.5 $s_column 28.5
riser vref 105.5 $vref_level
riser e3 111.5 $e3_level
riser e5 112.3 $e5_level

# Tab the bottom plates, because Via4 must stay 0.81 um clear of a MIM (MIM.i in Magic's rules)
rect m5 61.0 19.6 61.9 20.4
plate vss 61.55 20.0
rect m5 65.0 22.6 66.2 23.4
plate vss 65.6 23.0
rect m5 104.0 45.2 110.5 58.3
rect m5 155.6 27.0 166.9 28.0
tower 166.78 27.5
puts "vref: capacitors placed"

# Finish the wiring
lappend columns(vref,$spine(vref)) 61.5
draw_lines

# Label the pins
pin vdda m3 170.0 $dev(xrra,R1) 1
pin vss m1 100.0 $rail(bottom) 2
pin vref m4 $spine(vref) 61.3 3
pin ibamp m3 1.0 $ibamp_level 4

finish
add_resistor_layers

# Zero-TC amplifier

begin amp

puts "amp: generating the kit's devices"
set nmos_unit [magic::gencell_makecell sg13g2::sg13_hv_nmos \
    w 4 l 4 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set nmos_half [magic::gencell_makecell sg13g2::sg13_hv_nmos \
    w 2 l 4 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set pmos_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w 4 l 4 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set pmos_input [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w 4 l 2 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set divider_unit [magic::gencell_makecell sg13g2::rppd w 0.5 l 72 bar 0 guard 0 vias 0]
set nulling [magic::gencell_makecell sg13g2::rppd w 0.5 l 96 bar 0 guard 0 vias 0]
set miller [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]

# Unit frames, gate centred on the origin: source/drain strap x, strap half height,
# inner edge of the gate contact strips, their half length, diffusion half length
array set strap_offset {unit 2.19 half 2.19 input 1.19}
array set strap_half {unit 1.93 half 0.93 input 1.93}
array set gate_inner {unit 2.14 half 1.14 input 2.14}
array set gate_half {unit 1.98 half 1.98 input 0.98}
array set diff_half {unit 2.34 half 2.34 input 1.34}

# Floorplan
set resistor_pitch 2.0
set resistor_x0 2.5
set resistor_y 50.0
set resistor_head 36.28
set divider_ring {0.3 9.2 64.7 90.0}
set track_top1 87.3
set track_top2 88.3
set track_bottom1 12.7
set track_bottom2 11.7

set nulling_x 67.5
set nulling_head 48.28
set inn_riser_x 69.5
set out_riser_x 71.0
set pb_riser_x 72.5

set mos_pitch 6.0
set input_pitch 5.0
set nmos_x0 78.0
set nmos_y 5.0
set input_x0 109.0
set input_y 22.0
set pmos_x0 78.0
set pmos_y 35.0
set ring_offset 4.2
set ring_margin 1.5
set well_margin 0.92

# Channel rails on Metal3
array set channel {
    ibamp 10.5  pb 11.5  out 12.5  y 13.5  x 14.5  inn 15.5  inp 16.5
    tail2 27.5  pb2 28.5  out2 29.5
}

set cap_x 100.0
set cap_y 87.24

# Divider: R1 (A) and R2 (B) in common centroid, a dummy unit at each end.
# Chain positions below count from 0 at the first unit after the left dummy.
set divider_order {D B B A B B A B B A B B A B B A B B A B B A B B A B B A B B D}
set top_head [expr {$resistor_y + $resistor_head}]
set bottom_head [expr {$resistor_y - $resistor_head}]
puts "amp: placing the divider"
for {set position -1} {$position < [llength $divider_order] - 1} {incr position} {
    place $divider_unit [unit_x $position] $resistor_y
}

# Divider: tie ring and dummies on vss
lassign $divider_ring ring_x1 ring_y1 ring_x2 ring_y2
tap_ring psd psc $ring_x1 $ring_y1 $ring_x2 $ring_y2
foreach x [list [unit_x -1] [unit_x 29]] {
    vwire m1 $x $top_head $ring_y2
    vwire m1 $x $bottom_head $ring_y1
}

# Divider: R1 chain from vzt (A at 2, top) to fb (A at 26, bottom)
foreach pair {{2 5} {8 11} {14 17} {20 23}} {
    track_link {*}$pair $bottom_head $track_bottom1
}
foreach pair {{5 8} {11 14} {17 20} {23 26}} {
    track_link {*}$pair $top_head $track_top1
}

# Divider: R2 chain from fb (B at 28, bottom) to vss (B at 0, bottom)
foreach pair {{25 27} {22 24} {19 21} {16 18} {13 15} {10 12} {7 9} {4 6} {1 3}} {
    track_link {*}$pair $bottom_head $track_bottom2
}
foreach pair {{27 28} {24 25} {21 22} {18 19} {15 16} {12 13} {9 10} {6 7} {3 4} {0 1}} {
    lassign $pair from to
    rect m1 [expr {[unit_x $from] - 0.23}] [expr {$top_head - 0.08}] \
        [expr {[unit_x $to] + 0.23}] [expr {$top_head + 0.18}]
}
vwire m1 [unit_x 0] $bottom_head $ring_y1

# Divider: vzt leaves on the upper track, fb on the lower one
head_to_track 2 $top_head $track_top2
hwire m2 $track_top2 [unit_x 2] $out_riser_x
track_link 26 28 $bottom_head $track_bottom1
hwire m2 $track_bottom1 [unit_x 28] $inn_riser_x
vwire m2 $inn_riser_x $track_bottom1 $channel(inn)
via_stack $inn_riser_x $channel(inn) 2 3

puts "amp: placing the nulling resistor and the Miller capacitor"

# Nulling resistor: y at the bottom head, z at the top head
place $nulling $nulling_x $resistor_y
set nulling_bottom [expr {$resistor_y - $nulling_head}]
set nulling_top [expr {$resistor_y + $nulling_head}]
rect m1 [expr {$nulling_x - 0.15}] 0.8 [expr {$nulling_x + 0.15}] [expr {$nulling_bottom + 0.08}]
via_stack $nulling_x 1.1 1 3
vwire m3 $nulling_x 1.1 $channel(y) 0.4
set z_y [expr {$nulling_top + 0.92}]
rect m1 [expr {$nulling_x - 0.15}] [expr {$nulling_top - 0.08}] [expr {$nulling_x + 0.15}] [expr {$z_y + 0.2}]
via_stack $nulling_x $z_y 1 6

# Miller capacitor: top plate (z) over to the nulling resistor on TopMetal1,
# bottom plate (out) on a Metal5 tab down to the out riser
place $miller $cap_x $cap_y
rect m6 [expr {$nulling_x - 0.82}] [expr {$z_y - 0.82}] [expr {$cap_x - 11.0}] [expr {$z_y + 0.82}]
set tab_y 75.5
rect m5 [expr {$out_riser_x - 0.41}] [expr {$tab_y - 0.5}] [expr {$cap_x - 13.0}] [expr {$tab_y + 0.5}]
via_stack $out_riser_x $tab_y 2 5

# Risers between the divider, the channels and the cap
vwire m2 $out_riser_x $channel(out) $track_top2
via_stack $out_riser_x $channel(out) 2 3
via_stack $out_riser_x $channel(out2) 2 3
vwire m2 $pb_riser_x $channel(pb) $channel(pb2)
via_stack $pb_riser_x $channel(pb) 2 3
via_stack $pb_riser_x $channel(pb2) 2 3
lappend channel_points(out) $out_riser_x
lappend channel_points(out2) $out_riser_x
lappend channel_points(pb) $pb_riser_x
lappend channel_points(pb2) $pb_riser_x
lappend channel_points(inn) $inn_riser_x
lappend channel_points(y) $nulling_x

# NMOS row: bias mirror and output stage units, then the mirror load halves in common centroid
set nmos_row {
    unit d {} {}
    unit nb1 ibamp ibamp
    unit nb2 pb ibamp
    unit no1 out y
    unit no2 out y
    unit no3 out y
    unit d {} {}
    half d {} {}
    half nl1a x x
    half nl2a y x
    half nl2b y x
    half nl1b x x
    half d {} {}
}
puts "amp: placing the device rows"
set index 0
set nmos_units {}
foreach {kind name drain gate} $nmos_row {
    set x [row_x $nmos_x0 $mos_pitch $index]
    place [expr {$kind eq "unit" ? $nmos_unit : $nmos_half}] $x $nmos_y
    lappend nmos_units [list $x $kind $name $drain $gate]
    incr index
}
lassign [row_ring hvpsd hvpsc $nmos_x0 $index $mos_pitch unit $nmos_y] nmos_ring_x1 nmos_ring_x2
set nmos_ring_bottom [expr {$nmos_y - $ring_offset}]

# Substrate ties of the divider and the NMOS row joined on Metal1
hwire m1 $ring_y1 $ring_x2 $nmos_ring_x1

foreach unit $nmos_units {
    lassign $unit x kind name drain gate
    set sx [expr {$x + $strap_offset($kind)}]
    set dx [expr {$x - $strap_offset($kind)}]
    set strap_via [expr {$strap_half($kind) > 1.5 ? 1.0 : 0.4}]
    if {$name eq "d"} {
        # Dummy: drain, gate and source strapped to the ring
        rect m1 [expr {$x - 2.32}] $nmos_ring_bottom [expr {$x + 2.32}] \
            [expr {$nmos_y - $strap_half($kind) + 0.13}]
        continue
    }
    lift $sx [expr {$nmos_y - $strap_via}] $nmos_ring_bottom 1 2
    if {$drain eq $gate} {
        rect m1 [expr {$x - 2.32}] [expr {$nmos_y + $strap_half($kind) - 0.13}] \
            [expr {$x - 1.90}] [expr {$nmos_y + $gate_inner($kind) + 0.26}]
    } else {
        to_channel $dx [expr {$nmos_y + $strap_via}] $drain
    }
}

# NMOS gate lines on the top contacts, each with one riser at a unit centre
foreach {first last via_index} {1 2 1  3 5 4  8 11 8} {
    set kind [lindex $nmos_units $first 1]
    set gate [lindex $nmos_units $first 4]
    set x1 [expr {[lindex $nmos_units $first 0] - $gate_half($kind)}]
    set x2 [expr {[lindex $nmos_units $last 0] + $gate_half($kind)}]
    set y1 [expr {$nmos_y + $gate_inner($kind)}]
    rect m1 $x1 $y1 $x2 [expr {$y1 + 0.26}]
    set vx [lindex $nmos_units $via_index 0]
    rect m1 [expr {$vx - 0.15}] $y1 [expr {$vx + 0.15}] [expr {$y1 + 0.46}]
    to_channel $vx [expr {$y1 + 0.26}] $gate
}

# Input pair in its own well on tail: halves of pi1 (A) and pi2 (B) as A B B A
set input_row {
    d {} {}
    pi1a x inn
    pi2a y inp
    pi2b y inp
    pi1b x inn
    d {} {}
}
set index 0
set input_units {}
foreach {name drain gate} $input_row {
    set x [row_x $input_x0 $input_pitch $index]
    place $pmos_input $x $input_y
    lappend input_units [list $x $name $drain $gate]
    incr index
}
lassign [row_ring hvnsd hvnsc $input_x0 $index $input_pitch input $input_y] input_ring_x1 input_ring_x2
set input_ring_top [expr {$input_y + $ring_offset}]
rect nwell [expr {$input_ring_x1 - $well_margin}] [expr {$input_y - $ring_offset - $well_margin}] \
    [expr {$input_ring_x2 + $well_margin}] [expr {$input_ring_top + $well_margin}]

foreach unit $input_units {
    lassign $unit x name drain gate
    if {$name eq "d"} {
        rect m1 [expr {$x - 1.32}] [expr {$input_y + 1.80}] [expr {$x + 1.32}] $input_ring_top
        continue
    }
    lift [expr {$x + $strap_offset(input)}] [expr {$input_y + 1.0}] $input_ring_top 1 2
    to_channel [expr {$x - $strap_offset(input)}] [expr {$input_y - 1.0}] $drain
    set y1 [expr {$input_y - $gate_inner(input)}]
    rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.46}] [expr {$x + 0.15}] $y1
    to_channel $x [expr {$y1 - 0.26}] $gate
}

# Tail: well ring up to its rail
set tail_x [expr {$input_x0 + 1.0}]
to_channel $tail_x $input_ring_top tail2

# PMOS row: bias mirror copies in one array, pb in the middle, tail units either side
set pmos_row {
    d {}
    po1 out2  po2 out2  pt1 tail2  po3 out2  po4 out2
    pb pb
    po5 out2  po6 out2  pt2 tail2  po7 out2  po8 out2
    d {}
}
set index 0
set pmos_units {}
foreach {name drain} $pmos_row {
    set x [row_x $pmos_x0 $mos_pitch $index]
    place $pmos_unit $x $pmos_y
    lappend pmos_units [list $x $name $drain]
    incr index
}
lassign [row_ring hvnsd hvnsc $pmos_x0 $index $mos_pitch unit $pmos_y] pmos_ring_x1 pmos_ring_x2
set pmos_ring_top [expr {$pmos_y + $ring_offset}]
rect nwell [expr {$pmos_ring_x1 - $well_margin}] [expr {$pmos_y - $ring_offset - $well_margin}] \
    [expr {$pmos_ring_x2 + $well_margin}] [expr {$pmos_ring_top + $well_margin}]

foreach unit $pmos_units {
    lassign $unit x name drain
    if {$name eq "d"} {
        rect m1 [expr {$x - 2.32}] [expr {$pmos_y + 1.80}] [expr {$x + 2.32}] $pmos_ring_top
        continue
    }
    lift [expr {$x + $strap_offset(unit)}] [expr {$pmos_y + 1.0}] $pmos_ring_top 1 2
    if {$drain eq "pb"} {
        rect m1 [expr {$x - 2.32}] [expr {$pmos_y - $gate_inner(unit) - 0.26}] \
            [expr {$x - 1.90}] [expr {$pmos_y - 1.80}]
    } else {
        to_channel [expr {$x - $strap_offset(unit)}] [expr {$pmos_y - 1.0}] $drain
    }
}

# PMOS gate line on the bottom contacts, riser under pb
set x1 [expr {[lindex $pmos_units 1 0] - $gate_half(unit)}]
set x2 [expr {[lindex $pmos_units end-1 0] + $gate_half(unit)}]
set y1 [expr {$pmos_y - $gate_inner(unit)}]
rect m1 $x1 [expr {$y1 - 0.26}] $x2 $y1
set vx [lindex $pmos_units 6 0]
rect m1 [expr {$vx - 0.15}] [expr {$y1 - 0.46}] [expr {$vx + 0.15}] $y1
to_channel $vx [expr {$y1 - 0.26}] pb2

# Channel rails, each spanning its risers
foreach name [lsort [array names channel_points]] {
    set xs $channel_points($name)
    hwire m3 $channel($name) [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}

# Ports on bare metal, because Magic moves a label that lands on a contact or via to that layer
pin vdda m1 [lindex $pmos_units 6 0] [expr {$pmos_ring_top + 0.15}] 1 0
pin vss m1 [lindex $nmos_units 6 0] [expr {$nmos_ring_bottom - 0.15}] 2 0
pin vref m3 [expr {([lindex $input_units 2 0] + [lindex $input_units 3 0]) / 2.0}] $channel(inp) 3 0
pin vzt m3 [lindex $pmos_units 4 0] $channel(out2) 4 0
pin ibamp m3 [expr {[lindex $nmos_units 1 0] + 0.35}] $channel(ibamp) 5 0

finish
add_resistor_layers

# Output transistor

begin iout

# Output NMOS, gate contacted at the top only
set unit [magic::gencell_makecell sg13g2::sg13_hv_nmos \
    w 2 l 5 nf 1 m 1 guard 0 topc 1 botc 0 doports 0]

# Unit geometry in its own frame (gate centred near the origin)
set half_diff 2.84
set strap_x 2.69
set strap_bottom -1.065
set source_metal_left 2.54
set gate_metal_top 1.27
set poly_half 1.275

# Ring clearances and widths
set ring_width 1.0
set device_gap 1.0
set well_gap 1.0
set well_surround 0.7

# Place the transistor
place $unit 0 0 xmo
puts "iout: placed $unit"

# Ring centre lines and well edges, inside out
set half_ring [expr {$ring_width / 2.0}]
set tie_x [expr {$half_diff + $device_gap + $half_ring}]
set tie_y [expr {$poly_half + $device_gap + $half_ring}]
set well_x [expr {$tie_x + $half_ring + $well_gap}]
set well_y [expr {$tie_y + $half_ring + $well_gap}]
set guard_x [expr {$well_x + $well_surround + $half_ring}]
set guard_y [expr {$well_y + $well_surround + $half_ring}]
set edge_x [expr {$guard_x + $half_ring + $well_surround}]
set edge_y [expr {$guard_y + $half_ring + $well_surround}]
set ring_widths [list $ring_width $ring_width 0.36]

# Draw the vss ring around the transistor
tap_ring hvpsd hvpsc -$tie_x -$tie_y $tie_x $tie_y $ring_widths

# Draw the vdda guard ring in its own well
rect nwell -$edge_x -$edge_y $edge_x -$well_y
rect nwell -$edge_x $well_y $edge_x $edge_y
rect nwell -$edge_x -$edge_y -$well_x $edge_y
rect nwell $well_x -$edge_y $edge_x $edge_y
tap_ring hvnsd hvnsc -$guard_x -$guard_y $guard_x $guard_y $ring_widths

# Tie the source to the vss ring
rect m1 $source_metal_left -0.5 [expr {$tie_x - $half_ring}] 0.3

# Take the gate up and the drain down to the cell edge
rect m2 -0.15 [expr {$gate_metal_top - 0.1}] 0.15 $edge_y
rect m2 [expr {-$strap_x - 0.1}] -$edge_y [expr {-$strap_x + 0.1}] [expr {$strap_bottom + 0.1}]

# Label the ports in schematic order
pin vdda m1 -$guard_x $guard_y 1 $ring_width
pin vss m1 -$tie_x $tie_y 2 $ring_width
pin vzt m2 0 [expr {$edge_y - 0.2}] 3 0.3 0.4
pin iref m2 -$strap_x [expr {0.2 - $edge_y}] 4 0.2 0.4

finish

# Bias mirror array

begin bias

# Unit PMOS, gate contacted at the bottom only
set unit [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w 6 l 8 nf 1 m 1 guard 0 topc 0 botc 1 doports 0]

# Unit geometry in its own frame (gate centred on the origin)
set half_diff 4.34
set strap_x 4.19
set strap_top 3.065
set gate_contact_bottom -3.23
set gate_contact_half 3.94
set strap_metal_bottom -2.835

# Array order from left to right: D dummy, A diode (iref), B tail (itail),
# C second stage (i2), K ready sensor (iok)
set order {D B A B C K B C B A B A C B A B C B K C B A B D}
set pitch 10.0
array set drain_net {A iref B itail C i2 K iok}
array set prefix {A xpd B xpt C xps K xpk D xpdum}

# Horizontal levels
set gate_line {-3.7 -3.1}
set ring_width 1.0
set ring_inner_bottom -4.5
set ring_inner_top 4.4
set ring_inner_side 1.2
set well_margin 1.0
set tie_gap 1.2
# Drain buses from the vss ring upward: name, width and clearance below. The i2 bus
# carries the comparator's second-stage output, so it is kept thin, short and clear of
# its neighbours to add little load to that node.
set buses {i2 0.3 0.8 itail 0.4 2.0 iref 0.4 1.5 iok 0.4 1.5}

# Place the row
set count [llength $order]
array set used {A 0 B 0 C 0 K 0 D 0}
for {set i 0} {$i < $count} {incr i} {
    set kind [lindex $order $i]
    set x [expr {$i * $pitch}]
    incr used($kind)
    place $unit $x 0 $prefix($kind)$used($kind)
    set column($i) $x
}
set first 0.0
set last [expr {($count - 1) * $pitch}]
puts "bias: placed $count units at $pitch um pitch: [join $order {}]"

# Ring centre lines and well edges, inside out, and bus levels above them
set half_ring [expr {$ring_width / 2.0}]
set ring_left [expr {$first - $half_diff - $ring_inner_side - $half_ring}]
set ring_right [expr {$last + $half_diff + $ring_inner_side + $half_ring}]
set ring_bottom [expr {$ring_inner_bottom - $half_ring}]
set ring_top [expr {$ring_inner_top + $half_ring}]
set well_left [expr {$ring_left - $half_ring - $well_margin}]
set well_right [expr {$ring_right + $half_ring + $well_margin}]
set well_bottom [expr {$ring_bottom - $half_ring - $well_margin}]
set well_top [expr {$ring_top + $half_ring + $well_margin}]
set tie_left [expr {$well_left - $tie_gap - $half_ring}]
set tie_right [expr {$well_right + $tie_gap + $half_ring}]
set tie_bottom [expr {$well_bottom - $tie_gap - $half_ring}]
set tie_top [expr {$well_top + $tie_gap + $half_ring}]
set ring_widths [list $ring_width $ring_width 0.36]
set y [expr {$tie_top + $half_ring}]
foreach {name width clearance} $buses {
    set y [expr {$y + $clearance}]
    set bus($name) [list $y [expr {$y + $width}]]
    set y [expr {$y + $width}]
}

# Find the span of every bus from the drains and gate risers it collects
set riser_left [expr {$first + $pitch / 2.0}]
set riser_right [expr {$last - $pitch / 2.0}]
set taps(iref) [list $riser_left $riser_right]
for {set i 0} {$i < $count} {incr i} {
    set kind [lindex $order $i]
    if {$kind ne "D"} {
        lappend taps($drain_net($kind)) [expr {$column($i) - $strap_x}]
    }
}

# Draw the well and its vdda ring
rect nwell $well_left $well_bottom $well_right $well_top
tap_ring hvnsd hvnsc $ring_left $ring_bottom $ring_right $ring_top $ring_widths

# Draw the vss ring around the well
tap_ring hvpsd hvpsc $tie_left $tie_bottom $tie_right $tie_top $ring_widths

# Draw the drain buses over their spans
foreach {name width clearance} $buses {
    set span [lsort -real $taps($name)]
    set bus_left($name) [expr {[lindex $span 0] - 0.3}]
    rect m3 $bus_left($name) [lindex $bus($name) 0] [expr {[lindex $span end] + 0.3}] [lindex $bus($name) 1]
}

# Take the sources and dummies up to the vdda ring and the drains to their buses
for {set i 0} {$i < $count} {incr i} {
    set kind [lindex $order $i]
    set x $column($i)
    set drain [expr {$x - $strap_x}]
    set source [expr {$x + $strap_x}]
    strap_to_ring $source
    if {$kind eq "D"} {
        strap_to_ring $drain
        # Tie the dummy gate to its own source
        rect m1 [expr {$x + $gate_contact_half - 0.04}] $gate_contact_bottom \
            [expr {$x + $half_diff}] $strap_metal_bottom
    } else {
        strap_to_bus $drain $drain_net($kind)
    }
}

# Run the gate line under the active units
rect m1 [expr {$riser_left - 0.3}] [lindex $gate_line 0] \
    [expr {$riser_right + 0.3}] [lindex $gate_line 1]
set gate_mid [expr {([lindex $gate_line 0] + [lindex $gate_line 1]) / 2.0}]

# Lift the gate line to the iref bus beside each dummy
foreach x [list $riser_left $riser_right] {
    via 1 $x $gate_mid
    set mid [expr {([lindex $bus(iref) 0] + [lindex $bus(iref) 1]) / 2.0}]
    rect m2 [expr {$x - 0.1}] $gate_mid [expr {$x + 0.1}] [expr {$mid + 0.1}]
    via 2 $x $mid
}

# Label the ports in schematic order
pin vdda m1 $ring_left $ring_top 1 $ring_width
pin vss m1 $tie_left $tie_top 2 $ring_width
set index 3
foreach name {iref itail i2 iok} {
    lassign $bus($name) y1 y2
    pin $name m3 [expr {$bus_left($name) + 0.3}] [expr {($y1 + $y2) / 2.0}] $index 0.6 [expr {$y2 - $y1}]
    incr index
}

finish

quit -noprompt
