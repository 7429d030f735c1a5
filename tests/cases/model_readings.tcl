# Readings of model/readings.tcl on made-up logs of known answer, and on broken ones
#
# usage: tclsh tests/cases/model_readings.tcl          (every case)
#        tclsh tests/cases/model_readings.tcl CASE     (one broken case, which must exit 1)

proc fail {message} {
    puts stderr "readings: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source $root/model/readings.tcl

# made-up logs

proc noise_log {white flicker} {
    set log ""
    for {set k 0} {$k <= 25} {incr k} {
        set frequency [expr {10.0 * 10 ** ($k / 5.0)}]
        append log [format "noise_point %.6g %.6g\n" $frequency [expr {$white + $flicker / $frequency}]]
    }
    return $log
}

# zero input up to clock 36 with a drift per clock, then the ramp input from clock 37
proc staircase_log {drift ramp_input gain} {
    set log ""
    set vout 1e-3
    for {set clock 10} {$clock < 60} {incr clock} {
        set vin [expr {$clock >= 37 ? $ramp_input : 0.0}]
        append log [format "clock_reading %d %.9g %.6g\n" $clock $vout $vin]
        set vout [expr {$vout + $drift + $gain * ($clock >= 36 ? $ramp_input : 0.0)}]
    }
    return $log
}

# a kick of 0.1 V against the step in 2 ns, then a ramp of the given slope to the final value
proc step_points {slope final} {
    set points {}
    set direction [expr {$final > 0 ? 1.0 : -1.0}]
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 0.7e-9}]
        if {$t < 2e-9} {
            set y [expr {-$direction * 0.05 * $t / 1e-9}]
        } else {
            set y [expr {-$direction * 0.1 + $direction * $slope * ($t - 2e-9)}]
            if {$direction * $y > $direction * $final} {
                set y $final
            }
        }
        lappend points [list $t $y]
    }
    return $points
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# broken inputs, each run as its own process
set broken {
    garbled_number {table "noise_point 10 1.0e-12\nnoise_point 100 1.0e-1x\n" case noise_point 2}
    short_row {table "gain_window 0.1\n" case gain_window 2}
    missing_figure {figures "pm_deg = 60\n" case {pm_deg ugf_mhz}}
    repeated_figure {figures "ugf_mhz = 5\nugf_mhz = 6\n" case ugf_mhz}
    nan_figure {figures "ugf_mhz = nan\n" case ugf_mhz}
    no_table {table "nothing here\n" case noise_point 2}
    two_gain_rows {gain_rows "gain_window 0.1 80\ngain_window -0.1 81\n" case}
    no_step {drift_offset [staircase_log 1e-4 0.0 0.2] case}
    ramp_against_input {drift_offset [staircase_log 1e-4 0.1 -0.2] case}
    negative_noise {noise_fit [string map {"noise_point 10 " "noise_point 10 -"} [noise_log 1e-14 1e-10]] case}
    flat_slope {largest_slope {{0 0} {1e-8 0} {2e-8 0} {3e-8 0} {4e-8 0} {5e-8 0} {6e-8 0}} case}
}
if {$argc == 1} {
    set name [lindex $argv 0]
    if {![dict exists $broken $name]} {
        puts stderr "no broken case $name"
        exit 2
    }
    eval [dict get $broken $name]
    exit 0
}

set total 0
set wrong 0
proc check {name ok detail} {
    global total wrong
    incr total
    if {$ok} {
        puts "ok     $name"
    } else {
        puts "WRONG  $name ($detail)"
        incr wrong
    }
}

# noise fit, a 1/f corner near 10 kHz
lassign [noise_fit [noise_log 2e-14 3e-10] case] white flicker
check noise_fit [expr {[near $white 2e-14 0.01] && [near $flicker 3e-10 0.01]}] "white $white, 1/f $flicker"

# offset: drift 0.2 mV a clock against 20 mV a clock for 0.1 V of input is 1 mV, of either sign
lassign [drift_offset [staircase_log 2e-4 0.1 0.2] case] offset gain
check offset_positive [expr {[near $offset 1e-3 0.01] && [near $gain 0.2 0.01]}] "offset $offset, gain $gain"
lassign [drift_offset [staircase_log -2e-4 0.1 0.2] case] offset gain
check offset_negative [near $offset -1e-3 0.01] "offset $offset"
lassign [drift_offset [staircase_log 2e-4 -0.1 0.2] case] offset gain
check offset_negative_ramp [near $offset 1e-3 0.01] "offset $offset"

# slew against the kick, both ways
set slope [largest_slope [step_points 10e6 -0.2] case]
check slew_falling [near $slope 10e6 0.02] "slope $slope"
set slope [largest_slope [step_points 4e6 0.15] case]
check slew_rising [near $slope 4e6 0.02] "slope $slope"

# gain rows at increasing output from windows read on a falling ramp
set log ""
for {set k 0} {$k < 12} {incr k} {
    append log [format "gain_window %.4f %.2f\n" [expr {0.25 - 0.05 * $k}] [expr {80 - $k * 0.1}]]
}
set rows [gain_rows $log case]
check gain_rows_order [expr {[llength $rows] == 4 && [lindex $rows 0 0] < [lindex $rows end 0]
                             && [lindex $rows 0 1] == 78.9}] "rows $rows"

# figures and numbers
check figures [expr {[figures "a_v = 1.5E-03\nb_db = -80\n" case {b_db a_v}] eq {-80 1.5E-03}}] "figures"
check spice_value [expr {[near [spice_value 18.21u] 18.21e-6 1e-9] && [near [spice_value 1meg] 1e6 1e-9]
                         && [near [spice_value 31.7f] 31.7e-15 1e-9]}] "spice values"

# every broken case must fail
foreach name [dict keys $broken] {
    set status [catch {exec tclsh [info script] $name 2>@1} output]
    check broken_$name [expr {$status == 1 && [string match "readings: *" $output]}] "[string trim $output]"
}

puts "model readings cases: $total run, $wrong wrong"
exit [expr {$wrong > 0}]
