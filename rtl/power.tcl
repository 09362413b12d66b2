# Power of the synthesised dlf at the typical Liberty (1.2 V, 25 C), with the
# activity of a d_cosim run of the same netlist.

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
             sg13g2_stdcell_typ_1p20V_25C.lib]
set netlist [file join $root build rtl dlf_syn.v]
if {[info exists ::env(DLF_NETLIST)]} { set netlist $::env(DLF_NETLIST) }
if {![info exists ::env(DLF_VCD)]} { error "set DLF_VCD to the VCD of a dlf_gate=1 run" }
set vcd $::env(DLF_VCD)
foreach f [list $lib $netlist $vcd] {
    if {![file exists $f]} { error "missing $f" }
}

read_liberty $lib
read_verilog $netlist
link_design dlf

# the clock tree: one buf_8 between the port and every flop clock pin
set clk_loads [get_pins -of_objects [get_nets clk]]
make_instance clkbuf sg13g2_buf_8
make_net clk_tree
foreach p $clk_loads {
    disconnect_pin clk $p
    connect_pin clk_tree $p
}
connect_pin clk clkbuf/A
connect_pin clk_tree clkbuf/X
set_load 0.050 [get_nets clk_tree]

# clock, input edges and the output wires to dco_fine as in benches/dlf_cosim.sp
create_clock -name ref -period 8.0 [get_ports clk]
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]

# Scope of the netlist in the VCD: the d_cosim wrapper's by default, the
# replay bench's (tb/dlf_replay.sv) when DLF_SCOPE says so. read_vcd annotates
# pins, not nets, so the dump must hold the ports of every cell instance.
set scope dlf_cosim/u_dlf
if {[info exists ::env(DLF_SCOPE)]} { set scope $::env(DLF_SCOPE) }
read_vcd -scope $scope $vcd

# how many pins the VCD covered
set tmp [file join [file dirname $vcd] dlf_power_annotation.txt]
report_activity_annotation > $tmp
set f [open $tmp]
set ann [read $f]
close $f
# a report without a vcd line means that nothing matched
if {![regexp {vcd\s+(\d+)} $ann -> n_vcd]} { set n_vcd 0 }
if {![regexp {unannotated\s+(\d+)} $ann -> n_un]} {
    error "could not read the activity annotation report"
}
# clkbuf/A and /X (the tree added here) and the tie cell's pin are not in the VCD
set frac [expr {double($n_vcd) / ($n_vcd + $n_un)}]
puts "power_pins_vcd = $n_vcd"
puts "power_pins_unannotated = $n_un"
if {$frac < 0.95} {
    error "only [format %.1f [expr {100 * $frac}]] % of the pins have VCD activity: scope or names do not match"
}

report_power
# design_power: total, sequential, combinational, clock, macro, pad; each
# {internal switching leakage total} in W
set p [sta::design_power [sta::cmd_scene]]
set total [lindex $p 3]
if {![string is double -strict $total] || $total <= 0} { error "no power figure" }
puts [format "power_logic_mw = %.4f" [expr {1e3 * $total}]]
puts [format "power_logic_internal_mw = %.4f" [expr {1e3 * [lindex $p 0]}]]
puts [format "power_logic_switching_mw = %.4f" [expr {1e3 * [lindex $p 1]}]]
puts [format "power_logic_leakage_uw = %.4f" [expr {1e6 * [lindex $p 2]}]]
puts [format "power_logic_seq_mw = %.4f" [expr {1e3 * [lindex $p 7]}]]
puts [format "power_logic_comb_mw = %.4f" [expr {1e3 * [lindex $p 11]}]]
puts [format "power_logic_clock_mw = %.4f" [expr {1e3 * [lindex $p 15]}]]
