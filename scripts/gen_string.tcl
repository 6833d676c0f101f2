#!/usr/bin/env tclsh
# Core-rail tap string generator
#
# Usage: tclsh scripts/gen_string.tcl ?options? ?VREF? ?RTOT_OHM? > cells/string.sp
# Options: -cell NAME (string), -rail NET (vddc), -step V (0.01), -trip V (1.08, the falling
# trip of the mid code 16) and -taps N (35).
# The falling trip of tap k is trip + step (k - 16) V for k = 0 to taps - 1, and a tap trips
# when rail x Rbelow(k) / Rtot equals vref, so Rbelow(k) = Rtot x vref / trip(k).

source [file join [file dirname [info script]] ports.tcl]

set vref 0.76
set rtot 130e3
set cell string
set rail vddc
set step 0.01
set mid_trip 1.08
set tap_count 35

# Read the options, then the positional arguments
set positional {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -cell - -rail - -step - -trip - -taps {
            if {[llength $argv] == 0} {
                puts stderr "gen_string: option $word needs a value"
                exit 1
            }
            set argv [lassign $argv value]
            switch -- $word {
                -cell { set cell $value }
                -rail { set rail $value }
                -step { set step $value }
                -trip { set mid_trip $value }
                -taps { set tap_count $value }
            }
        }
        default {
            if {[string match -* $word] && ![string is double -strict $word]} {
                puts stderr "gen_string: unknown option $word"
                exit 1
            }
            lappend positional $word
        }
    }
}
if {[llength $positional] > 2} {
    puts stderr "gen_string: at most two positional arguments, VREF and RTOT_OHM"
    exit 1
}
if {[llength $positional] > 0} { set vref [lindex $positional 0] }
if {[llength $positional] > 1} { set rtot [lindex $positional 1] }

# Kit rhigh figures at typical
set sheet 1360.0
set width_loss 0.08
set head_spec 160.0
set width 1.0
set min_length 0.96
set max_length 20.0
set grid 0.005

proc trip {k} {
    global mid_trip step
    expr {$mid_trip + $step * ($k - 16)}
}

# Return the body length in um of one rhigh piece of the given resistance
proc piece_length {ohms} {
    global sheet width_loss head_spec width grid
    set body [expr {$ohms - $head_spec / $width}]
    set length [expr {$body * ($width - $width_loss) / $sheet}]
    return [expr {round($length / $grid) * $grid}]
}

# Return the resistance of one piece as the kit models it
proc piece_ohms {length} {
    global sheet width_loss head_spec width
    expr {$sheet * $length / ($width - $width_loss) + $head_spec / $width}
}

# Check the arguments
if {![string is double -strict $vref] || $vref <= 0.3 || $vref >= 0.90} {
    puts stderr "gen_string: vref must lie between 0.3 and 0.9 V, got '$vref'"
    exit 1
}
if {![string is double -strict $rtot] || $rtot < 50e3 || $rtot > 1e6} {
    puts stderr "gen_string: total resistance must lie between 50k and 1M, got '$rtot'"
    exit 1
}
if {![string is double -strict $step] || $step <= 0.001 || $step > 0.1} {
    puts stderr "gen_string: step must lie above 1 mV and at most 100 mV, got '$step'"
    exit 1
}
if {![string is double -strict $mid_trip] || $mid_trip <= 0.5 || $mid_trip > 5.0} {
    puts stderr "gen_string: mid-code trip must lie above 0.5 V and at most 5 V, got '$mid_trip'"
    exit 1
}
if {![string is integer -strict $tap_count] || $tap_count < 33 || $tap_count > 40} {
    puts stderr "gen_string: tap count must lie between 33 and 40, got '$tap_count'"
    exit 1
}
if {![regexp {^[a-z][a-z0-9_]*$} $cell] || ![regexp {^[a-z][a-z0-9_]*$} $rail]} {
    puts stderr "gen_string: cell and rail must be plain lower-case names, got '$cell' and '$rail'"
    exit 1
}
if {$vref >= [trip 0]} {
    puts stderr "gen_string: the lowest trip [trip 0] V must lie above vref"
    exit 1
}

