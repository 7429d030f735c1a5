#!/usr/bin/env tclsh
# loop_test post step: the model's count of the same test from this run's own block characterisation

proc fail {message} {
    puts "loop_model_count: $message"
    exit 1
}

foreach name {SIGNOFF_DIR} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set dir $::env(SIGNOFF_DIR)
set root [pwd]

# transistor count of the run
if {[catch {open [file join $dir run.log]} log]} { fail "no run.log in $dir" }
set counts [regexp -all -inline -line {^count = ([0-9]+)\s*$} [read $log]]
close $log
if {[llength $counts] != 2} {
    fail "the loop run printed no single count (the transient stopped or its figures are missing)"
}
set transistor_count [lindex $counts 1]

# The run's models, options and parameters are the lines of its own deck ahead of the cells.
# A post step gets no header file, so we cut it from run.sp.
if {[catch {open [file join $dir run.sp]} deck]} { fail "no run.sp in $dir" }
set lines [split [read $deck] "\n"]
close $deck
set cut [lsearch -exact $lines ".include cells.spice"]
if {$cut < 2} { fail "run.sp has no '.include cells.spice' after its model lines" }
set header [join [lrange $lines 1 [expr {$cut - 1}]] "\n"]
foreach needed {{^\.lib } {^\.temp } {^\.param vdd=}} {
    if {![regexp -line $needed $header]} { fail "the model lines of run.sp lack '$needed'" }
}

# model_agreement is judged at the corners, so a mismatch sample's run ends with its own figures
if {[regexp -line {^\.lib\s.*_mismatch\s*$} $header]} {
    puts "loop_model_count: a mismatch sample, no model count (model_agreement is judged at the corners)"
    exit 0
}

set work [file join $dir model]
file mkdir $work
set header_file [file join $work header.spice]
set out [open $header_file w]
puts $out "* models and options of the loop run, cut from its run.sp"
puts $out $header
close $out

# characterisation and the model's count
set netlist [file join $dir cells.spice]
if {![file exists $netlist]} { fail "no cells.spice in $dir" }
# The loop run has ended, so the cores of the other runs are freeing up: three decks at a time.
set ::env(CHARACTERISE_JOBS) 3
if {[catch {exec tclsh [file join $root model characterise.tcl] $header_file $netlist $work 2>@1} text]} {
    puts $text
    fail "the characterisation failed"
}
if {[catch {exec tclsh [file join $root model run_count.tcl] [file join $work model.params] $work 2>@1} text]} {
    puts $text
    fail "the model's count failed"
}
if {![regexp -line {^model_count = ([0-9]+)\s*$} $text -> model_count]} {
    puts $text
    fail "the model printed no model_count"
}

# count_delta is the size of the difference, so that a lone max judges both signs
puts "model_count = $model_count"
puts "count_delta = [expr {abs($model_count - $transistor_count)}]"
