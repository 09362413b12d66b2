# Routing checks of the finished layout: DRC markers, antennas and opens
#   ROATIX_LIB, ROATIX_ODB, ROATIX_OUT
set out $::env(ROATIX_OUT)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_liberty $::env(ROATIX_LIB)
read_db $::env(ROATIX_ODB)

drt::check_drc -output_file $out/drc.rpt
check_antennas -report_file $out/antenna.rpt

# A net is open when it has no wire, or when a pin is left out of its
# extracted RC network (a partially unannotated driver). The tree's dummy
# loads drive nothing, so unannotated drivers alone say nothing.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets $unrouted"

source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/routed.spef
read_spef $out/routed.spef
report_parasitic_annotation -report_unannotated
