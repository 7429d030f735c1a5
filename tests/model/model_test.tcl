#!/usr/bin/env tclsh
# The model on the ideal and realistic parameter sets, its 1/f generator and bad parameter files
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source $root/model/model_runs.tcl

set build [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "$root/build/model_test"}]]
set cases $root/tests/cases/model
set ideal $cases/ideal.params
set realistic $cases/realistic.params
file delete -force $build
file mkdir $build

set total 0
set wrong 0
proc report {name good detail} {
    incr ::total
    if {!$good} { incr ::wrong }
    puts [format "%-7s %s: %s" [expr {$good ? "ok" : "WRONG"}] $name $detail]
}

# Runs a runner script; a failure is reported and gives an empty list
proc runner {name script args} {
    if {[catch {exec [info nameofexecutable] $::root/model/$script {*}$args 2>@1} output]} {
        report $name 0 "$script failed: $output"
        return {}
    }
    return $output
}

proc value {text name} {
    if {[regexp -line "^$name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

proc lines_of {path} {
    return [split [string trimright [read_file $path] "\n"] "\n"]
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# 1/f generator: 2^20 clocks of integrator 1's 1/f sample against the integral of K/f over 20 Hz
# to 2 kHz. One record of this length scatters by about 0.25 dB. It is the longest run, so it goes
# alongside the others and is read at the end.
set flicker_k 1e-10
set lines {}
foreach line [lines_of $ideal] {
    if {[string match "ota1_noise_flicker_v2 *" $line]} { set line "ota1_noise_flicker_v2 $flicker_k" }
    lappend lines $line
}
write_lines $build/flicker.params $lines
run_logged $build/flicker_compile.log iverilog -g2012 -o $build/flicker_record.vvp \
    $root/model/loris_modulator.sv $here/flicker_record.sv
set flicker_run [open |[list vvp -n $build/flicker_record.vvp +params=$build/flicker.params \
    +samples=[expr {2 ** 20}] +out=$build/flicker.txt 2>@1] r]

# Ideal set: count and SNDR against the ideal loop's difference equation
set output [runner "ideal count" run_count.tcl $ideal $build/ideal_count]
if {$output ne ""} {
    set count [value $output model_count]
    report "ideal count at +half scale" [expr {$count eq "96"}] "$count against 96"
}

set output [runner "ideal records" run_records.tcl $ideal $build/ideal_records]
set python [python_exe]
set reference [run_logged $build/ideal_loop.log $python $root/tests/spectrum/ideal_loop.py \
                   $build/ideal_loop.bits --level-dbfs -3 --bin 64]
set reference [run_logged $build/ideal_loop_sndr.log $python $root/model/spectrum.py sndr $build/ideal_loop.bits]
set reference_sndr [value $reference sndr_db]
if {$output ne ""} {
    set sndr [value $output sndr_db]
    set good [expr {$sndr ne "" && $reference_sndr ne "" && abs($sndr - $reference_sndr) <= 3.0}]
    report "ideal sndr at -3 dBFS" $good "$sndr dB against the ideal loop's $reference_sndr dB (within 3)"
}

# Realistic set: the count, and the DR against integrator 1's noise in band. The band is bins 2 to
# 256 of 2^17, which holds 255/65536 of a white variance and K times the sum of 1/k over those bins
# of 1/f noise. Integrator 2's terms are shaped by the loop and left out.
set output [runner "realistic count" run_count.tcl $realistic $build/realistic_count]
if {$output ne ""} {
    set count [value $output model_count]
    report "realistic count at +half scale" [expr {$count ne "" && abs($count - 96) <= 3}] "$count against 93 to 99"
}

set output [runner "realistic records" run_records.tcl $realistic $build/realistic_records]
if {$output ne ""} {
    foreach line [lines_of $realistic] {
        if {[regexp {^(\w+)\s+(\S+)\s*$} $line -> name number]} { set param($name) $number }
    }
    set harmonic 0.0
    for {set k 2} {$k <= 256} {incr k} { set harmonic [expr {$harmonic + 1.0 / $k}] }
    set white [expr {$param(ktc1_v2) + $param(ota1_sampled_v2) + $param(ota1_noise_white_v2_hz) * $param(fclk_hz) / 2}]
    set noise [expr {$white * 255.0 / 65536 + $param(ota1_noise_flicker_v2) * $harmonic}]
    set expected [expr {10 * log10(0.5 * $param(vref_v) ** 2 / $noise)}]
    set dr [value $output dr_db]
    set sndr [value $output sndr_db]
    report "realistic dr" [expr {$dr ne "" && abs($dr - $expected) <= 1.0}] \
        [format "%s dB against %.2f dB from integrator 1's noise (within 1)" $dr $expected]
    report "realistic sndr" [expr {$sndr ne "" && $sndr < $dr}] "$sndr dB, under the dr"
}

# White OTA noise alone on the ideal set, whose density the realistic set leaves too small to see
set white_density 1e-13
set lines {}
foreach line [lines_of $ideal] {
    if {[string match "ota1_noise_white_v2_hz *" $line]} { set line "ota1_noise_white_v2_hz $white_density" }
    lappend lines $line
}
write_lines $build/white.params $lines
set output [runner "white noise records" run_records.tcl $build/white.params $build/white_records]
if {$output ne ""} {
    set expected [expr {10 * log10(0.5 * 0.4 ** 2 / ($white_density * 1.024e6 / 2 * 255.0 / 65536))}]
    set dr [value $output dr_db]
    report "dr with white OTA noise alone" [expr {$dr ne "" && abs($dr - $expected) <= 1.0}] \
        [format "%s dB against %.2f dB (within 1)" $dr $expected]
}

# Bad parameter files, each made from the ideal set, and the message each must give
set ideal_lines [lines_of $ideal]
proc variant {name lines} {
    set path $::build/bad_$name.params
    write_lines $path $lines
    return $path
}
proc replaced {lines pattern replacement} {
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} { error "no line matches $pattern" }
    return [lreplace $lines $index $index {*}$replacement]
}

set bad [list \
    missing [variant missing [replaced $ideal_lines {^c2 } {}]] "c2 is missing" \
    repeated [variant repeated [concat $ideal_lines [list "a1 0.25"]]] "a1 is given 2 times" \
    unknown [variant unknown [concat $ideal_lines [list "a3 0.1"]]] "unknown name a3" \
    garbled [variant garbled [replaced $ideal_lines {^b2 } [list "b2 0.2x"]]] "b2: '0.2x' is not a number" \
    two_values [variant two_values [replaced $ideal_lines {^b2 } [list "b2 0.2 0.3"]]] "b2 takes one value" \
    two_gain_rows [variant two_gain_rows [replaced $ideal_lines {^ota1_gain 0 } {}]] "ota1_gain needs at least 3 rows" \
    gain_order [variant gain_order [replaced $ideal_lines {^ota2_gain 0.4 } [list "ota2_gain -0.5 200"]]] \
        "ota2_gain output levels must be strictly increasing" \
    negative [variant negative [replaced $ideal_lines {^ktc1_v2 } [list "ktc1_v2 -1e-9"]]] "ktc1_v2 must not be negative" \
    empty [variant empty {}] "corner is missing" \
    no_file $build/no_such.params "no parameter file" \
]
foreach {name path message} $bad {
    set failed [catch {exec [info nameofexecutable] $root/model/run_count.tcl $path $build/bad_$name 2>@1} output]
    set good [expr {$failed && [string first $message $output] >= 0 && [value $output model_count] eq ""}]
    set detail [lsearch -inline [split $output "\n"] "*$message*"]
    report "refuses $name" $good [expr {$detail ne "" ? [string trim $detail] : [string trim $output]}]
}

# 1/f generator, read back
set flicker_log [read $flicker_run]
if {[catch {close $flicker_run} message]} {
    report "1/f record" 0 "vvp failed: [string trim $flicker_log] $message"
} else {
    set output [run_logged $build/flicker_power.log $python $here/flicker_power.py $build/flicker.txt --k $flicker_k]
    set error_db [value $output error_db]
    report "1/f power, 20 Hz to 2 kHz" [expr {$error_db ne "" && abs($error_db) <= 1.0}] \
        "[value $output flicker_band_v2] V2 against [value $output integral_v2] V2, $error_db dB (within 1)"
}

puts "model cases: $total run, $wrong wrong"
exit [expr {$total > 0 && $wrong == 0 ? 0 : 1}]
