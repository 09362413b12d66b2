#!/usr/bin/env bash
# Reset test of roatix_ctrl in Icarus; prints reset.unknown_outputs and its companions.
# Works in $SIGNOFF_DIR when signoff runs it, else in build/rtl/reset.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
RUN=${SIGNOFF_DIR:-$ROOT/build/rtl/reset}
mkdir -p "$RUN"
RTL="gray_counter dlf fcal lockdet seq dcc_trim regs roatix_ctrl"
SRC=()
for m in $RTL; do SRC+=("$ROOT/rtl/$m.sv"); done

iverilog -g2012 -s reset_tb -o "$RUN/reset_tb.vvp" "$ROOT/tb/reset_tb.sv" "${SRC[@]}"
vvp -n "$RUN/reset_tb.vvp" > "$RUN/reset_tb.log"
cat "$RUN/reset_tb.log"

# the figure must be there, and a number
grep -Eq '^unknown_outputs = [0-9]+$' "$RUN/reset_tb.log" || {
    echo "reset_tb printed no unknown_outputs figure" >&2
    exit 1
}
