#!/usr/bin/env tclsh
# Fuse read path block runs

# Every row of blocks/fuse.toml at the three sign-off corners and both temperature ends, and the
# mismatch row at typical. Two runs at a time.
set out build/fuse
file mkdir $out
set failures 0

# Run the block bench
puts "fuse: running blocks/fuse.toml"
set status [catch {exec signoff sim blocks/fuse.toml fuse --corner typ,slow_cold,fast_hot \
    -j 2 --out $out/runs 2>@1} log]
set handle [open $out/fuse.log w]
puts $handle $log
close $handle

# Collect the rows
set rows [lsearch -all -inline -regexp [split $log \n] {^row }]
set summary [open $out/summary.txt w]
if {[llength $rows] == 0} {
    puts $summary "fuse: run failed, see $out/fuse.log"
    incr failures
}
foreach row $rows {
    puts $summary $row
    if {![regexp {, (met|measured) } $row]} {
        incr failures
    }
}
close $summary

# Print the summary
set handle [open $out/summary.txt]
puts [read $handle]
close $handle
puts "fuse: $failures rows missed or runs that gave no row"
exit [expr {$failures > 0}]
