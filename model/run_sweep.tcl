#!/usr/bin/env tclsh
# SNDR of the 500 Hz sine against input level, from one parameter file
source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

lassign [check_arguments "run_sweep.tcl PARAMS DIR \[SEED\]"] params dir seed
set samples [expr {2 ** 17}]
set levels {-80 -70 -60 -50 -40 -30 -20 -10 -3 -1 0}

compile_model $dir
set python [python_exe]

puts [format "%-12s %-10s %-13s %s" level_dbfs sndr_db signal_dbfs signal_hz]
foreach level $levels {
    set name sine_[string map {- m} $level]
    set log [run_model $dir $name $params $seed +input=sine +level_dbfs=$level +freq_hz=500 \
                 +samples=$samples +bits=$dir/$name.bits]
    set fclk [figure $log fclk_hz $dir/$name.log]
    set result [run_logged $dir/$name.sndr.log $python $model_dir/spectrum.py sndr $dir/$name.bits \
                    --fs $fclk --band 2000]
    puts [format "%-12s %-10s %-13s %s" $level [figure $result sndr_db $dir/$name.sndr.log] \
              [figure $result signal_dbfs $dir/$name.sndr.log] [figure $result signal_hz $dir/$name.sndr.log]]
}
