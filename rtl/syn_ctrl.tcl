# Synthesis of roatix_ctrl to the sg13g2 standard cells, typical Liberty (1.2 V, 25 C).

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build rtl]
file mkdir $out
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
             sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file exists $lib]} { error "missing Liberty $lib" }
# the kit's own flow keeps these out of synthesis
# (libs.tech/librelane/sg13g2_stdcell/synth_exclude.cells)
set excl {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_sdfbbp_1 sg13g2_dfrbp_2}
set du {}
foreach c $excl { lappend du -dont_use $c }

set sources {}
foreach f {gray_counter dlf fcal lockdet seq dcc_trim regs roatix_ctrl} {
    lappend sources [file join $root rtl $f.sv]
}

read_liberty -lib $lib
read_slang {*}$sources --top roatix_ctrl
hierarchy -check -top roatix_ctrl
synth -top roatix_ctrl -flatten
# The kit's only usable flop has an active-low asynchronous reset: flops that
# reset to 1 get inverters around them, negative-edge flops an inverted clock,
# and flops without reset (the filter's) have RESET_B tied high.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $lib {*}$du
opt
abc -liberty $lib -D 8000 {*}$du
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
check -assert
tee -q -o [file join $out roatix_ctrl_syn_stat.txt] stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec [file join $out roatix_ctrl_syn.v]

set f [open [file join $out roatix_ctrl_syn_stat.txt]]
set txt [read $f]
close $f
set ncell 0
set nflop 0
foreach line [split $txt "\n"] {
    if {[regexp {^\s*(\d+)\s+\S+\s+(sg13g2_\w+)\s*$} $line -> n cell]} {
        incr ncell $n
        if {[string match {sg13g2_*df*} $cell]} { incr nflop $n }
    }
}
if {![regexp {Chip area for module '\\?roatix_ctrl':\s+([0-9.]+)} $txt -> area]} {
    error "could not read the chip area from stat"
}
if {$ncell == 0 || $nflop == 0} { error "could not read the cell count from stat" }
puts "roatix_ctrl_cells = $ncell"
puts "roatix_ctrl_flops = $nflop"
puts "roatix_ctrl_area_um2 = [format %.1f $area]"
