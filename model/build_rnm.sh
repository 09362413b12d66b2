#!/bin/bash
# Builds the real-number model around the real logic with Verilator into build/model/.
set -euo pipefail
cd "$(dirname "$0")/.."

OUT=build/model
MODEL="model/rnm/rnm_pkg.sv model/rnm/rnm_refsrc.sv model/rnm/rnm_refbuf.sv
       model/rnm/rnm_dco.sv model/rnm/rnm_div.sv model/rnm/rnm_bbpd.sv model/rnm/rnm_analog.sv"
FLAGS=(--binary --timing -j 2 -O2 -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-SYNCASYNCNET -Wno-PROCASSINIT -Wno-fatal --sched-zero-delay
       -CFLAGS -O2 --x-initial fast --x-assign fast)
mkdir -p "$OUT"

build() {
    local name=$1 top=$2
    shift 2
    rm -rf "$OUT/obj_$name"
    verilator "${FLAGS[@]}" --top-module "$top" --Mdir "$OUT/obj_$name" -o "$name" \
        $MODEL "$@" > "$OUT/$name.build.log" 2>&1 || { cat "$OUT/$name.build.log"; exit 1; }
    cp "$OUT/obj_$name/$name" "$OUT/$name"
    echo "built $OUT/$name ($(grep -c '^%Warning' "$OUT/$name.build.log") warnings, $OUT/$name.build.log)"
}

# the loop filter alone, driven as the transistor loop bench drives it
build rnm_dlf rnm_dlf_top rtl/dlf.sv model/rnm/rnm_dlf_top.sv
# the whole logic (roatix_ctrl), cold or preset start
build rnm_ctrl rnm_ctrl_top $(ls rtl/*.sv | grep -v -e _cosim.sv) model/rnm/rnm_ctrl_top.sv
# the whole logic on the transistor loop bench's start
build rnm_loop rnm_loop_top $(ls rtl/*.sv | grep -v -e _cosim.sv) model/rnm/rnm_loop_top.sv
