# Zero-TC amplifier layout

set cell amp
set gds build/gds/$cell.gds
file mkdir [file dirname $gds]
drc off
crashbackups stop

# Drawing helpers, all in um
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

# Via stack from metal lo up to metal hi, centred on a point
proc stack {x y lo hi} {
    array set pad_size {1 0.3 2 0.4 3 0.4 4 0.4 5 0.82 6 1.64}
    array set cut_size {1 0.2 2 0.2 3 0.2 4 0.2 5 0.62}
    for {set level $lo} {$level <= $hi} {incr level} {
        pad m$level $x $y $pad_size($level)
    }
    for {set level $lo} {$level < $hi} {incr level} {
        pad via$level $x $y $cut_size($level)
    }
}

# Tie ring on the centre lines x1, x2, y1, y2: diffusion, one contact row and Metal1
proc tie_ring {diff contact x1 y1 x2 y2} {
    foreach {layer width} [list $diff 0.6 m1 0.4 $contact 0.2] {
        hwire $layer $y1 $x1 $x2 $width
        hwire $layer $y2 $x1 $x2 $width
        vwire $layer $x1 $y1 $y2 $width
        vwire $layer $x2 $y1 $y2 $width
    }
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

puts "amp: generating the kit's devices"
load $cell
box values 0 0 0 0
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
load $cell

# Unit frames, gate centred on the origin: source/drain strap x, strap half height,
# inner edge of the gate contact strips, their half length, diffusion half length
set strap_x(unit) 2.19
set strap_x(half) 2.19
set strap_x(input) 1.19
set strap_half(unit) 1.93
set strap_half(half) 0.93
set strap_half(input) 1.93
set gate_inner(unit) 2.14
set gate_inner(half) 1.14
set gate_inner(input) 2.14
set gate_half(unit) 1.98
set gate_half(half) 1.98
set gate_half(input) 0.98
set diff_half(unit) 2.34
set diff_half(half) 2.34
set diff_half(input) 1.34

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
array set rail {
    ibamp 10.5  pb 11.5  out 12.5  y 13.5  x 14.5  inn 15.5  inp 16.5
    tail2 27.5  pb2 28.5  out2 29.5
}

set cap_x 100.0
set cap_y 87.24

# Divider: R1 (A) and R2 (B) in common centroid, a dummy unit at each end.
# Chain positions below count from 0 at the first unit after the left dummy.
set divider_order {D B B A B B A B B A B B A B B A B B A B B A B B A B B A B B D}
proc unit_x {position} {
    global resistor_x0 resistor_pitch
    expr {$resistor_x0 + ($position + 1) * $resistor_pitch}
}
set top_head [expr {$resistor_y + $resistor_head}]
set bottom_head [expr {$resistor_y - $resistor_head}]
puts "amp: placing the divider"
for {set position -1} {$position < [llength $divider_order] - 1} {incr position} {
    place $divider_unit [unit_x $position] $resistor_y
}

# Divider: tie ring and dummies on vss
lassign $divider_ring ring_x1 ring_y1 ring_x2 ring_y2
tie_ring psd psc $ring_x1 $ring_y1 $ring_x2 $ring_y2
foreach x [list [unit_x -1] [unit_x 29]] {
    vwire m1 $x $top_head $ring_y2
    vwire m1 $x $bottom_head $ring_y1
}

# Divider: R1 chain from vzt (A at 2, top) to fb (A at 26, bottom)
proc head_to_track {position head track} {
    set x [unit_x $position]
    vwire m1 $x $head $track
    stack $x $track 1 2
}
proc track_link {from to head track} {
    head_to_track $from $head $track
    head_to_track $to $head $track
    hwire m2 $track [unit_x $from] [unit_x $to]
}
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
vwire m2 $inn_riser_x $track_bottom1 $rail(inn)
stack $inn_riser_x $rail(inn) 2 3

puts "amp: placing the nulling resistor and the Miller capacitor"

# Nulling resistor: y at the bottom head, z at the top head
place $nulling $nulling_x $resistor_y
set nulling_bottom [expr {$resistor_y - $nulling_head}]
set nulling_top [expr {$resistor_y + $nulling_head}]
rect m1 [expr {$nulling_x - 0.15}] 0.8 [expr {$nulling_x + 0.15}] [expr {$nulling_bottom + 0.08}]
stack $nulling_x 1.1 1 3
vwire m3 $nulling_x 1.1 $rail(y) 0.4
set z_y [expr {$nulling_top + 0.92}]
rect m1 [expr {$nulling_x - 0.15}] [expr {$nulling_top - 0.08}] [expr {$nulling_x + 0.15}] [expr {$z_y + 0.2}]
stack $nulling_x $z_y 1 6

# Miller capacitor: top plate (z) over to the nulling resistor on TopMetal1,
# bottom plate (out) on a Metal5 tab down to the out riser
place $miller $cap_x $cap_y
rect m6 [expr {$nulling_x - 0.82}] [expr {$z_y - 0.82}] [expr {$cap_x - 11.0}] [expr {$z_y + 0.82}]
set tab_y 75.5
rect m5 [expr {$out_riser_x - 0.41}] [expr {$tab_y - 0.5}] [expr {$cap_x - 13.0}] [expr {$tab_y + 0.5}]
stack $out_riser_x $tab_y 2 5

# Risers between the divider, the channels and the cap
vwire m2 $out_riser_x $rail(out) $track_top2
stack $out_riser_x $rail(out) 2 3
stack $out_riser_x $rail(out2) 2 3
vwire m2 $pb_riser_x $rail(pb) $rail(pb2)
stack $pb_riser_x $rail(pb) 2 3
stack $pb_riser_x $rail(pb2) 2 3
lappend rail_points(out) $out_riser_x
lappend rail_points(out2) $out_riser_x
lappend rail_points(pb) $pb_riser_x
lappend rail_points(pb2) $pb_riser_x
lappend rail_points(inn) $inn_riser_x
lappend rail_points(y) $nulling_x

proc row_x {x0 pitch index} { expr {$x0 + $index * $pitch} }

# Riser: via on a strap or gate line, Metal2 to a tie ring or a channel rail
proc riser {x y_via y_end lo hi} {
    stack $x $y_via 1 2
    vwire m2 $x $y_via $y_end
    stack $x $y_end $lo $hi
}

proc to_rail {x y_via name} {
    global rail rail_points
    riser $x $y_via $rail($name) 2 3
    lappend rail_points($name) $x
}

proc row_ring {diff contact x0 count pitch kind y} {
    global ring_offset ring_margin diff_half
    set x1 [expr {$x0 - $diff_half($kind) - $ring_margin - 0.3}]
    set x2 [expr {$x0 + ($count - 1) * $pitch + $diff_half($kind) + $ring_margin + 0.3}]
    tie_ring $diff $contact $x1 [expr {$y - $ring_offset}] $x2 [expr {$y + $ring_offset}]
    return [list $x1 $x2]
}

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
    set sx [expr {$x + $strap_x($kind)}]
    set dx [expr {$x - $strap_x($kind)}]
    set strap_via [expr {$strap_half($kind) > 1.5 ? 1.0 : 0.4}]
    if {$name eq "d"} {
        # Dummy: drain, gate and source strapped to the ring
        rect m1 [expr {$x - 2.32}] $nmos_ring_bottom [expr {$x + 2.32}] \
            [expr {$nmos_y - $strap_half($kind) + 0.13}]
        continue
    }
    riser $sx [expr {$nmos_y - $strap_via}] $nmos_ring_bottom 1 2
    if {$drain eq $gate} {
        rect m1 [expr {$x - 2.32}] [expr {$nmos_y + $strap_half($kind) - 0.13}] \
            [expr {$x - 1.90}] [expr {$nmos_y + $gate_inner($kind) + 0.26}]
    } else {
        to_rail $dx [expr {$nmos_y + $strap_via}] $drain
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
    to_rail $vx [expr {$y1 + 0.26}] $gate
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
    riser [expr {$x + $strap_x(input)}] [expr {$input_y + 1.0}] $input_ring_top 1 2
    to_rail [expr {$x - $strap_x(input)}] [expr {$input_y - 1.0}] $drain
    set y1 [expr {$input_y - $gate_inner(input)}]
    rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.46}] [expr {$x + 0.15}] $y1
    to_rail $x [expr {$y1 - 0.26}] $gate
}

