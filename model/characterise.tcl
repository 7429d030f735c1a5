# Block characterisation at one corner: ngspice runs on the project's cells, then DIR/model.params
#
# usage: tclsh model/characterise.tcl HEADER NETLIST DIR

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

if {$argc != 3} {
    fail "usage: tclsh model/characterise.tcl HEADER NETLIST DIR"
}
lassign $argv header netlist dir
set header [file normalize $header]
set netlist [file normalize $netlist]
set dir [file normalize $dir]
foreach path [list $header $netlist] {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir $dir
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/model/readings.tcl

if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on the path"
}
set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk_root $::env(PDK_ROOT)
}
set osdi_dir $pdk_root/ihp-sg13g2/libs.tech/ngspice/osdi

# constants and the kit's cap_cmim: 1.5 fF/um2 (0.9 and 1.1 times at bcs and wcs) and 0.04 fF/um
# of edge, which does not move with the corner
set boltzmann 1.380649e-23
set clock_hz 1.024e6
set cmim_area_f_m2 1.5e-3
set cmim_edge_f_m 40e-12
array set cmim_corner {typ 1.0 bcs 0.9 wcs 1.1}

# header: corner of the capacitors, temperature and references

set header_text [read_file $header]
if {![regexp -line {^\.lib\s+\S*cornerCAP\.lib\s+cap_(typ|bcs|wcs)} $header_text -> cap_corner]} {
    fail "no cap_cmim corner (cornerCAP.lib) in $header"
}
if {![regexp -line {^\.temp\s+(\S+)} $header_text -> temperature_c] || ![is_number $temperature_c]} {
    fail "no .temp in $header"
}
foreach name {vrefp vrefn} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $header_text -> value] || ![is_number $value]} {
        fail "no .param $name in $header"
    }
    set reference($name) $value
}
set temperature_k [expr {$temperature_c + 273.15}]
set mismatch [regexp -line {^\.lib\s.*_mismatch\s*$} $header_text]

# capacitors of the netlist

# cap_cmim instances and plain capacitors of one subcircuit, node names in upper case
proc subckt_capacitors {text cell} {
    set inside 0
    set cmim {}
    set plain {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [llength $words] < 4} {
            continue
        }
        set plus [string toupper [lindex $words 1]]
        set minus [string toupper [lindex $words 2]]
        if {[string match x* $first] && [string tolower [lindex $words 3]] eq "cap_cmim"} {
            set w ""
            set l ""
            foreach word [lrange $words 4 end] {
                regexp -nocase {^w=(\S+)$} $word -> w
                regexp -nocase {^l=(\S+)$} $word -> l
            }
            if {$w eq "" || $l eq ""} {
                fail "cap_cmim without w or l in $cell: $line"
            }
            lappend cmim [list $plus $minus [spice_value $w] [spice_value $l]]
        } elseif {[string match c* $first]} {
            lappend plain [list $plus $minus [spice_value [lindex $words 3]]]
        }
    }
    return [list $cmim $plain]
}

proc cmim_value {w l} {
    global cmim_area_f_m2 cmim_edge_f_m cmim_corner cap_corner
    return [expr {$cmim_corner($cap_corner) * $cmim_area_f_m2 * $w * $l + $cmim_edge_f_m * 2 * ($w + $l)}]
}

# total cap_cmim between two nodes, either way round
proc cmim_between {cmim node_a node_b} {
    set total 0.0
    foreach cap $cmim {
        lassign $cap plus minus w l
        if {($plus eq $node_a && $minus eq $node_b) || ($plus eq $node_b && $minus eq $node_a)} {
            set total [expr {$total + [cmim_value $w $l]}]
        }
    }
    return $total
}

