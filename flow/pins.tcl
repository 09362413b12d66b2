# The DCO's codes leave by the middle of the edge that ref comes in by, so
# that their registers and the codes' clock branch (post_cts.tcl) sit close
# to the clock port.
set die [[ord::get_db_block] getDieArea]
set middle [expr {([$die yMin] + [$die yMax]) / 2 / 1000.0}]
set_io_pin_constraint -region left:[expr {$middle - 80}]-[expr {$middle + 80}] \
    -pin_names {clk_ref fine[*] fine_frac[*] band[*]}