# Work out the resistance below every tap
for {set k 0} {$k < $tap_count} {incr k} {
    set below($k) [expr {$rtot * $vref / [trip $k]}]
}
set last [expr {$tap_count - 1}]

# Split a segment into equal pieces no longer than max_length, and emit them
set lines {}
set built 0.0
proc emit_segment {name from to ohms} {
    global lines built max_length min_length
    set count 1
    while {[piece_length [expr {$ohms / $count}]] > $max_length} { incr count }
    set length [piece_length [expr {$ohms / $count}]]
    if {$length < $min_length} {
        puts stderr "gen_string: segment $name needs [format %.3f $length] um, below the $min_length um minimum"
        exit 1
    }
    set node $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "${name}_$i"}]
        set label [expr {$count == 1 ? $name : "${name}$i"}]
        lappend lines "xr$label $node $next vss rhigh w=1u l=[format %.3f $length]u"
        set built [expr {$built + [piece_ohms $length]}]
        set node $next
    }
}

# Emit a step as the fewest equal pieces in parallel that each reach the minimum length
proc emit_step {name from to ohms} {
    global lines built min_length
    set count 1
    while {[piece_length [expr {$count * $ohms}]] < $min_length} { incr count }
    if {$count > 6} {
        puts stderr "gen_string: step $name needs $count pieces in parallel, raise the total resistance"
        exit 1
    }
    set length [piece_length [expr {$count * $ohms}]]
    foreach side [lrange {a b c d e f} 0 [expr {$count - 1}]] {
        lappend lines "xr$name$side $from $to vss rhigh w=1u l=[format %.3f $length]u"
    }
    set built [expr {$built + [piece_ohms $length] / $count}]
}

# Write the title and header
if {$rail eq "vddc"} {
    puts "* Core-rail tap string for vref [format %.3f $vref] V, generated by scripts/gen_string.tcl"
} else {
    puts "* Tap string on $rail for vref [format %.3f $vref] V, generated by scripts/gen_string.tcl"
    puts "* -cell $cell -rail $rail -step $step -trip $mid_trip -taps $tap_count $vref $rtot"
}
puts ""
foreach line [tap_header $cell $rail $tap_count] { puts $line }
puts ""
puts "* Every piece is 1 um wide, so that segment ratios track over process and temperature, and"
puts "* the string keeps a quarter of the capacitance that 2 um pieces of the same resistance have."
puts ""

# Emit the top segment
set lines {}
emit_segment top $rail t0 [expr {$rtot - $below(0)}]
puts "* $rail to t0, trip [format %.[expr {$step < 0.01 ? 3 : 2}]f [trip 0]] V"
puts [join $lines "\n"]
puts ""

# Emit the steps of 10 mV
set lines {}
for {set k 0} {$k < $last} {incr k} {
    emit_step step$k t$k t[expr {$k + 1}] [expr {$below($k) - $below([expr {$k + 1}])}]
}
puts "* t(k) to t(k+1), [format %g [expr {$step * 1000}]] mV of falling trip each. Pieces in parallel keep the short"
puts "* steps above the minimum length with the least area, which loads the taps."
puts [join $lines "\n"]
puts ""

# Emit the bottom segment
set lines {}
emit_segment bottom t$last vss $below($last)
puts "* t$last to vss"
puts [join $lines "\n"]
puts ""
puts ".ends $cell"

# Report the design figures
set level [expr {$rail eq "vddc" ? 1.2 : 3.3}]
puts stderr [format "gen_string: vref %.3f V, Rtot %.1f kohm as built, %.2f uA at %.1f V" \
    $vref [expr {$built / 1e3}] [expr {$level / $built * 1e6}] $level]
