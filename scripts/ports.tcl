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

# Set the caller's variables from -name value options; NAMES maps each option to its variable.
# Return the remaining positional words, and exit on an unknown option or a missing value.
proc read_options {tool names arguments} {
    set positional {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {[dict exists $names $word]} {
            if {[llength $arguments] == 0} {
                puts stderr "$tool: option $word needs a value"
                exit 1
            }
            set arguments [lassign $arguments value]
            upvar 1 [dict get $names $word] variable
            set variable $value
        } elseif {[string match -* $word] && ![string is double -strict $word]} {
            puts stderr "$tool: unknown option $word"
            exit 1
        } else {
            lappend positional $word
        }
    }
    return $positional
}