# plain capacitance from a node to every node but one
proc wiring_on {plain node except} {
    set total 0.0
    foreach cap $plain {
        lassign $cap plus minus value
        if {($plus eq $node && $minus ne $except) || ($minus eq $node && $plus ne $except)} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

set netlist_text [read_file $netlist]
lassign [subckt_capacitors $netlist_text loris_int1_sc] int1_cmim int1_plain
lassign [subckt_capacitors $netlist_text loris_int2_sc] int2_cmim int2_plain
lassign [subckt_capacitors [read_file $root/cells/loris_int1.spice] loris_int1] - int1_parent
lassign [subckt_capacitors [read_file $root/cells/loris_int2.spice] loris_int2] - int2_parent

foreach side {P N} {
    set cs1($side) [cmim_between $int1_cmim T1$side B1$side]
    set ci1($side) [cmim_between $int1_cmim S1$side Y1$side]
    set cs2($side) [cmim_between $int2_cmim T2$side B2$side]
    set cd2($side) [cmim_between $int2_cmim T2$side D2$side]
    set ci2($side) [cmim_between $int2_cmim S2$side Y2$side]
    set wire1($side) [expr {[wiring_on $int1_plain S1$side Y1$side] + [wiring_on $int1_parent S1$side Y1$side]}]
    set wire2($side) [expr {[wiring_on $int2_plain S2$side Y2$side] + [wiring_on $int2_parent S2$side Y2$side]}]
}
foreach name {cs1 ci1 cs2 cd2 ci2} {
    if {[set ${name}(P)] <= 0 || [set ${name}(N)] <= 0} {
        fail "no [string toupper $name] capacitors found in $netlist"
    }
    set capacitor($name) [expr {([set ${name}(P)] + [set ${name}(N)]) / 2}]
}
set wiring1 [expr {($wire1(P) + $wire1(N)) / 2}]
set wiring2 [expr {($wire2(P) + $wire2(N)) / 2}]

# decks

# body (the lines between the title and .control) and control lines (between .control and .endc)
proc split_deck {path} {
    set lines [split [read_file $path] \n]
    set start [lsearch -regexp $lines {(?i)^\s*\.control\s*$}]
    set end [lsearch -regexp $lines {(?i)^\s*\.endc\s*$}]
    if {$start < 1 || $end < $start} {
        fail "$path has no .control section"
    }
    return [list [lrange $lines 1 [expr {$start - 1}]] [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]]
}

# The device under test moves to the front, continuation lines with it. Devices draw their
# mismatch in the order of instantiation, so the decks that start with one OTA give it the same
# draws.
proc device_first {body instance} {
    set statements {}
    foreach line $body {
        if {[string match +* $line] && [llength $statements] > 0} {
            lset statements end [concat [lindex $statements end] [list $line]]
        } else {
            lappend statements [list $line]
        }
    }
    set front {}
    set rest {}
    foreach statement $statements {
        if {[string tolower [lindex [split [lindex $statement 0]] 0]] eq $instance} {
            lappend front $statement
        } else {
            lappend rest $statement
        }
    }
    if {[llength $front] != 1} {
        fail "expected one instance $instance, found [llength $front]"
    }
    return [concat {*}$front {*}$rest]
}

# Each deck is written in full first. A deck that retries a stopped transient itself passes
# may_stop, and must then exit non-zero when its retries run out.
proc write_deck {name source instance before control_after may_stop} {
    global dir root
    lassign [split_deck $root/$source] body control
    if {$instance ne ""} {
        set body [device_first $body $instance]
    }
    set channel [open $dir/$name.sp w]
    puts $channel "* $name: generated by model/characterise.tcl from $source"
    puts $channel ".include $::header"
    puts $channel ".include $::netlist"
    puts $channel [join $body \n]
    puts $channel ".control"
    foreach line [concat $before $control $control_after] {
        puts $channel $line
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set ::may_stop($name) $may_stop
}

# The decks are independent, so up to jobs of them run at once, one ngspice thread each
proc run_decks {names jobs} {
    global dir
    set started [clock seconds]
    set list [open $dir/decks.txt w]
    puts $list [join $names \n]
    close $list
    set script {ngspice -b "$1.sp" > "$1.log" 2>&1; echo $? > "$1.rc"}
    foreach name $names {
        file delete -force $dir/$name.rc
    }
    catch {exec xargs -P $jobs -n 1 sh -c $script sh < $dir/decks.txt}
    foreach name $names {
        if {![file exists $dir/$name.rc] || [string trim [read_file $dir/$name.rc]] ne "0"} {
            fail "$name: ngspice failed, see $dir/$name.log"
        }
    }
    puts "characterise: [llength $names] decks ran in [expr {[clock seconds] - $started}] s, $jobs at a time"
}

proc deck_log {name} {
    global dir
    set log [read_file $dir/$name.log]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|\merror:} $line] ||
            (!$::may_stop($name) && [regexp -nocase {timestep too small|aborted} $line])} {
            fail "$name: $line (see $dir/$name.log)"
        }
        if {[string match "retry: *" $line]} {
            puts "characterise: $name [string range $line 7 end]"
        }
    }
    return $log
}

# runs

