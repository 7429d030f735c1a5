# Command bench "model": characterise the blocks at this corner, then run the model's records

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $::env(SIGNOFF_DIR)
set root [file normalize [file join [file dirname [info script]] ..]]
set params $dir/model.params

# characterisation
# Three decks at a time: the planted fault on the model reruns this bench alone at the end of the
# sign-off run, where the other cores are idle. The CPU time is the same either way.
if {![info exists ::env(CHARACTERISE_JOBS)]} {
    set ::env(CHARACTERISE_JOBS) 3
}
file delete $params
if {[catch {exec tclsh $root/model/characterise.tcl $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $dir \
                 >@ stdout 2>@ stderr}]} {
    fail "the characterisation failed"
}
if {![file isfile $params]} {
    fail "the characterisation wrote no $params"
}

# parameters as figures, in readable units
set channel [open $params r]
array set gain_rows {}
while {[gets $channel line] >= 0} {
    set words [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
    if {[llength $words] == 0} {
        continue
    }
    set name [lindex $words 0]
    if {$name in {ota1_gain ota2_gain}} {
        lappend gain_rows($name) [lrange $words 1 end]
    } else {
        set value($name) [lindex $words 1]
    }
}
close $channel

array set scaled {
    ota1_offset_v {ota1_offset_mv 1e3}
    ota2_offset_v {ota2_offset_mv 1e3}
    comp_offset_v {comp_offset_mv 1e3}
    test_pos_v {test_pos_mv 1e3}
    test_neg_v {test_neg_mv 1e3}
    ota1_ugf_hz {ota1_ugf_mhz 1e-6}
    ota2_ugf_hz {ota2_ugf_mhz 1e-6}
    ota1_slew_v_per_s {ota1_slew_v_per_us 1e-6}
    ota2_slew_v_per_s {ota2_slew_v_per_us 1e-6}
    t_settle_s {t_settle_ns 1e9}
    ota1_pm_deg {ota1_pm_deg 1}
    ota2_pm_deg {ota2_pm_deg 1}
    vref_v {vref_v 1}
    a1 {a1 1}
    c2 {c2 1}
    b2 {b2 1}
    cp1_ratio {cp1_ratio 1}
    cp2_ratio {cp2_ratio 1}
}
foreach name [lsort [array names scaled]] {
    if {![info exists value($name)]} {
        fail "$params has no $name"
    }
    lassign $scaled($name) figure factor
    puts [format "%s = %.6g" $figure [expr {$value($name) * $factor}]]
}

# noise as rms or root density
foreach {name figure factor} {
    ota1_noise_white_v2_hz ota1_white_nv_rthz 1e9
    ota2_noise_white_v2_hz ota2_white_nv_rthz 1e9
    ota1_noise_flicker_v2 ota1_flicker_uv_rthz_at_1hz 1e6
    ota2_noise_flicker_v2 ota2_flicker_uv_rthz_at_1hz 1e6
    ota1_sampled_v2 ota1_sampled_uv_rms 1e6
    ota2_sampled_v2 ota2_sampled_uv_rms 1e6
    ktc1_v2 ktc1_uv_rms 1e6
    ktc2_v2 ktc2_uv_rms 1e6
} {
    if {![info exists value($name)]} {
        fail "$params has no $name"
    }
    puts [format "%s = %.6g" $figure [expr {sqrt($value($name)) * $factor}]]
}

# gain at zero output and the least over the table
foreach name {ota1_gain ota2_gain} {
    if {![info exists gain_rows($name)]} {
        fail "$params has no $name rows"
    }
    set least 1e9
    set nearest 1e9
    foreach row $gain_rows($name) {
        lassign $row vout gain
        set least [expr {min($least, $gain)}]
        if {abs($vout) < $nearest} {
            set nearest [expr {abs($vout)}]
            set zero $gain
        }
    }
    puts [format "%s_least_db = %.6g" $name $least]
    puts [format "%s_zero_db = %.6g" $name $zero]
}

# the model's records
set runner $root/model/run_records.tcl
if {![file isfile $runner]} {
    fail "the model's runner $runner is missing"
}
if {[catch {exec tclsh $runner $params $dir 2>@ stderr} output]} {
    puts $output
    fail "the model's runner failed"
}
puts $output
foreach name {sndr_db dr_db} {
    if {![regexp -line "^$name = \\S+\\s*$" $output]} {
        fail "the model's runner printed no $name"
    }
}
