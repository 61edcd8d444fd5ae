#!/bin/sh
# drc.sh GDS TOPCELL RUNDIR -- full KLayout DRC deck of the kit (no density), prints the error count.
# Exit status: 0 when clean, 1 when there are violations, 2 on a tool failure.
set -u
if [ $# -ne 3 ]; then echo "usage: drc.sh GDS TOPCELL RUNDIR" >&2; exit 2; fi
gds=$1 top=$2 run=$3
: "${PDK_ROOT:=/opt/pdk}" ; export PDK_ROOT PDK=ihp-sg13g2
: "${PYTHON_EXE:=python3}"
export KLAYOUT_PATH=${KLAYOUT_PATH:-$PDK_ROOT/ihp-sg13g2/libs.tech/klayout}
mkdir -p "$run"
log=$run/drc.log
rm -f "$run"/*_full.lyrdb   # never read a stale result
# threads: the deck takes --density_thr as its thread count (default: every core). KLayout 0.30.8 segfaulted once
# and hung once with 8 threads, and crashed twice in a row in its maximal deck with 2, on uwb_lna; with 1 thread it
# ran clean every time measured (docs/flow.md), so agbench runs it with 1. No time limit (limits are counts): a crash
# (run_drc.py reports its klayout run "returned non-zero exit status N" and leaves no result database) is said, its
# log kept as drc.log.K, and the deck run again, AGBENCH_DRC_TRIES times in all (3); then it is a tool failure.
thr=1
tries=${AGBENCH_DRC_TRIES:-3}
case "$tries" in ''|*[!0-9]*|0*) echo "DRC $top: bad AGBENCH_DRC_TRIES '$tries'; expected a whole number of runs, 1 or more (default 3)"; exit 2 ;; esac
k=1
while :; do
    "$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
        --path="$gds" --topcell="$top" --run_dir="$run" --no_density --density_thr="$thr" >"$log" 2>&1
    rc=$?
    if [ $rc -eq 1 ] && ! ls "$run"/*_full.lyrdb >/dev/null 2>&1 && grep -q "returned non-zero exit status" "$log"; then
        st=$(grep -o "returned non-zero exit status [0-9]*" "$log" | tail -1 | grep -o "[0-9]*$")
        mv "$log" "$log.$k"
        if [ $k -ge "$tries" ]; then
            echo "DRC $top: KLayout crashed (status $st) in each of $tries runs (see $log.1 to $log.$k): tool failure"; exit 2
        fi
        echo "DRC $top: KLayout crashed (status $st; see $log.$k), run $k of $tries, running the deck once more"
        k=$((k + 1))
        continue
    fi
    break
done
# run_drc.py exits 1 on violations too; anything else is a crash
if [ $rc -gt 1 ]; then echo "DRC $top: kit DRC exited with status $rc (crashed; see $log)"; exit 2; fi
# Count items in the result databases ourselves, so a crashed run cannot read as clean.
db=$(ls "$run"/*_full.lyrdb 2>/dev/null | head -1)
if [ -z "$db" ]; then echo "DRC $top: no result database (see $log)"; exit 2; fi
# Count rules and violations from the result database, so a crashed run cannot read as clean.
"$PYTHON_EXE" - "$db" "$top" <<'PY'
import sys, xml.etree.ElementTree as ET
from collections import Counter
r = ET.parse(sys.argv[1]).getroot()
rules = [c.findtext('name') for c in r.find('categories').findall('category')]
items = r.find('items').findall('item')
c = Counter(i.findtext('category').strip("'") for i in items)
print(f"DRC {sys.argv[2]}: {len(rules)} rules checked, {sum(c.values())} errors")
# each rule with its first error: the cell it sits in and the shape (um, in that cell's coordinates)
first = {}
for i in items:
    first.setdefault(i.findtext('category').strip("'"), (i.findtext('cell'), (i.findtext('values/value') or '')[:90]))
for k, v in sorted(c.items()):
    print(f"  {k}: {v} (first in {first[k][0]}: {first[k][1]})")
sys.exit(1 if c else 0)
PY
