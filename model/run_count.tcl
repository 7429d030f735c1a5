#!/usr/bin/env tclsh
# Ones at +half scale in test mode over clocks 33 to 160 after reset, from one parameter file
source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

lassign [check_arguments "run_count.tcl PARAMS DIR \[SEED\]"] params dir seed

compile_model $dir
set log [run_model $dir count $params $seed +input=test_pos +count_from=33 +count_clocks=128]

puts "model_count = [figure $log count $dir/count.log]"
puts "model_y1_end_v = [figure $log y1_end_v $dir/count.log]"
