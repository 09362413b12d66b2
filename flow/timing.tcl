# Timing of the routed logic at one corner, alone in its session
#   ROATIX_CORNER slow|fast, ROATIX_LIB, ROATIX_ODB, ROATIX_SDC, ROATIX_OUT
set corner $::env(ROATIX_CORNER)
set out $::env(ROATIX_OUT)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_liberty $::env(ROATIX_LIB)
read_db $::env(ROATIX_ODB)

# wire RC at the corner's own side, 11 % from the rules' nominal
source $platform/setRC.tcl
set rc [dict get {slow 1.11 fast 0.89} $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# The SDC measures the tree's mean arrival on these parasitics. Its port
# loads come after them, so the SPEF is read once more.
set ::clock_tree_built 1
read_sdc $::env(ROATIX_SDC)
set_propagated_clock [all_clocks]
read_spef $out/$corner.spef

puts "corner $corner"
foreach lib [get_libs *] { puts "library [get_name $lib]" }
puts "rc_factor $rc"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -max -digits 4
report_tns -min -digits 4

check_setup -verbose > $out/check_setup_$corner.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout > $out/electrical_$corner.rpt
report_checks -path_delay max -group_path_count 10 -fields {slew cap fanout} -digits 3 > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 10 -fields {slew cap fanout} -digits 3 > $out/hold_$corner.rpt
write_sdc -no_timestamp $out/constraints_$corner.sdc
