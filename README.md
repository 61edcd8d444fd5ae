# agbench

A Tcl verification kit that carries a designer's own RF blocks on the open IHP SG13G2 process from hand analysis
and netlist to extracted sign-off and a datasheet. First design: a 3.1-10.6 GHz UWB LNA (two-stage cascade,
Rfb/Cfb feedback, inter-stage series LC current reuse, output shunt peaking, forward body bias on M1/M2 in
nBuLay-isolated sg13_lv_nmos) with its bias block `lna_bias`.

## Set-up on a fresh machine: two commands

    make          # main job: tools check, hand analysis, typical-corner benches of uwb_lna and lna_bias, Monte Carlo
    make test     # the test suite (CI runs this through .ci/run); ends with "N passed, N failed"

Needs on PATH: `tclsh` 8.6 (with tcltest), `ngspice` 45, `magic` 8.3, `klayout` 0.30, `netgen`, `openvaf`, and
the IHP kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`). `flow/check_tools.sh` checks them all and
names what is missing. agbench sets `PDK=ihp-sg13g2` itself for ngspice (a shell may carry `PDK=sky130A`, and the
kit's `.spiceinit` resolves `$PDK`). KLayout DRC/LVS run with `$PYTHON_EXE` (the kit runners' Python).

## Commands

    agbench init uwb_lna -pdk ihp-sg13g2          # never overwrites a design
    agbench hand uwb_lna                          # Tcl hand analysis from kit operating points -> designs/uwb_lna/hand.md
    agbench spec uwb_lna                          # the spec table: brief's figure beside the limit in force
    agbench run sp uwb_lna -corner mos_ss -temp 85
    agbench run noise|iip3|stab|fbb uwb_lna
    agbench corners uwb_lna -corners tt,ss,ff,sf,fs -temp -40,27,85
    agbench mc lna_bias -runs 40 -seed 11
    agbench tile | signoff | fault | datasheet uwb_lna   # later stages (see the issues); they say so and exit non-zero

Exit codes: 0 pass, 1 a spec row or check failed, 2 bad input (with the usage), 3 a tool or simulator crashed,
4 a stage not built yet.

## Layout of the repository

    bin/agbench           command line front (tclsh)
    lib/                  one file per stage: hand, bench, run, spec, corners, mc, plot, spiral, init, ...
    pdk/ihp-sg13g2.tcl    the PDK adapter: every kit path, corner section, layer and constant
    designs/<block>/      a design is data: netlist, benches (hand-written ngspice decks), spec.tcl, hand.tcl
    cells/                hand-drawn leaf cells (own Magic Tcl) and spirals
    flow/                 thin scripts around the kit's DRC/LVS runners and GDS post-steps
    templates/            what `agbench init` copies
    tests/                tcltest suite; tests/cases/ inputs the project writes, tests/fixtures/ files from elsewhere
    docs/flow.md          contracts between stages (deck rules, figure names, corners)
    docs/refs/            reference papers and index, copied by `make refs` (never retyped)
    build/                every run writes here (ignored; never committed)

Benches are plain ngspice decks a designer can run by hand: copy the deck, the design's `.spice` files and the
kit's `.spiceinit` into one folder and run `ngspice -b <deck>.cir` with `PDK_ROOT` and `PDK=ihp-sg13g2` set.
agbench does exactly that in a fresh folder under `build/runs/`, rewriting only the corner lines, `.temp` and
`.csparam` switches (see docs/flow.md).

## Corners
MOS corner with the matching resistor and capacitor corner: tt = mos_tt/res_typ/cap_typ, ss = mos_ss/res_wcs/cap_wcs,
ff = mos_ff/res_bcs/cap_bcs, sf = mos_sf/res_typ/cap_typ, fs = mos_fs/res_typ/cap_typ. Temperatures -40 to 125 C.

## Packages
Everything the brief names is installed on the machine (ngspice 45, KLayout 0.30, Magic 8.3, Netgen, xschem,
OpenVAF, the IHP kit); agbench installs nothing else. tcltest comes with Tcl 8.6.
