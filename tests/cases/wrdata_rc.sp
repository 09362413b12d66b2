* wrdata format case for tests/test_measure.py: a 1 V pulse into an RC.
* Regenerate: ngspice -b wrdata_rc.sp (writes wrdata_rc.txt beside the deck).
* v(a): 0 -> 1 V at 0.1 ns with 50 ps linear ramps, 0.4 ns flat top, so its
* 0.5 V crossings are at 0.125 ns (rise) and 0.575 ns (fall).
* The 1k/0.1p RC is ideal: this is a file-format case, not IP.
V1 a 0 pulse(0 1 0.1n 0.05n 0.05n 0.4n 1n)
R1 a b 1k
C1 b 0 0.1p
.tran 0.1n 1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_rc.txt v(a) v(b) i(v1)
.endc
.end
