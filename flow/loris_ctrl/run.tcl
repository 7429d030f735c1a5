#!/usr/bin/env tclsh
# loris_ctrl through the stock flow to a routed design: tclsh flow/loris_ctrl/run.tcl ?FOLDER?

proc fail {message} {
    puts stderr "ctrl flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

if {[llength $argv] > 1} {
    fail "usage: tclsh flow/loris_ctrl/run.tcl ?FOLDER?"
} elseif {[llength $argv] == 1} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/ctrl_flow
}
file mkdir $folder
set folder [file normalize $folder]

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the stock flow"
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}

# The flow writes only below WORK_HOME. Two threads keep it within its share of the machine.
set work [file join $folder orfs]
file delete -force $work
set log [file join $folder flow.log]
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/loris_ctrl/config.mk \
    LORIS_ROOT=$root WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$command > $log 2>@1} message]} {
    set lines [split [read_text $log] \n]
    puts [join [lrange $lines end-40 end] \n]
    fail "the flow stopped, see $log"
}

set reports [file join $work reports ihp-sg13g2 loris_ctrl base]
set logs [file join $work logs ihp-sg13g2 loris_ctrl base]

# Worst slack over both Liberty corners, after routing and extraction. The hold figure is the
# least slack of the report's min paths, which include the reset's removal check.
set finish [read_text [file join $reports 6_finish.rpt]]
if {![regexp -line {^worst slack max ([-0-9.eE+]+)$} $finish -> figure(setup_slack_ns)]} {
    fail "no worst setup slack in 6_finish.rpt"
}
set start [string first "finish report_checks -path_delay min\n" $finish]
set end [string first "finish report_checks -path_delay max\n" $finish]
if {$start < 0 || $end < $start} {
    fail "no min path section in 6_finish.rpt"
}
set slacks [regexp -all -inline -line {^\s+([-0-9.eE+]+)\s+slack \((MET|VIOLATED)\)$} \
    [string range $finish $start $end]]
if {[llength $slacks] == 0} {
    fail "no hold slack in 6_finish.rpt"
}
set figure(hold_slack_ns) [tcl::mathfunc::min {*}[lmap {line value verdict} $slacks {set value}]]

# detailed-routing violations at the router's last pass, and antenna violations after repair
set route [read_text [file join $logs 5_2_route.log]]
set passes [regexp -all -inline -line {Number of violations = ([0-9]+)\.?$} $route]
set antenna_lines [regexp -all -inline -line {ANT-0002\] Found ([0-9]+) net violations} $route]
if {[llength $passes] == 0 || [llength $antenna_lines] == 0} {
    fail "no violation count in 5_2_route.log"
}
set drc [lindex $passes end]
set antenna [lindex $antenna_lines end]
set listed [regexp -all -line {violation type} [read_text [file join $reports 5_route_drc.rpt]]]
if {$listed != $drc} {
    fail "5_route_drc.rpt lists $listed violations and 5_2_route.log counts $drc"
}
set figure(route_violations) [expr {$drc + $antenna}]
if {![file exists [file join $work results ihp-sg13g2 loris_ctrl base 6_final.odb]]} {
    fail "no routed design 6_final.odb"
}

puts "route_drc = $drc"
puts "route_antennas = $antenna"
foreach name {setup_slack_ns hold_slack_ns route_violations} {
    puts "$name = $figure($name)"
}
