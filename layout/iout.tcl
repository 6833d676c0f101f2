# Output transistor

set cell iout
set gds build/gds/$cell.gds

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

source [file join [file dirname [info script]] draw.tcl]

load $cell
drc off
box values 0 0 0 0

# Place the transistor
getcell $unit child 0 0 parent 0um 0um
identify xmo
puts "iout: placed $unit"

# Ring outlines, inside out
set tie_x [expr {$half_diff + $device_gap}]
set tie_y [expr {$poly_half + $device_gap}]
set tie_outer_x [expr {$tie_x + $ring_width}]
set tie_outer_y [expr {$tie_y + $ring_width}]
set well_x [expr {$tie_outer_x + $well_gap}]
set well_y [expr {$tie_outer_y + $well_gap}]
set guard_x [expr {$well_x + $well_surround}]
set guard_y [expr {$well_y + $well_surround}]
set guard_outer_x [expr {$guard_x + $ring_width}]
set guard_outer_y [expr {$guard_y + $ring_width}]
set edge_x [expr {$guard_outer_x + $well_surround}]
set edge_y [expr {$guard_outer_y + $well_surround}]

# Draw the vss ring around the transistor
tap_ring hvpsd hvpsc -$tie_outer_x -$tie_outer_y $tie_outer_x $tie_outer_y $ring_width

# Draw the vdda guard ring in its own well
rect nwell -$edge_x -$edge_y $edge_x -$well_y
rect nwell -$edge_x $well_y $edge_x $edge_y
rect nwell -$edge_x -$edge_y -$well_x $edge_y
rect nwell $well_x -$edge_y $edge_x $edge_y
tap_ring hvnsd hvnsc -$guard_outer_x -$guard_outer_y $guard_outer_x $guard_outer_y $ring_width

# Tie the source to the vss ring
rect m1 $source_metal_left -0.5 $tie_x 0.3

# Take the gate up and the drain down to the cell edge
rect m2 -0.15 [expr {$gate_metal_top - 0.1}] 0.15 $edge_y
rect m2 [expr {-$strap_x - 0.1}] -$edge_y [expr {-$strap_x + 0.1}] [expr {$strap_bottom + 0.1}]

# Label the ports in schematic order
port_label vdda m1 -$guard_outer_x [expr {$guard_outer_y - $ring_width}] \
    [expr {-$guard_outer_x + $ring_width}] $guard_outer_y 1
port_label vss m1 -$tie_outer_x [expr {$tie_outer_y - $ring_width}] \
    [expr {-$tie_outer_x + $ring_width}] $tie_outer_y 2
port_label vzt m2 -0.15 [expr {$edge_y - 0.4}] 0.15 $edge_y 3
port_label iref m2 [expr {-$strap_x - 0.1}] -$edge_y [expr {-$strap_x + 0.1}] \
    [expr {-$edge_y + 0.4}] 4

# Check and write
select top cell
puts [format "iout: %.2f x %.2f um" [expr {2 * $edge_x}] [expr {2 * $edge_y}]]
drc on
drc check
drc catchup
puts "iout: Magic DRC errors: [drc list count total]"
file mkdir [file dirname $gds]
gds write $gds
puts "iout: wrote $gds"
quit -noprompt
