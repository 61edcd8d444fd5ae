#!/bin/sh
# lvs.sh GDS CDL TOPCELL RUNDIR -- KLayout LVS of the kit, prints match / mismatch.
# Exit status: 0 on match, 1 on mismatch, 2 on a tool failure.
set -u
if [ $# -ne 4 ]; then echo "usage: lvs.sh GDS CDL TOPCELL RUNDIR" >&2; exit 2; fi
gds=$1 cdl=$2 top=$3 run=$4
: "${PDK_ROOT:=/opt/pdk}" ; export PDK_ROOT PDK=ihp-sg13g2
: "${PYTHON_EXE:=python3}"
export KLAYOUT_PATH=${KLAYOUT_PATH:-$PDK_ROOT/ihp-sg13g2/libs.tech/klayout}
mkdir -p "$run"
log=$run/lvs.log
rm -f "$log"
"$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" \
    --layout="$gds" --netlist="$cdl" --topcell="$top" --run_dir="$run" --run_mode=deep >"$log" 2>&1
rc=$?
if grep -q "Comparison mode: PASS" "$log"; then
    echo "LVS $top: match"; exit 0
elif grep -q "Comparison mode: FAIL" "$log"; then
    echo "LVS $top: mismatch (see $log)"; exit 1
fi
echo "LVS $top: tool failure rc=$rc (see $log)"; exit 2
