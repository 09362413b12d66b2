# After the tree: a short branch for the DCO's code registers, then timing
# repair with the SDC read again on the built tree

# The codes (fine, fine_frac, band) must settle within 1.0 ns of ref's edge
# at the port, and the balanced tree alone takes about 0.9 ns at slow. Their
# registers are taken off it onto a short branch: ref gets a buffer by its
# port that drives the tree's root and the branch, whose leaf buffers take
# eight registers each (Liberty's fanout limit). Their other paths see the
# skew and are repaired below.
set block [ord::get_db_block]

proc code_register {bterm} {
    set net [$bterm getNet]
    for {set depth 0} {$depth < 4} {incr depth} {
        set drivers {}
        foreach iterm [$net getITerms] {
            if {[$iterm isOutputSignal]} { lappend drivers $iterm }
        }
        if {[llength $drivers] != 1} { error "[$net getName] has [llength $drivers] drivers" }
        set inst [[lindex $drivers 0] getInst]
        if {[[$inst getMaster] isSequential]} { return $inst }
        set inputs {}
        foreach iterm [$inst getITerms] {
            if {[$iterm isInputSignal]} { lappend inputs $iterm }
        }
        if {[llength $inputs] != 1} { error "[$inst getName] is no buffer or inverter" }
        set net [[lindex $inputs 0] getNet]
    }
    error "no register behind [$bterm getName]"
}

proc centre {insts} {
    set x 0
    set y 0
    foreach inst $insts {
        lassign [$inst getLocation] ix iy
        incr x $ix
        incr y $iy
    }
    return [list [expr {$x / [llength $insts]}] [expr {$y / [llength $insts]}]]
}

# groups of at most size, split across the wider side, in multiples of size
proc split_by_place {insts size} {
    if {[llength $insts] <= $size} { return [list $insts] }
    set xs {}
    set ys {}
    foreach inst $insts {
        lassign [$inst getLocation] x y
        lappend xs $x
        lappend ys $y
    }
    set wide [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]
                    >= [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    set keyed [lmap inst $insts x $xs y $ys { list [expr {$wide ? $x : $y}] $inst }]
    set sorted [lmap pair [lsort -integer -index 0 $keyed] { lindex $pair 1 }]
    set groups [expr {([llength $insts] + $size - 1) / $size}]
    set cut [expr {$size * (($groups + 1) / 2)}]
    return [concat [split_by_place [lrange $sorted 0 $cut-1] $size] \
                   [split_by_place [lrange $sorted $cut end] $size]]
}

# A net named as an instance would read as that instance's pin in SPEF.
proc add_buffer {name master x y} {
    set block [ord::get_db_block]
    set inst [odb::dbInst_create $block [[ord::get_db] findMaster $master] $name]
    $inst setLocation $x $y
    $inst setPlacementStatus PLACED
    set net [odb::dbNet_create $block clknet_$name]
    $net setSigType CLOCK
    [$inst findITerm X] connect $net
    return $inst
}

# A register that drives its code port alone loses the port's buffer. Those
# hang off a trunk; the others (band, fine_frac, and fine bits that synthesis
# shares with the code) keep their buffer and get leaves right at the root.
proc port_driver {bterm} {
    foreach iterm [[$bterm getNet] getITerms] {
        if {[$iterm isOutputSignal]} { return [$iterm getInst] }
    }
    error "[$bterm getName] has no driver"
}

set alone {}
set shared {}
foreach bterm [$block getBTerms] {
    if {![regexp {^(fine|fine_frac|band)\[} [$bterm getName]]} continue
    set register [code_register $bterm]
    set buffer [port_driver $bterm]
    set between [[$buffer findITerm A] getNet]
    if {$buffer ne $register && [llength [$between getITerms]] == 2
        && [[$register findITerm Q] getNet] eq $between} {
        remove_buffers [get_cells [$buffer getName]]
    }
    if {[port_driver $bterm] eq $register} {
        lappend alone $register
    } else {
        lappend shared $register
    }
}

# by name, so that the branch comes out the same in every run
proc by_name {insts} {
    set named [dict create]
    foreach inst $insts { dict set named [$inst getName] $inst }
    return [lmap name [lsort [dict keys $named]] { dict get $named $name }]
}
set alone [by_name $alone]
set shared [by_name $shared]

proc move_clocks {registers net} {
    foreach inst $registers {
        set clock [$inst findITerm CLK]
        $clock disconnect
        $clock connect $net
    }
}

set port [$block findBTerm clk_ref]
set port_net [$port getNet]
set pin [[lindex [$port getBPins] 0] getBBox]
set input [add_buffer clock_input sg13g2_buf_16 [$pin xMax] [$pin yMin]]
set root [[$input findITerm X] getNet]
foreach iterm [$port_net getITerms] {
    $iterm disconnect
    $iterm connect $root
}
[$input findITerm A] connect $port_net

if {[llength $shared]} {
    set leaves {}
    foreach group [split_by_place $shared 8] {
        set leaf [add_buffer dco_clock_shared_[llength $leaves] sg13g2_buf_8 {*}[centre $group]]
        [$leaf findITerm A] connect $root
        move_clocks $group [[$leaf findITerm X] getNet]
        lappend leaves $leaf
    }
}
if {[llength $alone]} {
    set leaves {}
    foreach group [split_by_place $alone 8] {
        set leaf [add_buffer dco_clock_alone_[llength $leaves] sg13g2_buf_8 {*}[centre $group]]
        move_clocks $group [[$leaf findITerm X] getNet]
        lappend leaves $leaf
    }
    set trunk [add_buffer dco_clock_trunk sg13g2_buf_16 {*}[centre $leaves]]
    [$trunk findITerm A] connect $root
    foreach leaf $leaves { [$leaf findITerm A] connect [[$trunk findITerm X] getNet] }
}

# Tree buffers left with no sink go, with the dummy loads that balanced them.
set changed 1
while {$changed} {
    set changed 0
    foreach net [$block getNets] {
        if {[$net getSigType] ne "CLOCK" || [llength [$net getBTerms]]} continue
        set sinks 0
        set driver {}
        set loads {}
        foreach iterm [$net getITerms] {
            set inst [$iterm getInst]
            if {[$iterm isOutputSignal]} {
                set driver $inst
            } elseif {[string match clkload* [$inst getName]]} {
                lappend loads $inst
            } else {
                incr sinks
            }
        }
        if {$sinks || $driver eq ""} continue
        foreach inst [concat $loads [list $driver]] { odb::dbInst_destroy $inst }
        odb::dbNet_destroy $net
        set changed 1
    }
}
global_connect
detailed_placement

# timing repair on the built tree
estimate_parasitics -placement
set ::clock_tree_built 1
read_sdc $::env(ROATIX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
