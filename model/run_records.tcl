#!/usr/bin/env tclsh
# SNDR of the -3 dBFS 500 Hz sine and DR of the idle record, from one parameter file
source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

lassign [check_arguments "run_records.tcl PARAMS DIR \[SEED\]"] params dir seed
set samples [expr {2 ** 17}]
set band_hz 2000

compile_model $dir

# 500 Hz is bin 64 of 2^17 at 1.024 MHz
set sine [run_model $dir sine $params $seed +input=sine +level_dbfs=-3 +freq_hz=500 \
              +samples=$samples +bits=$dir/sine.bits]
set fclk [figure $sine fclk_hz $dir/sine.log]
run_model $dir idle $params $seed +input=dc +dc_v=0 +samples=$samples +bits=$dir/idle.bits

set python [python_exe]
set spectrum $model_dir/spectrum.py
set sndr_log [run_logged $dir/sndr.log $python $spectrum sndr $dir/sine.bits --fs $fclk --band $band_hz]
set dr_log [run_logged $dir/dr.log $python $spectrum dr $dir/idle.bits --fs $fclk --band $band_hz]

puts "sndr_db = [figure $sndr_log sndr_db $dir/sndr.log]"
puts "dr_db = [figure $dr_log dr_db $dir/dr.log]"
