#!/usr/bin/env tclsh
# Block benches at the crossings

# The corners of crossings/crossings.toml cross fast MOS with a low supply, and each MOS corner with
# the opposite corner of the resistors and capacitors; slow_cold is the sign-off corner that is slow
# and cold at 3.0 V. Each bench runs at every one of them, at -40 C and at 85 C.
set corners slow_cold,fast_hot_low,slow_bcs,fast_wcs
set benches {startup ibias loops burst compdelay tapsettle outdelay lshift ready ready_slow}
if {[llength $argv] > 0} {
    set benches $argv
}

set out build/crossings
file mkdir $out
set summary [open $out/summary.txt w]
set failures 0

# Run every bench at every crossing
foreach bench $benches {
    puts "crossings: $bench"
    set folder $out/$bench
    set status [catch {exec signoff sim crossings/crossings.toml $bench --corner $corners \
        --at temp=-40,85 --samples 0 -j 8 --out $folder 2>@1} log]
    set handle [open $folder.log w]
    puts $handle $log
    close $handle
    set rows [lsearch -all -inline -regexp [split $log \n] {^row }]
    if {[llength $rows] == 0} {
        puts $summary "$bench: run failed, see $folder.log"
        incr failures
        continue
    }
    foreach row $rows {
        puts $summary "$bench: $row"
        if {![regexp {, met } $row]} {
            incr failures
        }
    }
}
close $summary

# Print the summary
set handle [open $out/summary.txt]
puts [read $handle]
close $handle
puts "crossings: $failures rows missed or benches that gave no row"
