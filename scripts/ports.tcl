# Shared netlist helpers of the cell generators

# Return the .subckt line of CELL and its continuation lines of tap ports t0..t(COUNT-1), twelve a line
proc tap_header {cell supply count} {
    set ports {}
    for {set k 0} {$k < $count} {incr k} { lappend ports t$k }
    set lines [list ".subckt $cell $supply vss"]
    for {set first 0} {$first < $count} {incr first 12} {
        lappend lines "+ [join [lrange $ports $first [expr {$first + 11}]] { }]"
    }
    return $lines
}
