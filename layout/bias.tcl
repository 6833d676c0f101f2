# Bias mirror array

set cell bias
set gds build/gds/$cell.gds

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
array set net {A iref B itail C i2 K iok}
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

source [file join [file dirname [info script]] draw.tcl]

load $cell
drc off
box values 0 0 0 0

# Place the row
set count [llength $order]
array set used {A 0 B 0 C 0 K 0 D 0}
for {set i 0} {$i < $count} {incr i} {
    set kind [lindex $order $i]
    set x [expr {$i * $pitch}]
    incr used($kind)
    getcell $unit child 0 0 parent ${x}um 0um
    identify $prefix($kind)$used($kind)
    set column($i) $x
}
set first 0.0
set last [expr {($count - 1) * $pitch}]
puts "bias: placed $count units at $pitch um pitch: [join $order {}]"

# Ring outlines, inside out, and bus levels above them
set ring_left [expr {$first - $half_diff - $ring_inner_side - $ring_width}]
set ring_right [expr {$last + $half_diff + $ring_inner_side + $ring_width}]
set ring_bottom [expr {$ring_inner_bottom - $ring_width}]
set ring_top [expr {$ring_inner_top + $ring_width}]
set well_left [expr {$ring_left - $well_margin}]
set well_right [expr {$ring_right + $well_margin}]
set well_bottom [expr {$ring_bottom - $well_margin}]
set well_top [expr {$ring_top + $well_margin}]
set tie_left [expr {$well_left - $tie_gap - $ring_width}]
set tie_right [expr {$well_right + $tie_gap + $ring_width}]
set tie_bottom [expr {$well_bottom - $tie_gap - $ring_width}]
set tie_top [expr {$well_top + $tie_gap + $ring_width}]
set level $tie_top
foreach {name width clearance} $buses {
    set level [expr {$level + $clearance}]
    set bus($name) [list $level [expr {$level + $width}]]
    set level [expr {$level + $width}]
}
set cell_top $level

# Find the span of every bus from the drains and gate risers it collects
set riser_left [expr {$first + $pitch / 2.0}]
set riser_right [expr {$last - $pitch / 2.0}]
set taps(iref) [list $riser_left $riser_right]
for {set i 0} {$i < $count} {incr i} {
    set kind [lindex $order $i]
    if {$kind ne "D"} {
        lappend taps($net($kind)) [expr {$column($i) - $strap_x}]
    }
}

# Draw the well and its vdda ring
rect nwell $well_left $well_bottom $well_right $well_top
tap_ring hvnsd hvnsc $ring_left $ring_bottom $ring_right $ring_top $ring_width
set ring_mid [expr {$ring_top - $ring_width / 2.0}]

# Draw the vss ring around the well
tap_ring hvpsd hvpsc $tie_left $tie_bottom $tie_right $tie_top $ring_width

# Draw the drain buses over their spans
foreach {name width clearance} $buses {
    set span [lsort -real $taps($name)]
    set bus_left($name) [expr {[lindex $span 0] - 0.3}]
    rect m3 $bus_left($name) [lindex $bus($name) 0] [expr {[lindex $span end] + 0.3}] [lindex $bus($name) 1]
}

# Take every source and every dummy terminal up to the vdda ring
proc strap_to_ring {x} {
    global strap_top ring_mid
    rect m2 [expr {$x - 0.1}] $strap_top [expr {$x + 0.1}] $ring_mid
    via 1 $x $ring_mid
}

# Take a drain up to its bus
proc strap_to_bus {x name} {
    global strap_top bus
    set mid [expr {([lindex $bus($name) 0] + [lindex $bus($name) 1]) / 2.0}]
    rect m2 [expr {$x - 0.1}] $strap_top [expr {$x + 0.1}] [expr {$mid + 0.1}]
    via 2 $x $mid
}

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
        strap_to_bus $drain $net($kind)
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
port_label vdda m1 $ring_left [expr {$ring_top - $ring_width}] \
    [expr {$ring_left + $ring_width}] $ring_top 1
port_label vss m1 $tie_left [expr {$tie_top - $ring_width}] \
    [expr {$tie_left + $ring_width}] $tie_top 2
set index 3
foreach name {iref itail i2 iok} {
    port_label $name m3 $bus_left($name) [lindex $bus($name) 0] \
        [expr {$bus_left($name) + 0.6}] [lindex $bus($name) 1] $index
    incr index
}

# Check and write
select top cell
set width [expr {$tie_right - $tie_left}]
set height [expr {$cell_top - $tie_bottom}]
puts [format "bias: %.2f x %.2f um" $width $height]
drc on
drc check
drc catchup
set errors [drc list count total]
puts "bias: Magic DRC errors: $errors"
file mkdir [file dirname $gds]
gds write $gds
puts "bias: wrote $gds"
quit -noprompt
