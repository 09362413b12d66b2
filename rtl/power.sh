#!/usr/bin/env bash
# Power of the loop filter with a loop run's own activity.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[ $# -eq 7 ] || { echo "usage: rtl/power.sh REPLAY RUNDIR PRESET KPA KPT KIA KIT" >&2; exit 2; }
in=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
mkdir -p "$2"
run=$(cd "$2" && pwd)
vvp=$ROOT/build/rtl/dlf_replay.vvp
[ -f "$vvp" ] || { echo "missing $vvp (run rtl/build.sh)" >&2; exit 1; }
cd "$run"

# the recorded decisions drive the synthesised netlist; OpenSTA reads its cell pins
vvp -n "$vvp" +in="$in" +vcd="$run/dlf_act.vcd" +preset="$3" +kpa="$4" +kpt="$5" \
    +kia="$6" +kit="$7"
DLF_VCD="$run/dlf_act.vcd" DLF_SCOPE=dlf_replay/u_dlf sta -no_init -exit "$ROOT/rtl/power.tcl"
