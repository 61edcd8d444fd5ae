#!/bin/sh
# stands in for the python that runs the kit's run_drc.py (tests/gates_layout.test): called with run_drc.py, it puts
# the crafted result database $AGBENCH_TEST_LYRDB into --run_dir under the real name (<gds stem>_<top>_full.lyrdb)
# and exits as run_drc.py does (0 clean, 1 violations); any other call (drc.sh's own counting) runs the real python
real=${AGBENCH_REAL_PYTHON:-/opt/eda/bin/python3}
case "${1:-}" in
*/run_drc.py) ;;
*) exec "$real" "$@" ;;
esac
run= gds= top=
for a in "$@"; do
    case "$a" in
    --run_dir=*) run=${a#--run_dir=} ;;
    --path=*) gds=${a#--path=} ;;
    --topcell=*) top=${a#--topcell=} ;;
    esac
done
if [ -z "$run" ] || [ -z "$gds" ] || [ -z "$top" ] || [ ! -f "${AGBENCH_TEST_LYRDB:-}" ]; then
    echo "lyrdb_python.sh: need --run_dir, --path, --topcell and AGBENCH_TEST_LYRDB" >&2; exit 2
fi
stem=$(basename "$gds" .gds)
cp "$AGBENCH_TEST_LYRDB" "$run/${stem}_${top}_full.lyrdb" || exit 2
if grep -q "<item>" "$AGBENCH_TEST_LYRDB"; then exit 1; fi
exit 0
