# Power of the synthesised roatix_ctrl at the typical Liberty (1.2 V, 25 C), with the
# activity of a d_cosim run of the same netlist (benches/ctrl_cosim.sp, ctrl_gate=1).

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
             sg13g2_stdcell_typ_1p20V_25C.lib]
set netlist [file join $root build rtl roatix_ctrl_syn.v]
if {[info exists ::env(CTRL_NETLIST)]} { set netlist $::env(CTRL_NETLIST) }
if {![info exists ::env(CTRL_VCD)]} { error "set CTRL_VCD to the VCD of a ctrl_gate=1 run" }
set vcd $::env(CTRL_VCD)
foreach f [list $lib $netlist $vcd] {
    if {![file exists $f]} { error "missing $f" }
}

read_liberty $lib
read_verilog $netlist
link_design roatix_ctrl

# clock tree of clk_ref as benches/ctrl_cosim.sp assumes: a root buf_8 into 11
# buf_8 leaves, each into a share of the flop clock pins
set loads [get_pins -of_objects [get_nets clk_ref]]
set nleaf 11
make_instance clk_root sg13g2_buf_8
make_net clk_trunk
connect_pin clk_trunk clk_root/X
for {set i 0} {$i < $nleaf} {incr i} {
    make_instance clk_leaf$i sg13g2_buf_8
    make_net clk_branch$i
    connect_pin clk_trunk clk_leaf$i/A
    connect_pin clk_branch$i clk_leaf$i/X
    set_load 0.050 [get_nets clk_branch$i]
}
set_load 0.090 [get_nets clk_trunk]
set i 0
foreach p $loads {
    disconnect_pin clk_ref $p
    connect_pin clk_branch[expr {$i % $nleaf}] $p
    incr i
}
connect_pin clk_ref clk_root/A

# clocks and edges; fb and cnt drive their counters directly
create_clock -name ref -period 8.0 [get_ports clk_ref]
create_clock -name cnt -period 3.4 [get_ports cnt]
create_clock -name fb -period 6.5 [get_ports fb]
set_clock_groups -asynchronous -group ref -group cnt -group fb
set_input_transition 0.0966 [all_inputs]
set_load 0.0234 [all_outputs]

set scope ctrl_cosim/u_ctrl
if {[info exists ::env(CTRL_SCOPE)]} { set scope $::env(CTRL_SCOPE) }
read_vcd -scope $scope $vcd

set tmp [file join [file dirname $vcd] ctrl_power_annotation.txt]
report_activity_annotation > $tmp
set f [open $tmp]
set ann [read $f]
close $f
if {![regexp {vcd\s+(\d+)} $ann -> n_vcd]} { set n_vcd 0 }
if {![regexp {unannotated\s+(\d+)} $ann -> n_un]} {
    error "could not read the activity annotation report"
}
set frac [expr {double($n_vcd) / ($n_vcd + $n_un)}]
puts "power_pins_vcd = $n_vcd"
puts "power_pins_unannotated = $n_un"
if {$frac < 0.95} {
    error "only [format %.1f [expr {100 * $frac}]] % of the pins have VCD activity: scope or names do not match"
}

report_power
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
