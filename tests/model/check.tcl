#!/usr/bin/env tclsh
# Model tests

# Runs the model's known-answer test and the step figures of the model bench on the cases in
# tests/cases/model, and checks that the model refuses a garbled or incomplete parameter file.
# Run from the project's root after make model.

set root [pwd]
set work [file join $root build model tests]
set failures 0

proc fail {message} {
    global failures
    puts "check: FAIL $message"
    incr failures
}

# Run a compiled bench in a folder of its own with a case as its parameter file
proc run_case {bench case args} {
    global root work
    set folder [file join $work $bench.$case]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root tests cases model $case.txt] [file join $folder model_params.txt]
    set status [catch {exec sh -c "cd $folder && vvp -n [file join $root build model $bench.vvp] $args 2>&1"} output]
    return [list $status $output]
}

# Read "name = number" from an output, or an empty string
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return {}
}

# known answers of the model
puts "check: model_tb on known.txt"
if {[catch {exec vvp -n [file join $root build model model_tb.vvp] 2>@1} output]} {
    fail "model_tb: $output"
} elseif {![regexp -line {^model_tb: PASS$} $output]} {
    fail "model_tb gave no PASS"
} else {
    puts "check: model_tb passed"
}

# step figures, with the largest and least steps in both orders
foreach {case least largest} {
    known 10.0 10.0
    steps_up 2.0 25.0
    steps_down 2.0 25.0
    nonmonotonic -10.0 10.0
} {
    lassign [run_case model_codes $case] status output
    set got_least [figure $output least_step_mv]
    set got_largest [figure $output largest_step_mv]
    if {$status || $got_least eq {} || $got_largest eq {}} {
        fail "$case: no step figures: $output"
    } elseif {abs($got_least - $least) > 0.01 || abs($got_largest - $largest) > 0.01} {
        fail "$case: steps $got_least and $got_largest mV, expected $least and $largest"
    } else {
        puts "check: $case gave steps $got_least and $got_largest mV"
    }
}

# trim search and falling trip: 24 ns of delay on a 5 mV/us ramp read 0.12 mV low
foreach {case code trip} {
    known 16 1.07988
    steps_down 17 1.08188
} {
    set folder [file join $work model_trip.$case]
    file delete -force $folder
    file mkdir $folder
    foreach name {model_params.txt model_params_trim.txt} {
        file copy [file join $root tests cases model $case.txt] [file join $folder $name]
    }
    set status [catch {exec sh -c "cd $folder && vvp -n [file join $root build model model_trip.vvp] +vdda=3.3 2>&1"} output]
    set got_code [figure $output model_code]
    set got_trip [figure $output model_trip_v]
    if {$status || $got_code eq {} || $got_trip eq {}} {
        fail "$case: no trim or trip: $output"
    } elseif {$got_code != $code || abs($got_trip - $trip) > 0.00002} {
        fail "$case: code $got_code and trip $got_trip V, expected $code and $trip"
    } else {
        puts "check: $case trimmed to code $got_code with a falling trip of $got_trip V"
    }
}
if {![catch {exec sh -c "cd $folder && vvp -n [file join $root build model model_trip.vvp] 2>&1"} output]} {
    fail "model_trip ran without the always-on level"
} else {
    puts "check: model_trip refused a run without the always-on level"
}

# refused parameter files
foreach case {missing garbled} {
    lassign [run_case model_codes $case] status output
    if {!$status || ![regexp {FATAL} $output] || [figure $output least_step_mv] ne {}} {
        fail "$case: the model did not refuse it"
    } else {
        puts "check: $case refused: [lindex [split [string trim $output] \n] 0]"
    }
}
set folder [file join $work model_codes.absent]
file delete -force $folder
file mkdir $folder
if {![catch {exec sh -c "cd $folder && vvp -n [file join $root build model model_codes.vvp] 2>&1"} output] \
        || ![regexp {cannot open parameter file} $output]} {
    fail "absent: the model ran without a parameter file"
} else {
    puts "check: an absent parameter file refused"
}

if {$failures} {
    puts "check: $failures failures"
    exit 1
}
puts "check: PASS"
