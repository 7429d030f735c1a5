# Compiling and running the model, shared by the runners

set model_dir [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc check_arguments {usage} {
    if {$::argc < 2 || $::argc > 3} { fail "usage: $usage" }
    lassign $::argv params dir seed
    if {$seed eq ""} { set seed 1 }
    if {![string is integer -strict $seed] || $seed < 0} { fail "seed '$seed' is not a whole number" }
    if {![file isfile $params]} { fail "no parameter file $params" }
    return [list [file normalize $params] [file normalize $dir] $seed]
}

# Runs a command with its output into a log; any exit but 0 fails
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        set text [expr {[file exists $log] ? [string trimright [read_file $log]] : $message}]
        fail "[file tail [lindex $args 0]] failed ([lrange $code 0 2]), see $log:\n$text"
    }
    return [read_file $log]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc compile_model {dir} {
    file mkdir $dir
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "missing tool: $tool" }
    }
    set sources [list $::model_dir/loris_modulator.sv $::model_dir/loris_record.sv]
    run_logged $dir/compile.log iverilog -g2012 -o $dir/loris_record.vvp {*}$sources
}

proc run_model {dir name params seed args} {
    set log [run_logged $dir/$name.log vvp -n $dir/loris_record.vvp +params=$params +seed=$seed {*}$args]
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*} $log line]} { fail "$name: $line" }
    return $log
}

# The one value of "NAME = VALUE" in a log
proc figure {text name log} {
    set values [regexp -all -inline -line "^$name = (\[^ \t\]+)\$" $text]
    if {[llength $values] != 2} { fail "no single '$name = ...' line in $log" }
    set value [lindex $values 1]
    if {![string is double -strict $value]} { fail "$name = $value in $log is not a number" }
    return $value
}

proc python_exe {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { return $::env(PYTHON_EXE) }
    return python3
}
