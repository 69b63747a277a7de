#!/usr/bin/env bash
# Stock ORFS flow of the calibration logic, then routing violations and
# worst slack over the slow and fast corners.
# Usage: flow/run.sh RUN_FOLDER
set -euo pipefail

if [ $# -ne 1 ] || [ -z "$1" ]; then
  echo "usage: flow/run.sh RUN_FOLDER" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)

for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ] || [ ! -d "${PDK_ROOT:-}/ihp-sg13g2" ]; then
  echo "flow: FLOW_HOME must hold the ORFS flow and PDK_ROOT the ihp-sg13g2 kit" >&2
  exit 1
fi

# ORFS writes below WORK_HOME and into its working directory, so both are
# in the run folder. A fresh folder keeps make from taking old results.
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# flow to the filled layout
log=$run/flow.log
TIMEFORMAT="%R %U %S"
if ! { time "${orfs[@]}" NUM_CORES="${FLOW_CORES:-2}" finish >"$log" 2>&1; } 2>"$run/flow.time"; then
  tail -n 40 "$log" >&2
  echo "flow: the ORFS flow failed, see $log" >&2
  exit 1
fi
read -r wall user system <"$run/flow.time"
echo "flow: $(awk -v u="$user" -v s="$system" -v w="$wall" \
  'BEGIN { printf "%.2f CPU minutes, %.2f wall minutes", (u + s) / 60, w / 60 }')" >&2

# each corner in a session of its own, with the flow's extracted parasitics
results=$("${orfs[@]}" -s print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  lib=$("${orfs[@]}" -s "print-$name" | sed -n "s/^$name: //p")
  if ! STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_LIB=$lib \
      STA_SDC=$root/flow/taufbsd_cal.sdc STA_REPORT=$run/slack_$corner.txt \
      openroad -no_init -threads 1 -exit "$root/flow/corner_sta.tcl" >"$run/sta_$corner.log" 2>&1; then
    tail -n 20 "$run/sta_$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# CPU of the flow and both timing sessions, for the CI's CPU table
times >"$run/flow.times"
awk 'END { for (i = 1; i <= 2; i++) { split($i, t, /[ms]/); total += 60 * t[1] + t[2] }
  printf "cpu_s = %.1f\n", total }' "$run/flow.times"

cd "$root"
python3 -m meas.flow "$run"