set channel [open $dir/.spiceinit w]
puts $channel "set num_threads=1"
puts $channel "set ng_nomodcheck"
puts $channel "set numdgt=10"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    if {![file isfile $osdi_dir/$model.osdi]} {
        fail "missing $osdi_dir/$model.osdi"
    }
    puts $channel "osdi $osdi_dir/$model.osdi"
}
puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
close $channel
set ::env(SPICE_USERINIT_DIR) $dir
cd $dir

# the fit integrated over the band, against the .noise total of the same run
proc fit_against_in_band {name white flicker in_band} {
    set fitted [expr {$white * (2000 - 20) + $flicker * log(2000 / 20.0)}]
    puts [format "characterise: %s fit gives %.3f of the in-band noise total" $name [expr {$fitted / $in_band}]]
}

set started [clock seconds]
set save_inputs [list "save inps inns"]
set gain_points [list ".include model/char/gain_points.inc"]
set noise_points [list ".include model/char/noise_points.inc"]
set settle_points [list ".include model/char/settle_points.inc"]

# name, source, device put first, control lines before and after, may stop
set decks [list \
    [list ota1_gain benches/ota1_gain.sp xdut $save_inputs $gain_points 0] \
    [list ota1_loop benches/ota1_loop.sp xdut {} {} 0] \
    [list ota1_noise benches/ota1_noise.sp xdut {} $noise_points 0] \
    [list int1_settle benches/int1_settle.sp "" {} $settle_points 0] \
    [list ota2_gain benches/ota2_gain.sp xdut $save_inputs $gain_points 0] \
    [list ota2_loop benches/ota2_loop.sp xdut {} {} 0] \
    [list ota2_noise model/char/ota2_noise.sp "" {} {} 0] \
    [list ota2_slew model/char/ota2_slew.sp "" {} {} 0] \
    [list comparator_trip model/char/comparator_trip.sp "" {} {} 1] \
    [list testref_taps model/char/testref_taps.sp "" {} {} 0] \
    [list phases model/char/phases.sp "" {} {} 0]]
set names {}
foreach deck $decks {
    write_deck {*}$deck
    lappend names [lindex $deck 0]
}
set jobs 1
if {[info exists ::env(CHARACTERISE_JOBS)] && $::env(CHARACTERISE_JOBS) ne ""} {
    set jobs $::env(CHARACTERISE_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "CHARACTERISE_JOBS must be a whole number of at least 1, got '$jobs'"
    }
}
run_decks $names $jobs

# integrator 1
set log [deck_log ota1_gain]
figures $log ota1_gain gain_min_db
set ota1_gain_rows [gain_rows $log ota1_gain]
lassign [drift_offset $log ota1_gain] ota1_offset ota1_ramp_gain

set log [deck_log ota1_loop]
lassign [figures $log ota1_loop {ugf_mhz pm_deg}] ota1_ugf_mhz ota1_pm

set log [deck_log ota1_noise]
lassign [figures $log ota1_noise {sampled_sum_v2 input_capacitance_f noise_in_band_v2}] \
    ota1_sampled ota1_input_f ota1_in_band
lassign [noise_fit $log ota1_noise] ota1_white ota1_flicker
fit_against_in_band ota1_noise $ota1_white $ota1_flicker $ota1_in_band

set log [deck_log int1_settle]
figures $log int1_settle {settle_ns step_mv}
set ota1_slew [largest_slope [table $log int1_settle settle_point 2] int1_settle]

# integrator 2
set log [deck_log ota2_gain]
figures $log ota2_gain gain_min_db
set ota2_gain_rows [gain_rows $log ota2_gain]
lassign [drift_offset $log ota2_gain] ota2_offset ota2_ramp_gain

set log [deck_log ota2_loop]
lassign [figures $log ota2_loop {ugf_mhz pm_deg}] ota2_ugf_mhz ota2_pm

set log [deck_log ota2_noise]
lassign [figures $log ota2_noise {sampled_sum_v2 input_capacitance_f noise_in_band_v2}] \
    ota2_sampled_sum ota2_input_f ota2_in_band
lassign [noise_fit $log ota2_noise] ota2_white ota2_flicker
fit_against_in_band ota2_noise $ota2_white $ota2_flicker $ota2_in_band

set log [deck_log ota2_slew]
set slew_up [largest_slope [table $log ota2_slew slew_point_12 2] ota2_slew]
set slew_down [largest_slope [table $log ota2_slew slew_point_13 2] ota2_slew]
set ota2_slew [expr {min($slew_up, $slew_down)}]

