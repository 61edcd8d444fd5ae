#!/bin/sh
# stands in for the python that runs the kit's run_drc.py: prints what run_drc.py prints when its KLayout run
# segfaults (status 11) and exits 1 without a result database. It crashes the first $AGBENCH_TEST_CRASHES runs in a
# run folder (counted in crashes.count there; unset: every run), then hands over to lyrdb_python.sh, which puts the
# crafted database $AGBENCH_TEST_LYRDB in place (the planted tool crashes of the drc-crash tests)
case "${1:-}" in
*/run_drc.py) ;;
*) exec "$(dirname "$0")/lyrdb_python.sh" "$@" ;;
esac
run=
for a in "$@"; do case "$a" in --run_dir=*) run=${a#--run_dir=} ;; esac; done
n=$(cat "$run/crashes.count" 2>/dev/null || echo 0)
n=$((n + 1))
echo $n > "$run/crashes.count"
if [ -z "${AGBENCH_TEST_CRASHES:-}" ] || [ "$n" -le "$AGBENCH_TEST_CRASHES" ]; then
    echo "subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' returned non-zero exit status 11."
    exit 1
fi
exec "$(dirname "$0")/lyrdb_python.sh" "$@"
