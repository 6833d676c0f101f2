#!/usr/bin/env tclsh
# Reference mismatch run

# Sample k of `signoff sim --samples 2 --seed s` runs with seed 10000 s + k, and --samples 1 is
# refused, so the samples come in pairs: one call for each pair, with the same pair then
# repeated on the trimmed trip bench.

fconfigure stdout -buffering line
set pairs 100
set worst_count 5
set block_only 0
set jobs 2
set out build/mismatch
foreach argument $argv {
    switch -glob -- $argument {
        --pairs=* { set pairs [string range $argument 8 end] }
        --block-only { set block_only 1 }
        --jobs=* { set jobs [string range $argument 7 end] }
        default { puts stderr "mismatch: unknown argument $argument"; exit 2 }
    }
}
set config signoff/dibor.toml
set trip_gain 1.08
set vref_factor [expr {43.0 / 12.0}]

proc fail {message} {
    puts stderr "mismatch: FAIL: $message"
    exit 1
}

# Read every figure a run printed
proc read_figures {log} {
    if {![file exists $log]} { fail "missing $log" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

proc statistics {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ($count - 1))}] \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Run the block bench on every pair of seeds, a few pairs at a time
file mkdir $out/refmc
puts "mismatch: block bench, $pairs seed pairs, $jobs at a time"
set command "signoff sim $config refmc --corner typ --samples 2 --seed PAIR -j 2\
    --out $out/refmc/pair_PAIR > $out/refmc/pair_PAIR.log 2>&1; echo mismatch: seed pair PAIR done"
exec seq 1 $pairs | xargs -P $jobs -I PAIR sh -c $command >@ stdout

# Read every sample; a missed row is no reason to stop, but a missing figure is
set rows {}
for {set pair 1} {$pair <= $pairs} {incr pair} {
    set folder $out/refmc/pair_$pair
    foreach index {1 2} {
        set seed [expr {$pair * 10000 + $index}]
        set figures [read_figures $folder/spec/refmc/typ_sample_$seed/run.log]
        foreach name {settle_us vref_cold_v vref_typ_v vref_hot_v itail_cold_ua itail_typ_ua itail_hot_ua} {
            if {![dict exists $figures $name]} { fail "seed $seed printed no $name" }
        }
        dict with figures {
            foreach current [list $itail_cold_ua $itail_typ_ua $itail_hot_ua] {
                if {$current < 5} { fail "seed $seed has a tail current of $current uA, a core left off" }
            }
            set cold_mv [expr {1e3 * $trip_gain * ($vref_cold_v - $vref_typ_v) / $vref_typ_v}]
            set hot_mv [expr {1e3 * $trip_gain * ($vref_hot_v - $vref_typ_v) / $vref_typ_v}]
            lappend rows [list $seed $pair $vref_typ_v $cold_mv $hot_mv $settle_us \
                $itail_cold_ua $itail_typ_ua $itail_hot_ua]
        }
    }
}

# Summarise vref, trip drift, start-up and tail current
set table [open $out/samples.csv w]
puts $table "seed,pair,vref_v,drift_cold_mv,drift_hot_mv,settle_us,itail_cold_ua,itail_typ_ua,itail_hot_ua"
foreach row $rows { puts $table [join $row ,] }
close $table

set column 2
foreach name {vref_v drift_cold_mv drift_hot_mv settle_us itail_cold_ua itail_typ_ua itail_hot_ua} {
    set values {}
    foreach row $rows { lappend values [lindex $row $column] }
    lassign [statistics $values] mean sigma least greatest
    puts [format "mismatch: %-14s mean %9.4f  sigma %8.4f  least %9.4f  greatest %9.4f" \
        $name $mean $sigma $least $greatest]
    if {$name eq "vref_v"} {
        puts [format "mismatch: release level vref x 43/12, 3 sigma %.1f mV about %.3f V" \
            [expr {3e3 * $sigma * $vref_factor}] [expr {$mean * $vref_factor}]]
    }
    incr column
}

# Rank the samples by their larger drift
set ranked [lsort -real -decreasing -command {apply {{a b} {
    set wa [expr {max(abs([lindex $a 3]), abs([lindex $a 4]))}]
    set wb [expr {max(abs([lindex $b 3]), abs([lindex $b 4]))}]
    expr {$wa < $wb ? -1 : ($wa > $wb ? 1 : 0)}
}}} $rows]
set misses 0
foreach row $rows {
    lassign $row seed pair vref cold hot settle
    if {abs($cold) > 20 || abs($hot) > 20 || $settle > 10} {
        puts "mismatch: MISS seed $seed: drift $cold / $hot mV, start-up $settle us"
        incr misses
    }
}
set worst [lrange $ranked 0 [expr {$worst_count - 1}]]
foreach row $worst {
    puts [format "mismatch: worst seed %d (pair %d): drift %.2f mV cold, %.2f mV hot" \
        [lindex $row 0] [lindex $row 1] [lindex $row 3] [lindex $row 4]]
}
puts "mismatch: $misses of [llength $rows] samples outside 20 mV of drift or 10 us of start-up"

if {$block_only} { exit [expr {$misses > 0}] }

# Run the trimmed trip bench on the pairs that hold the worst seeds
set done {}
foreach row $worst {
    lassign $row seed pair vref cold hot
    if {$pair in $done} { continue }
    lappend done $pair
    set end [expr {abs($cold) > abs($hot) ? -40 : 85}]
    set folder $out/trip/pair_$pair
    puts "mismatch: trimmed trip bench, seed pair $pair at 27 C and $end C"
    catch {exec signoff sim $config trip --corner typ --samples 2 --seed $pair \
        --at temp=27,$end -j 2 --out $folder >& $folder.log}
    foreach temperature [list 27.0 $end.0] {
        set log $folder/spec/trip/typ_temp_${temperature}_sample_$seed/command.log
        set figures [read_figures $log]
        if {![dict exists $figures falling_v]} { fail "seed $seed printed no falling_v at $temperature C" }
        puts "mismatch: seed $seed at $temperature C: falling trip [dict get $figures falling_v] V"
    }
}
exit [expr {$misses > 0}]