# comparator, test ladder and phases
set log [deck_log comparator_trip]
lassign [figures $log comparator_trip {trip_mv trip_resolution_mv}] trip_mv resolution_mv
if {[llength [table $log comparator_trip trial 3]] != 12} {
    fail "comparator_trip: not every trial gave a decision"
}
if {$resolution_mv > 0.1} {
    fail "comparator_trip: resolution $resolution_mv mV"
}

set log [deck_log testref_taps]
lassign [figures $log testref_taps {tap_high_v tap_low_v}] tap_high tap_low

set log [deck_log phases]
lassign [figures $log phases {settle_p1_ns settle_p2_ns}] settle_p1_ns settle_p2_ns

# parameters

# Integrator 2 samples its summing node on Cs2 and Cd2 together. Referred to the Cs2 side, the
# charge of both counts, so its sampled and kT/C terms grow by (Cs2 + Cd2) / Cs2.
set a1 [expr {$capacitor(cs1) / $capacitor(ci1)}]
set c2 [expr {$capacitor(cs2) / $capacitor(ci2)}]
set b2 [expr {$capacitor(cd2) / $capacitor(ci2)}]
set int2_share [expr {($capacitor(cs2) + $capacitor(cd2)) / $capacitor(cs2)}]
set ktc1 [expr {4 * $boltzmann * $temperature_k / $capacitor(cs1)}]
set ktc2 [expr {4 * $boltzmann * $temperature_k * ($capacitor(cs2) + $capacitor(cd2)) / $capacitor(cs2) ** 2}]
set ota2_sampled [expr {$ota2_sampled_sum * $int2_share ** 2}]

# The summing-node parasitic is the OTA's input capacitance (from the noise decks) and the wiring
# of the netlist and of the parent cell. The switch junctions on the node, a few fF, are left out.
set cp1 [expr {($ota1_input_f + $wiring1) / $capacitor(ci1)}]
set cp2 [expr {($ota2_input_f + $wiring2) / $capacitor(ci2)}]

set corner none
if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
    set corner $::env(SIGNOFF_CORNER)
}
set sample 0
if {$mismatch && [info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set sample $::env(SIGNOFF_SEED)
}

set parameters [list \
    corner $corner \
    sample $sample \
    fclk_hz $clock_hz \
    vref_v [expr {$reference(vrefp) - $reference(vrefn)}] \
    a1 $a1 \
    c2 $c2 \
    b2 $b2 \
    cp1_ratio $cp1 \
    cp2_ratio $cp2 \
    test_pos_v [expr {$tap_high - $tap_low}] \
    test_neg_v [expr {$tap_low - $tap_high}] \
    ota1_offset_v $ota1_offset \
    ota1_ugf_hz [expr {$ota1_ugf_mhz * 1e6}] \
    ota1_pm_deg $ota1_pm \
    ota1_slew_v_per_s $ota1_slew \
    ota1_noise_white_v2_hz $ota1_white \
    ota1_noise_flicker_v2 $ota1_flicker \
    ota1_sampled_v2 $ota1_sampled \
    ktc1_v2 $ktc1 \
    ota2_offset_v $ota2_offset \
    ota2_ugf_hz [expr {$ota2_ugf_mhz * 1e6}] \
    ota2_pm_deg $ota2_pm \
    ota2_slew_v_per_s $ota2_slew \
    ota2_noise_white_v2_hz $ota2_white \
    ota2_noise_flicker_v2 $ota2_flicker \
    ota2_sampled_v2 $ota2_sampled \
    ktc2_v2 $ktc2 \
    comp_offset_v [expr {-$trip_mv / 1000.0}] \
    t_settle_s [expr {min($settle_p1_ns, $settle_p2_ns) * 1e-9}]]

set channel [open $dir/model.params w]
puts $channel "# loris modulator model parameters, generated by model/characterise.tcl"
puts $channel "# header $header"
puts $channel "# netlist $netlist"
foreach {name value} $parameters {
    if {$name eq "ota1_offset_v"} {
        foreach row $ota1_gain_rows {
            puts $channel [format "ota1_gain %.6g %.6g" {*}$row]
        }
    }
    if {$name eq "ota2_offset_v"} {
        foreach row $ota2_gain_rows {
            puts $channel [format "ota2_gain %.6g %.6g" {*}$row]
        }
    }
    if {[string is double -strict $value]} {
        puts $channel [format "%s %.8g" $name $value]
    } else {
        puts $channel "$name $value"
    }
}
close $channel
puts "characterise: $dir/model.params written in [expr {[clock seconds] - $started}] s"
