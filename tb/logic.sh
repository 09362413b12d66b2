#!/usr/bin/env bash
# Logic testbench: roatix_ctrl around the real-number model, built with Verilator
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

OUT=build/logic
MODEL="model/rnm/rnm_pkg.sv model/rnm/rnm_refsrc.sv model/rnm/rnm_refbuf.sv model/rnm/rnm_dco.sv
       model/rnm/rnm_div.sv model/rnm/rnm_bbpd.sv model/rnm/rnm_analog.sv"
RTL=$(ls rtl/*.sv | grep -v -e _cosim.sv)
mkdir -p "$OUT"

# build
start=$(date +%s)
rm -rf "$OUT/obj"
if ! verilator --binary --timing -j 2 -O2 -Wall -Wno-fatal -Wno-DECLFILENAME -Wno-BLKSEQ \
        -Wno-SYNCASYNCNET -Wno-PROCASSINIT -Wno-UNUSEDSIGNAL --sched-zero-delay \
        --x-initial fast --x-assign fast -CFLAGS -O2 --top-module logic_tb \
        --Mdir "$OUT/obj" -o logic_sim $MODEL $RTL tb/logic_dcc.sv tb/logic_tb.sv \
        > "$OUT/build.log" 2>&1; then
    tail -20 "$OUT/build.log"
    echo "logic: the build failed (build/logic/build.log)" >&2
    exit 1
fi
cp "$OUT/obj/logic_sim" "$OUT/logic_sim"
built=$(date +%s)
echo "built in $((built - start)) s"

# every case
python3 tb/logic.py "$@"
echo "ran in $(($(date +%s) - built)) s"
