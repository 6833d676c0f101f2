#!/usr/bin/env tclsh
# Always-on monitor block benches

# Each bench runs at the three sign-off corners at -40 C and 85 C, then on 20 fixed-seed mismatch
# samples at typical. Every printed figure goes to build/aon/summary.txt.
set benches {aon_trip aon_codes aon_step}
if {[llength $argv] > 0} {
    set benches $argv
}
set runs [list corners {--corner typ,slow_cold,fast_hot --at temp=-40,85 --samples 0} \
    samples {--corner typ --samples 20}]

set out build/aon
file mkdir $out
set summary [open $out/summary.txt w]
set failures 0

# Run every bench at the corners and on the samples
foreach bench $benches {
    foreach {label options} $runs {
        puts "aon: $bench, $label"
        set folder $out/$bench.$label
        set started [clock seconds]
        set status [catch {exec signoff sim aon/aon.toml $bench {*}$options -j 2 --out $folder 2>@1} log]
        set seconds [expr {[clock seconds] - $started}]
        set handle [open $folder.log w]
        puts $handle $log
        close $handle
        set lines [lsearch -all -inline -regexp [split $log \n] "^$bench "]
        if {$status != 0 || [llength $lines] == 0} {
            puts $summary "$bench $label: run failed, see $folder.log"
            incr failures
            continue
        }
        foreach line $lines {
            puts $summary "$bench $label: $line"
            if {[regexp {: the measure|ngspice: Error|failed|aborted} $line]} {
                incr failures
            }
        }
        puts $summary "$bench $label: $seconds s of wall time"
    }
}
close $summary

# Print the summary
set handle [open $out/summary.txt]
puts [read $handle]
close $handle
puts "aon: $failures runs failed"
if {$failures > 0} {
    exit 1
}
