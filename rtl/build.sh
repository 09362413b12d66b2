#!/usr/bin/env bash
# Build and check the logic; run from anywhere, writes into build/rtl/.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=$ROOT/build/rtl
: "${PDK_ROOT:?PDK_ROOT is not set}"
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$OUT"
cd "$ROOT"

# The kit's cell models trip Icarus' "sorry: ifnone with an edge-sensitive
# path" on their specify blocks (timing only; the bench is zero-delay): drop
# those lines, keep everything else.
ivl() { iverilog "$@" 2> >(grep -v "sorry: ifnone with an edge-sensitive path" >&2); }

# rtl/build.sh power VCD: OpenSTA power of the dlf netlist with the activity of a
# deck run with dlf_gate=1 (its dlf_act.vcd)
if [ "${1:-}" = "power" ]; then
    VCD=$(cd "$(dirname "${2:?usage: rtl/build.sh power VCD}")" && pwd)/$(basename "$2")
    DLF_VCD=$VCD sta -no_init -exit rtl/power.tcl
    exit 0
fi

# 1. unit bench on the RTL
iverilog -g2012 -o "$OUT/dlf_tb.vvp" rtl/dlf.sv tb/dlf_tb.sv
vvp -n "$OUT/dlf_tb.vvp" | tee "$OUT/dlf_tb.log" | tail -1

# 2. synthesis to sg13g2 typ (abc needs a writable TMPDIR)
TMPDIR=/tmp yosys -q -l "$OUT/syn.log" -c rtl/syn.tcl

# 3. the same unit bench on the synthesised netlist (zero delay)
ivl -g2012 -DDLF_GATE -o "$OUT/dlf_tb_gate.vvp" "$OUT/dlf_syn.v" \
    "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v" tb/dlf_tb.sv
vvp -n "$OUT/dlf_tb_gate.vvp" | tee "$OUT/dlf_tb_gate.log" | tail -1

# 4. d_cosim objects for ngspice (simulation="ivlng"); -s picks the one root
#    the shim attaches to
iverilog -g2012 -s dlf_cosim -o "$OUT/dlf_cosim.vvp" rtl/dlf_cosim.sv rtl/dlf.sv
ivl -g2012 -s dlf_cosim -o "$OUT/dlf_cosim_gate.vvp" rtl/dlf_cosim.sv \
    "$OUT/dlf_syn.v" "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v"
# 5. replay bench of the netlist for the loop bench's logic power (rtl/power.sh)
ivl -g2012 -s dlf_replay -o "$OUT/dlf_replay.vvp" tb/dlf_replay.sv \
    "$OUT/dlf_syn.v" "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v"
echo "built $OUT/dlf_cosim.vvp $OUT/dlf_cosim_gate.vvp $OUT/dlf_replay.vvp"

# 6. roatix_ctrl: lint, unit bench of fcal, lockdet and dcc_trim, reset test
CTRL=()
for m in gray_counter dlf fcal lockdet seq dcc_trim regs roatix_ctrl; do CTRL+=("rtl/$m.sv"); done
verilator --lint-only -Wall --top-module roatix_ctrl "${CTRL[@]}"
echo "roatix_ctrl lint: clean"
iverilog -g2012 -s ctrl_unit_tb -o "$OUT/ctrl_unit_tb.vvp" tb/ctrl_unit_tb.sv \
    rtl/gray_counter.sv rtl/fcal.sv rtl/lockdet.sv rtl/dcc_trim.sv
vvp -n "$OUT/ctrl_unit_tb.vvp" > "$OUT/ctrl_unit_tb.log"
grep -E "^ctrl_unit: [0-9]+ passed, 0 failed$" "$OUT/ctrl_unit_tb.log"
SIGNOFF_DIR=$OUT/reset bash tb/reset.sh | grep -E "^unknown_outputs = 0$"

# 6b. dcc_trim against a decision table (tb/dcc_search.py runs it for the dcc bench):
#     build, then one known table (flips 20 and 22 give trim 21)
iverilog -g2012 -s dcc_search -o "$OUT/dcc_search.vvp" tb/dcc_search.sv rtl/dcc_trim.sv
mkdir -p "$OUT/dcc_search"
for c in 0 1; do for s in $(seq -63 63); do
    if [ "$c" = 0 ]; then d=$((s > 20 ? 1 : 0)); else d=$((s <= 22 ? 1 : 0)); fi
    echo "$c $s $d"
done; done > "$OUT/dcc_search/known.txt"
(cd "$OUT/dcc_search" && vvp -n "$OUT/dcc_search.vvp" +table=known.txt > known.log)
grep -qx "trim_signed = 21" "$OUT/dcc_search/known.log" && grep -qx "dcc_search: done" "$OUT/dcc_search/known.log"
echo "dcc_search: known table gives trim 21"

# 7. synthesis of roatix_ctrl, typical Liberty
TMPDIR=/tmp yosys -q -l "$OUT/syn_ctrl.log" -c rtl/syn_ctrl.tcl

# 8. its d_cosim objects: RTL, and the netlist (activity dump with +vcd)
iverilog -g2012 -s ctrl_cosim -o "$OUT/ctrl_cosim.vvp" rtl/ctrl_cosim.sv "${CTRL[@]}"
ivl -g2012 -s ctrl_cosim -o "$OUT/ctrl_cosim_gate.vvp" rtl/ctrl_cosim.sv \
    "$OUT/roatix_ctrl_syn.v" "$CELLS/sg13g2_stdcell.v" "$CELLS/sg13g2_udp.v"
echo "built $OUT/ctrl_cosim.vvp $OUT/ctrl_cosim_gate.vvp"

# 9. dcc_trim's d_cosim object for the joint duty run (benches/dcc_joint.sp)
iverilog -g2012 -s dcc_cosim -o "$OUT/dcc_cosim.vvp" rtl/dcc_cosim.sv rtl/dcc_trim.sv
echo "built $OUT/dcc_cosim.vvp"
