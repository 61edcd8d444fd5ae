#!/bin/sh
# check_tools: what agbench runs and cannot install itself (ngspice, Magic, KLayout, Netgen, xschem, OpenVAF, the
# IHP kit) and the Python of its KLayout scripts ($PYTHON_EXE, `make venv`). Prints each tool's own version line
# once, names each missing one with what would be right, exits 1 when anything is missing.
# Every tool is asked in its batch form with no input: none may open a window or wait at a console.
here=$(dirname "$0")
fail=0
miss() { echo "MISSING $1: $2"; fail=1; }
found() { command -v "$1" >/dev/null 2>&1; }
first() { printf '%s\n' "$1" | grep -m1 "$2"; }   # first line of $1 matching $2

echo "tools:"
if found tclsh; then
    v=$(echo 'puts "[info patchlevel] (tcltest [package require tcltest])"' | tclsh 2>&1)
    case $v in
        *tcltest\ [0-9]*) echo "  tclsh $v" ;;
        *) echo "  tclsh $(echo 'puts [info patchlevel]' | tclsh 2>&1)"
           miss tcltest "tclsh has no tcltest package (Debian: apt-get install tcl8.6)" ;;
    esac
else miss tclsh "not on PATH (Tcl 8.6 with tcltest; Debian: apt-get install tcl8.6 tcl)"; fi

if found ngspice; then echo "  $(first "$(ngspice -v </dev/null 2>&1)" 'ngspice-' | sed 's/^\** *//')"
else miss ngspice "not on PATH (ngspice 45 with OSDI; agbench runs ngspice -b)"; fi

if found magic; then echo "  magic $(magic -dnull -noconsole --version </dev/null 2>&1 | tail -1)"
else miss magic "not on PATH (Magic 8.3 built with Tcl; agbench runs magic -dnull -noconsole)"; fi

klv=""
if found klayout; then klv=$(first "$(klayout -b -v </dev/null 2>&1)" 'KLayout'); echo "  $klv"
else miss klayout "not on PATH (KLayout 0.30.8, the binary the kit's run_drc.py/run_lvs.py start)"; fi

if found netgen; then echo "  $(first "$(netgen -batch </dev/null 2>&1)" '^Netgen')"
else miss netgen "not on PATH (Netgen 1.5 built with Tcl)"; fi

# xschem tries an X server whenever DISPLAY is set, even in batch: asked with DISPLAY unset
if found xschem; then echo "  $(first "$(env -u DISPLAY xschem -x -q --version </dev/null 2>&1)" 'XSCHEM')"
else miss xschem "not on PATH (xschem 3.4; agbench views netlists a symbol with xschem -q -x -n -s)"; fi

if found openvaf; then echo "  $(first "$(openvaf --version </dev/null 2>&1)" '[Oo]pen[Vv][Aa][Ff]')"
else miss openvaf "not on PATH (OpenVAF, the Verilog-A compiler for ngspice's OSDI; agbench views)"; fi

# the Python of flow/*.py and the kit's runners: klayout.db and numpy at the pins of flow/requirements.txt
py=${PYTHON_EXE:-python3}
if found "$py"; then
    v=$("$py" -c 'import sys, klayout.db as d, numpy as n; print(sys.version.split()[0], d.__version__, n.__version__)' </dev/null 2>&1)
    case $v in
        [0-9]*\ [0-9]*\ [0-9]*)
            set -- $v
            echo "  python $1 ($py), klayout module $2, numpy $3"
            [ -n "$klv" ] && [ "KLayout $2" != "$klv" ] && echo "  note: the klayout module $2 is not the KLayout binary's version (${klv#KLayout })"
            for p in klayout numpy; do
                want=$(sed -n "s/^$p==//p" "$here/requirements.txt" 2>/dev/null)
                [ "$p" = klayout ] && have=$2 || have=$3
                [ -n "$want" ] && [ "$have" != "$want" ] && echo "  note: $p $have in $py, flow/requirements.txt pins $want (make venv)"
            done ;;
        *) miss "python modules" "$py cannot import klayout.db and numpy ($(printf '%s\n' "$v" | tail -1)); run \`make venv\` (build/venv with flow/requirements.txt) or set PYTHON_EXE to a Python that has them" ;;
    esac
else miss python "PYTHON_EXE=$py is not a program (run \`make venv\`: build/venv/bin/python)"; fi

# the kit: its ngspice .spiceinit loads the OSDI models; DRC/LVS runners, magicrc and xschemrc as agbench uses them
root=${PDK_ROOT:-/opt/pdk}
kit=$root/ihp-sg13g2
if [ -d "$kit" ]; then
    # no file of the kit states its version: its CHANGELOG's newest entry stands for it
    cl=$(grep -m1 '^## ' "$kit/CHANGELOG.md" 2>/dev/null | sed 's/^## *//')
    echo "  kit $kit${cl:+ (CHANGELOG.md newest entry: $cl)}"
    kitok=1
    for f in libs.tech/ngspice/.spiceinit libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py \
             libs.tech/magic/ihp-sg13g2.magicrc libs.tech/xschem/xschemrc; do
        [ -f "$kit/$f" ] || { kitok=0; miss kit "no $kit/$f (the IHP Open PDK's ihp-sg13g2 with libs.tech as released)"; }
    done
    osdi=$(sed -n "s/^osdi *'\(.*\)'.*/\1/p" "$kit/libs.tech/ngspice/.spiceinit" 2>/dev/null)
    [ -n "$osdi" ] || { kitok=0; miss kit "$kit/libs.tech/ngspice/.spiceinit loads no OSDI model (it should load psp103.osdi and the others)"; }
    for o in $osdi; do
        o=$(printf '%s' "$o" | sed "s#\$PDK_ROOT#$root#; s#\$PDK#ihp-sg13g2#")
        [ -f "$o" ] || { kitok=0; miss kit "no OSDI model $o (the kit's libs.tech/ngspice/osdi, compiled with OpenVAF)"; }
    done
    # ngspice loads them the way every bench does: the kit's .spiceinit beside a deck
    if found ngspice && [ $kitok = 1 ]; then
        d=$(mktemp -d)
        cp "$kit/libs.tech/ngspice/.spiceinit" "$d/"
        printf 'osdi load check\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n' >"$d/c.cir"
        e=$(cd "$d" && PDK_ROOT=$root PDK=ihp-sg13g2 ngspice -b c.cir </dev/null 2>&1 | grep -i "couldn't be loaded\|error opening osdi")
        rm -rf "$d"
        [ -z "$e" ] || miss kit "ngspice cannot load the kit's OSDI models (they must be compiled for this ngspice):
$e"
    fi
else miss kit "no $kit (the IHP Open PDK's ihp-sg13g2; set PDK_ROOT to the folder that holds it, default /opt/pdk)"; fi

if [ $fail = 0 ]; then echo "tools: all found"; else echo "tools: something is missing (above); agbench cannot run without it"; fi
exit $fail
