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

# A run that fails while it searches its die's code marks the die failed and frees its lock first.
set searching {}
proc fail {message} {
    global searching dir
    if {$searching ne {}} {
        set out [open [file join $searching failed] w]
        puts -nonewline $out $dir
        close $out
        file delete -force [file join $searching lock]
    }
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
# A transient that stops with "timestep too small" is run again at the kit's default, tighter Newton
# tolerances (abstol 1 pA, vntol 1 uV), then with KLU's relative pivot threshold raised to 0.1, then
# with ngspice's Sparse 1.3 solver. Every run is logged, and a fourth stop fails the bench. The stops
# come where a long step lands inside a fast logic edge (the output stage at a trip, the tap
# selector's logic waking up), mostly at -40 C, and name the always-on rail node. The bodies cap the
# step at 250 ns, which removes most of them (see the design failures).
set stopped {Timestep too small}
set reruns [list tight ".option abstol=1e-12 vntol=1e-6" pivot ".option pivrel=0.1" sparse ".option sparse"]
proc simulate {name lines} {
    global stopped reruns
    set log [run_deck $name $name $lines]
    foreach {label option} $reruns {
        if {![regexp $stopped $log]} { break }
        puts "trimmed: $name stopped with timestep too small; rerun as ${name}_$label"
        if {$name eq "trim"} { file delete -force trim_code.inc }
        set log [run_deck $name ${name}_$label [linsert $lines 0 $option]]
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

# The trim code of one die
# The search runs at 27 C with rails of its own, so its code depends only on the corner's models, the
# mismatch seed and the circuit, not on the run's temperature or parameters. The first run of a die
# searches and leaves the code in a folder that the runs of one bench in one signoff invocation share;
# every other run of that die in the bench (other temperatures and parameters) reads the same code, as
# a trimmed part would. Benches share no codes.
# The key hashes the header without its title, temperature and parameter lines, the netlist, the
# search's bench files and the compiled search.
package require md5
proc die_key {} {
    global root header netlist
    set text {}
    set file [open $header]
    foreach line [split [read $file] \n] {
        if {![regexp {^\s*(\*|\.temp\s|\.param\s)} $line]} {
            append text $line \n
        }
    }
    close $file
    foreach path [list $netlist [file join $root benches trim.cir] [file join $root benches macro.inc] \
                      [file join $root benches drivers.inc] [file join $root cells dibor.sp] trim_search.vvp] {
        set file [open $path rb]
        append text [read $file]
        close $file
    }
    return [string tolower [md5::md5 -hex $text]]
}

# Search the code in this run's folder; the caller turns it into a shared one
proc search_here {} {
    global root
    file delete -force trim_code.inc
    simulate trim [list ".include [file join $root benches trim.cir]"]
    if {![file exists trim_code.inc]} {
        fail "the trim search wrote no code"
    }
}

# Return the code of this run's die, searching it if no other run has
# A run that finds the die's lock waits for the code, polling once a second up to a fixed count; a
# lock whose process has ended is taken over, and a search that failed fails every run of the die.
proc die_code {} {
    global dir searching
    set shared [file join [file dirname $dir] trimcodes [die_key]]
    file mkdir $shared
    set code [file join $shared trim_code.inc]
    set lock [file join $shared lock]
    set failed [file join $shared failed]
    for {set poll 0} {$poll < 3600} {incr poll} {
        if {[file exists $code]} {
            puts "trimmed: code of this die read from [file join $shared trim_code.inc], searched in [read_file [file join $shared searched_in]]"
            file copy -force $code trim_code.inc
            return
        }
        if {[file exists $failed]} {
            fail "the trim search of this die failed in [read_file $failed]"
        }
        if {![catch {open $lock {WRONLY CREAT EXCL}} handle]} {
            puts $handle [pid]
            close $handle
            set searching $shared
            search_here
            set searching {}
            set out [open [file join $shared searched_in] w]
            puts -nonewline $out $dir
            close $out
            file copy -force trim_code.inc $code.part
            file rename -force $code.part $code
            file delete -force $lock
            puts "trimmed: code of this die searched here and kept in $shared"
            return
        }
        if {![catch {read_file $lock} holder] && [string is integer -strict $holder] \
                && [catch {exec kill -0 $holder}]} {
            puts "trimmed: the search holding $lock (process $holder) has ended; taking it over"
            file delete -force $lock
            continue
        }
        after 1000
    }
    fail "no trim code for this die after 3600 polls of $shared"
}

proc read_file {path} {
    set file [open $path]
    set text [string trim [read $file]]
    close $file
    return $text
}

# Run the trim search, or read the die's code
set lines {}
if {$search} {
    die_code
    set text [read_file trim_code.inc]
    if {![regexp {^\.param trimcode = ([0-9]+)$} $text -> code] || $code > 31} {
        fail "unreadable trim code: $text"
    }
    puts "trimmed: code $code"
    lappend lines ".include [file join $dir trim_code.inc]"
}

# Run the bench
lappend lines ".include [file join $root benches $body.cir]"
puts [simulate $body $lines]
