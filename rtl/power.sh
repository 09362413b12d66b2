#!/usr/bin/env bash
# The loop filter's power with a loop run's own activity (R10): the recorded
# decisions drive the synthesised netlist (tb/dlf_replay.sv, built by
# rtl/build.sh into build/rtl/dlf_replay.vvp), whose cell-pin activity
# OpenSTA reads at the typical Liberty (rtl/power.tcl).
#   rtl/power.sh REPLAY_FILE RUNDIR PRESET KP_ACQ KP_TRK KI_ACQ KI_TRK
# Prints power_logic_mw and its parts; fails when any step fails.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
[ $# -eq 7 ] || { echo "usage: rtl/power.sh REPLAY RUNDIR PRESET KPA KPT KIA KIT" >&2; exit 2; }
in=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
mkdir -p "$2"
run=$(cd "$2" && pwd)
vvp=$ROOT/build/rtl/dlf_replay.vvp
[ -f "$vvp" ] || { echo "missing $vvp (run rtl/build.sh)" >&2; exit 1; }
cd "$run"
vvp -n "$vvp" +in="$in" +vcd="$run/dlf_act.vcd" +preset="$3" +kpa="$4" +kpt="$5" \
    +kia="$6" +kit="$7"
DLF_VCD="$run/dlf_act.vcd" DLF_SCOPE=dlf_replay/u_dlf sta -no_init -exit "$ROOT/rtl/power.tcl"
