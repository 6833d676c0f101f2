# Sequencer testbench in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
  set work $env(SIGNOFF_DIR)
} else {
  set work [file join $root build seqtb]
}
file mkdir $work
set parameters [file join $root model params_typ.txt]
set sources [list [file join $root rtl dibor_seq.sv] [file join $root model dibor.sv] \
               [file join $root benches seqtb.sv]]

proc fail {message} {
  puts "seqtb: $message"
  exit 1
}

# Check the inputs
foreach path [linsert $sources 0 $parameters] {
  if {![file readable $path]} { fail "missing $path" }
}

# Compile the sequencer, the model and the testbench
puts "seqtb: compiling with the model's parameters from $parameters"
set image [file join $work seqtb.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -Wall -o $image -s seqtb \
              "-DSEQTB_PARAMETERS=\"$parameters\"" {*}$sources 2>@1} message]} {
  puts $message
  fail "compilation failed"
}
if {$message ne ""} { puts $message }

# Run it, echoing its lines as they come
set figures [dict create]
set finished 0
set channel [open [list | vvp -n $image 2>@1] r]
while {[gets $channel line] >= 0} {
  puts $line
  flush stdout
  if {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> name value]} {
    dict set figures $name $value
  }
  if {$line eq "seqtb: finished"} { set finished 1 }
}
if {[catch {close $channel} message]} {
  puts $message
  fail "the simulation exited with an error"
}

# Every figure must have been printed
if {!$finished} { fail "the simulation stopped before its end" }
foreach name {failures unknown_outputs} {
  if {![dict exists $figures $name]} { fail "no $name figure" }
}
