#!/usr/bin/env tclsh
# Builds and runs the loris_ctrl testbench in Icarus: tclsh tests/ctrl/run.tcl ?FOLDER?

proc fail {message} {
    puts stderr "ctrl bench: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

if {[llength $argv] > 1} {
    fail "usage: tclsh tests/ctrl/run.tcl ?FOLDER?"
} elseif {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/ctrl
}
file mkdir $folder
set folder [file normalize $folder]

set sources {rtl/loris_ctrl.sv model/loris_modulator.sv tests/ctrl/loris_ctrl_tb.sv}
set params tests/cases/model/ideal.params
foreach file [concat $sources [list $params]] {
    if {![file exists $file]} {
        fail "missing $file"
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}

# build
set image [file join $folder loris_ctrl_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    fail "the bench did not build:\n$message"
}

# run; the model's seed is fixed
set log [file join $folder loris_ctrl_tb.log]
set status [catch {exec vvp -n $image +params=[file normalize $params] +seed=1 > $log 2>@1} message]
set handle [open $log]
set text [read $handle]
close $handle
if {$status} {
    puts $text
    fail "the simulation stopped: $message"
}

foreach line [split $text \n] {
    if {[string match "FAIL *" $line] || [string match "UNKNOWN *" $line] || [string match "model *" $line]} {
        puts $line
    }
}

# figures; a missing or repeated one fails the bench
if {[string first "ctrl bench finished" $text] < 0} {
    puts $text
    fail "the simulation did not reach its end"
}
foreach name {counts checks failures unknown_outputs} {
    set values [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $text]
    if {[llength $values] != 2} {
        fail "no single figure $name in $log"
    }
    set figure($name) [lindex $values 1]
}
if {$figure(checks) == 0 || $figure(counts) == 0} {
    fail "the bench ran no checks"
}
foreach name {counts checks failures unknown_outputs} {
    puts "$name = $figure($name)"
}
