#!/bin/sh
# run.sh [WORK] -- extraction test: leaves + spiral Lg2 -> ext_top.gds -> lib/extract.tcl -> ngspice op+sp of the
# schematic and of the post-layout netlist. Fails (exit 1) if the post-layout Id is off by more than 3 %,
# if the netlist lacks the rfmode=1 MOS line with the schematic's size, or the spiral line.
set -e
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
W=${1:-$root/build/extract/test}; mkdir -p "$W/sch" "$W/pex"
M="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
(cd "$root" && $M cells/build_leaves.tcl "$W/leaves" >/dev/null 2>&1)
(cd "$root" && SPIRAL_FILE="$here/spirals.tcl" $M cells/build_spirals.tcl >/dev/null 2>&1)
$PYTHON_EXE "$here/make_top.py" "$W/leaves" "$root/build/spirals" "$W/ext_top.gds"
tclsh "$root/lib/extract.tcl" "$W/ext_top.gds" ext_top "$here/ext_top.spice" ext_top "$W/x"
pex=$W/x/ext_top_pex.spice
grep -q '^XM1 .* sg13_lv_nmos w=10u l=0.13u ng=4 .*rfmode=1' "$pex"
grep -q '^XL1 VDD [^ ]* GND spiral_Lg2$' "$pex"
for k in sch pex; do
  cd "$W/$k"; cp "$here/ext_top_tb.cir" .; cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
  cp "$W/x/ext_top_pex_spirals.spice" spirals.spice
  if [ $k = sch ]; then cp "$here/ext_top.spice" dut.spice; else cp "$pex" dut.spice; fi
  ngspice -b ext_top_tb.cir 2>&1 | grep '^AGB' > agb.txt; cat agb.txt | sed "s/^/$k /"
done
a=$(awk '/id_ua/{print $3}' "$W/sch/agb.txt"); b=$(awk '/id_ua/{print $3}' "$W/pex/agb.txt")
awk -v a="$a" -v b="$b" 'BEGIN { d = 100*(b-a)/a; printf "Id schematic %.2f uA, post-layout %.2f uA, %+.2f %%\n", a, b, d; exit (d < -3 || d > 3) }'
