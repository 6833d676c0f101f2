# Threshold-voltage reference layout

set cell vref
set gds build/gds/$cell.gds

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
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

# Label a port
proc pin {name layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    select area label
    port make $index
    select clear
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

cellname create $cell
load $cell
drc off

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
foreach net {b d e3 e5 vc pg n1 a c vref} {
    riser $net $spine($net) $level($net)
}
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

# Wire the unit PMOS array
levels level $pmos_row 0.45 {e5 vref e3 n1 c vc a pg}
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
foreach net {e5 vref e3 n1 c vc a pg} {
    riser $net $spine($net) $level($net)
}

# Place and wire the bias copies
set order {pd3 xpb1 xpb2 xpb3 xpb4 xpb5 xpb6 xpb7 xpb8 xpb9 xpb10 pd4}
set x 3.0
foreach name $order {
    mos $name pmos $x $source_row 2 4
    to_rail $name S $rail(source)
    set x [expr {$x + $source_pitch}]
}
set ibamp_level [expr {$source_row + 0.2}]
set source_gate_level [expr {$source_row + 0.65}]
foreach name {pd3 pd4} {
    short $name
    to_rail $name D $rail(source)
}
foreach name [lrange $order 1 end-1] {
    terminal $name D ibamp $ibamp_level
    gate $name pg $source_gate_level
}
reach ibamp 0.8 $ibamp_level
riser pg $spine(pg) $source_gate_level
riser pg 2.4 $source_gate_level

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

# Write the GDS
select top cell
set area [box values]
puts "vref: cell [format %.2f [expr {[lindex $area 2] - [lindex $area 0]}]] x [format %.2f [expr {[lindex $area 3] - [lindex $area 1]}]] um"
file mkdir [file dirname $gds]
gds write $gds
puts "vref: wrote $gds"

# Add the rhigh marker layers that Magic leaves out of the GDS
if {[catch {exec $env(PYTHON_EXE) layout/resistor_layers.py $gds 2>@1} result]} {
    puts "vref: resistor_layers.py failed: $result"
    exit 1
}
puts $result
quit -noprompt
