#!/bin/sh
# stands in for the python that runs the kit's run_drc.py: prints what run_drc.py prints when its KLayout run
# segfaults (status 11) and exits 1 without a result database, every time (the planted tool crash of test drc-crash)
echo "subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' returned non-zero exit status 11."
exit 1