# Tail: well ring up to its rail
set tail_x [expr {$input_x0 + 1.0}]
to_rail $tail_x $input_ring_top tail2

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
    riser [expr {$x + $strap_x(unit)}] [expr {$pmos_y + 1.0}] $pmos_ring_top 1 2
    if {$drain eq "pb"} {
        rect m1 [expr {$x - 2.32}] [expr {$pmos_y - $gate_inner(unit) - 0.26}] \
            [expr {$x - 1.90}] [expr {$pmos_y - 1.80}]
    } else {
        to_rail [expr {$x - $strap_x(unit)}] [expr {$pmos_y - 1.0}] $drain
    }
}

# PMOS gate line on the bottom contacts, riser under pb
set x1 [expr {[lindex $pmos_units 1 0] - $gate_half(unit)}]
set x2 [expr {[lindex $pmos_units end-1 0] + $gate_half(unit)}]
set y1 [expr {$pmos_y - $gate_inner(unit)}]
rect m1 $x1 [expr {$y1 - 0.26}] $x2 $y1
set vx [lindex $pmos_units 6 0]
rect m1 [expr {$vx - 0.15}] [expr {$y1 - 0.46}] [expr {$vx + 0.15}] $y1
to_rail $vx [expr {$y1 - 0.26}] pb2

# Channel rails, each spanning its risers
foreach name [lsort [array names rail_points]] {
    set xs $rail_points($name)
    hwire m3 $rail($name) [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}

# Ports on bare metal, because Magic moves a label that lands on a contact or via to that layer
label_port vdda m1 [lindex $pmos_units 6 0] [expr {$pmos_ring_top + 0.15}]
label_port vss m1 [lindex $nmos_units 6 0] [expr {$nmos_ring_bottom - 0.15}]
label_port vref m3 [expr {([lindex $input_units 2 0] + [lindex $input_units 3 0]) / 2.0}] $rail(inp)
label_port vzt m3 [lindex $pmos_units 4 0] $rail(out2)
label_port ibamp m3 [expr {[lindex $nmos_units 1 0] + 0.35}] $rail(ibamp)

# Write the GDS and add the resistor marker layers
select top cell
puts "amp: cell size [box width] x [box height] um"
gds write $gds
puts "amp: wrote $gds"
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python layout/resistor_layers.py $gds} result]} {
    puts stderr "amp: resistor_layers.py failed: $result"
    exit 1
}
puts $result
quit -noprompt
