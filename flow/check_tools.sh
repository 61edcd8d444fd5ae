#!/bin/sh
# check_tools: every tool agbench runs, and the kit; names what is missing and how to get it
fail=0
for t in tclsh ngspice magic klayout netgen openvaf xschem; do
  command -v $t >/dev/null 2>&1 || { echo "missing tool: $t (agbench needs it on PATH)"; fail=1; }
done
root=${PDK_ROOT:-/opt/pdk}
[ -f "$root/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ] || { echo "missing kit: $root/ihp-sg13g2 (set PDK_ROOT to the folder holding ihp-sg13g2)"; fail=1; }
[ -f "$root/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" ] || { echo "missing kit OSDI models under $root/ihp-sg13g2/libs.tech/ngspice/osdi"; fail=1; }
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || { echo "missing Tcl package tcltest (apt-get install tcl8.6)"; fail=1; }
[ $fail = 0 ] && echo "tools: tclsh ngspice magic klayout netgen openvaf xschem and the ihp-sg13g2 kit found"
exit $fail
