#!/usr/bin/env tclsh
# Block benches at the crossings

# Each point is a corner of crossings/crossings.toml and a temperature. The sign-off corners cover
# slow and cold at 3.0 V; the others cross fast MOS with a low supply, and each MOS corner with the
# opposite corner of the resistors and capacitors.
set points {
    {slow_cold -40}
    {fast_hot_low 85}
    {slow_bcs -40}
    {slow_bcs 85}
    {fast_wcs -40}
    {fast_wcs 85}
}
set benches {startup ibias loops burst compdelay tapsettle outdelay lshift ready powerdown step}
if {[llength $argv] > 0} {
    set benches $argv
}

set out build/crossings
file mkdir $out
set summary [open $out/summary.txt w]
set failures 0

# Run every bench at every point
foreach bench $benches {
    foreach point $points {
        lassign $point corner temp
        set folder $out/$bench.$corner.$temp
        puts "crossings: $bench at $corner, $temp C"
        set status [catch {exec signoff sim crossings/crossings.toml $bench --corner $corner \
            --at temp=$temp --samples 0 -j 2 --out $folder 2>@1} log]
        set handle [open $folder.log w]
        puts $handle $log
        close $handle
        set rows [lsearch -all -inline -regexp [split $log \n] {^row }]
        if {$status || [llength $rows] == 0} {
            puts $summary "$bench $corner $temp: run failed, see $folder.log"
            incr failures
            continue
        }
        foreach row $rows {
            puts $summary "$bench $corner $temp: $row"
            if {![regexp {, met } $row]} {
                incr failures
            }
        }
    }
}
close $summary

# Print the summary
set handle [open $out/summary.txt]
puts [read $handle]
close $handle
puts "crossings: $failures rows missed or runs failed"
