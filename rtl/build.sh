#!/usr/bin/env bash
# Build and check the dlf logic; run from anywhere, writes into build/rtl/.
#   rtl/build.sh            unit bench (RTL), synthesis, unit bench (netlist),
#                           both d_cosim objects
#   rtl/build.sh power VCD  OpenSTA power of the netlist with the activity in VCD
#                           (a dlf_act.vcd written by a deck run with dlf_gate=1)
# Each step stops the script on failure (set -e, pipefail).
# Tools: Icarus Verilog 13 (iverilog, vvp), Yosys with read_slang, OpenSTA (sta).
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
