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
    echo "LVS $top: mismatch (see $log)"
    # the first mismatching devices and nets, layout beside schematic, read from the kit run's database
    db=$(ls "$run"/*.lvsdb 2>/dev/null | head -1)
    [ -n "$db" ] && "$PYTHON_EXE" - "$db" <<'PY'
import sys, klayout.db as db
l = db.LayoutVsSchematic(); l.read(sys.argv[1]); x = l.xref()
nm = lambda o: o.expanded_name() if o else "(none)"
for cp in x.each_circuit_pair():
    bad = [("device", d) for d in x.each_device_pair(cp) if d.status() != db.NetlistCrossReference.Match]
    bad += [("net", n) for n in x.each_net_pair(cp) if n.status() != db.NetlistCrossReference.Match]
    for kind, p in bad[:8]:
        print(f"  {kind} layout {nm(p.first())} <-> schematic {nm(p.second())}")
    if len(bad) > 8:
        print(f"  ... {len(bad) - 8} more in {(cp.first() or cp.second()).name}")
PY
    exit 1
fi
echo "LVS $top: tool failure rc=$rc (see $log)"; exit 2
