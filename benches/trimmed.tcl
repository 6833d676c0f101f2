#!/usr/bin/env tclsh
# Trimmed bench runner

# A bench that needs a trimmed code runs in two simulations: the trim search at the production
# condition, then the bench itself with the code that the search wrote. Usage:
#   tclsh benches/trimmed.tcl BODY [--no-trim]
# BODY names benches/BODY.cir. With --no-trim the bench runs alone.

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

proc fail {message} {
    puts stderr "trimmed: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: trimmed.tcl BODY \[--no-trim\]"
}
set body [lindex $argv 0]
set search [expr {[llength $argv] == 1}]
if {!$search && [lindex $argv 1] ne "--no-trim"} {
    fail "unknown option [lindex $argv 1]"
}
if {![file exists [file join $root benches $body.cir]]} {
    fail "no bench body benches/$body.cir"
}

# Write a deck around bench lines and run it
# A transient that stops with "timestep too small" at the project's tolerances is run once more at the
# kit's default Newton tolerances (abstol 1 pA, vntol 1 uV), which are tighter; both runs are logged,
# and a second stop fails the bench. See the design failures for why the project's tolerances differ.
set stopped {Timestep too small}
proc simulate {name lines} {
    global stopped
    set log [run_deck $name $name $lines]
    if {[regexp $stopped $log]} {
        puts "trimmed: $name stopped with timestep too small; rerun at the kit's default tolerances"
        if {$name eq "trim"} { file delete -force trim_code.inc }
        set log [run_deck $name ${name}_retry [linsert $lines 0 ".option abstol=1e-12 vntol=1e-6"]]
    }
    check_log $name $log
    return $log
}

# Write one deck and run it; return its log
proc run_deck {name file lines} {
    global dir header netlist stdcells stopped
    set deck [file join $dir $file.sp]
    set out [open $deck w]
    puts $out "* DIBOR $name"
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".include $stdcells"
    foreach line $lines {
        puts $out $line
    }
    puts $out ".end"
    close $out
    puts "trimmed: running $file"
    set started [clock milliseconds]
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "trimmed: $file ran for [format %.1f $seconds] s"
    set handle [open [file join $dir $file.log] w]
    puts $handle $log
    close $handle
    if {$status && ![regexp $stopped $log]} {
        fail "$file: ngspice failed, see $file.log"
    }
    return $log
}

# Fail on any error line of a log
proc check_log {name log} {
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|failed!} $line]} {
            fail "$name: $line"
        }
    }
}

cd $dir

# Copy the compiled logic for d_cosim: the trim search and the sequencer
if {![file exists [file join $root build rtl trim_search.vvp]]} {
    fail "build/rtl/trim_search.vvp is missing; run make rtl"
}
foreach vvp [glob -nocomplain [file join $root build rtl *.vvp]] {
    file copy -force $vvp [file tail $vvp]
}

# Run the trim search
set lines {}
if {$search} {
    file delete -force trim_code.inc
    simulate trim [list ".include [file join $root benches trim.cir]"]
    if {![file exists trim_code.inc]} {
        fail "the trim search wrote no code"
    }
    set file [open trim_code.inc]
    set text [string trim [read $file]]
    close $file
    if {![regexp {^\.param trimcode = ([0-9]+)$} $text -> code] || $code > 31} {
        fail "unreadable trim code: $text"
    }
    puts "trimmed: code $code"
    lappend lines ".include [file join $dir trim_code.inc]"
}

# Run the bench
lappend lines ".include [file join $root benches $body.cir]"
puts [simulate $body $lines]
