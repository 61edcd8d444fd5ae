# agbench

A Tcl verification kit that carries a designer's own RF blocks on the open IHP SG13G2 process from hand analysis
and netlist to extracted sign-off and a datasheet. First design: a 3.1-10.6 GHz UWB LNA (two-stage cascade,
Rfb/Cfb feedback, inter-stage series LC current reuse, output shunt peaking, forward body bias on M1/M2 in
nBuLay-isolated sg13_lv_nmos) with its bias block `lna_bias`.

## Set-up on a fresh machine: two commands

    make          # main job: hand analysis, 15 PVT points, Monte Carlo, sign-off of lna_bias and uwb_lna, views, datasheet
    make test     # the test suite (CI runs this through .ci/run); ends with "N passed, N failed"

CI runs the short forms of the benches at tt/27, ss/85 and ff/-40 (fewer points, never fewer checks), a 10-run
Monte Carlo, both sign-offs (kit DRC and LVS, guard rings, extraction, every spec row after extraction with a 40-run
Monte Carlo on the extracted cells), the planted faults, and every gate just inside and just past its limit. The
post-layout two-tone bench (about 19 min per PVT point on the extracted netlist) runs in `make signoff` only.

**The list of unmet figures** (tests/cases/unmet.tcl) is printed by `make test` (so by `.ci/run`) on every run, just
before its last line: every check measured and missed, every check CI does not run, and every row, cell and fault of
the brief not built yet. The tests fail when an unlisted check fails, when a listed check passes, and when a
not-built item exists. A spec row whose bench did not run is MISSING and fails; a test file that errors at top level
or a skipped test counts as failed.

Needs on PATH (not installed by the project): `ngspice` 45, `magic` 8.3, `klayout` 0.30.8, `netgen`, `xschem`,
`openvaf`, and the IHP kit at `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`) with its ngspice `.spiceinit` and
OSDI models. `flow/check_tools.sh` (`make check-tools`, run by `make` and `make test`) checks them all, prints each
one's version line and names what is missing. `.ci/run` installs the rest on a fresh Debian machine:
`flow/install_debian.sh` checks each Debian package and runs apt-get only for the missing ones (`tcl8.6` and `tcl` for
`tclsh` 8.6 with tcltest, `make`, `coreutils`, `findutils`, `git`, `dash`; `python3` and `python3-venv` only when
the venv's Python cannot make a venv). `make venv` (run by `make` and `make test`) makes `build/venv` from `python3` (or `VENV_PYTHON`) with
the exact pins of `flow/requirements.txt` (klayout 0.30.8, the KLayout binary's version; numpy 2.4.6), once: it is
kept while its stamp holds the pins' checksum. The Makefile sets `PYTHON_EXE` to `build/venv/bin/python`: KLayout
DRC/LVS (the kit's runners) and flow/*.py run with it. CI runs the tests with `HOME` an empty folder.

A test run leaves the checkout as it found it: tests write only under build/, each run into a folder of its own
(`build/<stage>/<name>-N`, made atomically, never shared by two workers), and the committed reports, LEF, plots, views
and datasheet are written by `make`, never by `make test`; the last test (tests/zz_tree.test) holds
`git status --porcelain` empty. Each test file passes alone (`tclsh tests/all.tcl -file <name>.test`): a test makes
what it needs. One thread per ngspice run, fixed seeds, and limits by count, never by seconds: the kit's DRC runs
with one thread and no time limit, a KLayout crash is run again up to 3 runs in all (`AGBENCH_DRC_TRIES`) and is
then a tool failure (docs/flow.md, "Run folders, threads and limits"). agbench sets
`PDK=ihp-sg13g2` itself for ngspice (a shell may carry `PDK=sky130A`, and the kit's `.spiceinit` resolves `$PDK`).

## Commands

    agbench init uwb_lna -pdk ihp-sg13g2          # never overwrites a design
    agbench hand uwb_lna                          # Tcl hand analysis from kit operating points -> designs/uwb_lna/hand.md
    agbench spec uwb_lna                          # the spec table: brief's figure beside the limit in force, and whether
                                                  # the limits are the brief's table's (docs/refs/brief.md)
    agbench run sp uwb_lna -corner mos_ss -temp 85
    agbench run noise|iip3|stab|fbb uwb_lna
    agbench corners uwb_lna -corners tt,ss,ff,sf,fs -temp -40,27,85
    agbench mc lna_bias -runs 40 -seed 11
    agbench tile uwb_lna                          # own Magic Tcl placement + routing from designs/<b>/place.tcl, area per block
    agbench signoff uwb_lna                       # KLayout DRC (full deck) + LVS, own guard-ring check, Magic RC extraction,
                                                  # benches re-run post-layout beside the schematic figures, per-net loss
                                                  # budget and pre/post curves, the 40-run Monte Carlo on the extracted
                                                  # cells -> signoff.md (-budget 0: without the budget; -publish 0: the
                                                  # report stays in the run folder)
    agbench fault uwb_lna m1_w_half | -list | -mutants -n 5 -seed 1
    agbench views uwb_lna                         # xschem symbol, Verilog-A model (OpenVAF) checked against transistor level
    agbench datasheet uwb_lna                     # Markdown datasheet from measured results, SVG plots, CSV curves, .s2p

Exit codes: 0 pass, 1 a spec row or check failed, 2 bad input (with the usage), 3 a tool or simulator crashed,
4 a stage not built yet.

## Layout of the repository

    bin/agbench           command line front (tclsh)
    lib/                  one file per stage: hand, bench, run, spec, corners, mc, plot, spiral, init, ...
    pdk/ihp-sg13g2.tcl    the PDK adapter: every kit path, corner section, layer and constant
    designs/<block>/      a design is data: netlist, benches (hand-written ngspice decks), spec.tcl, hand.tcl, place.tcl
                          (uwb_lna also core_layout.tcl: the hand floorplan of its core in Magic Tcl)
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
The tools the brief names (ngspice 45, KLayout 0.30, Magic 8.3, Netgen, xschem, OpenVAF, the IHP kit) are on the
machine and checked, not installed. `.ci/run` installs the missing Debian packages of flow/install_debian.sh, and
`make venv` the Python packages agbench imports (klayout, numpy) at the pins of flow/requirements.txt into build/venv.

## State of the design (measured, 2026-12-16, session 6)
- Schematic level with the real bias block inside, all 15 PVT points (full-form benches, `make corners`): **every row
  passes**. Worst case (session 6): P_DC 5.987 mW (ff/85), S21 min 10.37 dB (ss/85), NF50 4.12 dB (sf/85), IIP3
  -7.905 dBm (ss/-40), K 1.114 (ss/-40), S11 -11.22 dB (fs/-40), S22 -10.26 dB (ff/-40), S12 -25.02 dB (fs/-40). The
  servo drop across Rd is k*VDD = VDD/18 (67 mV); Rfb is salicided poly (rsil) since session 6 and the passives were
  re-tuned with the extracted netlist in the loop (designs/uwb_lna/design_notes.md, session 6). No limit was moved.
  Full grid: about 2.5 min on 8 jobs.
- Monte Carlo after extraction (measured 2026-12-17, `agbench signoff`, 40 runs, seed 11): LNA current spread 4.15 %
  with both cells extracted (uwb_lna), 3.99 % with lna_bias extracted (schematic 3.92 %). With 10 runs the extracted
  lna_bias read 5.20 % at seed 11: sign-off always runs the brief's 40.
- lna_bias: all rows pass at the 15 PVT points and after extraction (designs/lna_bias/signoff.md); Monte Carlo spread
  of the LNA current 3.92 % (3 sigma, 40 runs, seed 11; the OTA offset is a larger share of the 67 mV drop).
- Layout: the LNA core is a hand floorplan (designs/uwb_lna/core_layout.tcl, Magic Tcl, drawn by `agbench tile` through
  place.tcl `script`; spirals in two tiers facing a device strip, RF nets as short TopMetal2 straps, the servo's sense
  resistor Rd at the VDD pin with a Kelvin tap); lna_bias and the top cell use the rows/channel tiler. DRC 0 errors on
  the kit's full deck (no density), LVS match (strict ports), guard-ring check clean, uwb_lna with lna_bias 0.332 mm2.
  **After extraction every row passes at tt/27, ss/85 and ff/-40 except S11** (designs/uwb_lna/signoff.md): S11
  -7.6 dB at ss/85 (schematic -11.5); S21 min 10.06 dB, S22 -10.05 dB, NF50 4.44 dB there, with margins under 0.1 dB.
  The layout adds ~110 fF of substrate C at the input (Cin's bottom plates) and lowers stage-1 loop gain; the re-tune
  spent the schematic's S11 margin on the other rows (design_notes.md, session 6, "What is left").
  The extraction writes an m=k MOS instance back as its k units, as drawn, each at its own subnodes: the kit's RF
  model puts its gate resistance once per instance (one 39-finger M1 had carried 40 ohm in its gate). Magic's extresist
  counted every coupling capacitor twice (Magic issue #550; lib/extract.tcl keeps each net's substrate C once), and
  counted the spiral probes' own pads and via fields (merged into the spiral terminal since session 6). signoff.md
  lists the parasitics per net of each extracted cell; the top cell's own short wiring between the two extracted
  cells is not extracted (said in signoff.md).
- Planted faults (`agbench fault`): a spec row counts as catching a fault only at a PVT point (of all 15, short
  form) where the good block passes that row; a row the good block already misses there cannot count.
- What is not met, not run in CI or not built is in tests/cases/unmet.tcl (printed by every CI run); CI holds every
  other check to PASS and fails on any difference from that list.
- Kit DRC (run_drc.py) runs with 2 threads under a 20-minute limit (flow/drc.sh): with 8 threads KLayout 0.30.8
  segfaulted once and hung once on this block; with 2 it segfaulted once more (session 6), so drc.sh runs the deck a
  second time when KLayout itself crashed, and says so.
- Magic's resistance extraction puts a port's node at its label: a plain label of a port's name elsewhere on the net
  (or the corner of a wide pin's label) moves it (designs/uwb_lna/design_notes.md, session 6); pins are labelled at their centre.
- Magic extracts a 0.5 um rsil head as 42 ohm (the kit's model: 9 ohm, which postsim=1 hands to the extraction).
- Magic 8.3.629 extresist adds coupling caps to the substrate C of both nets while keeping them (issue #550): corrected
  in lib/extract.tcl (test extract-decouple).
- KLayout LVS `simplify` merges parallel devices, so M1 (m=39) is compared as one device of the summed width.
- ngspice-45: `destroy all` inside a Monte Carlo loop crashes with the PSP models (the MC deck avoids it).
- Magic 8.3.629 crashes on metal resistors in resistance extraction; spirals are cut out of a GDS copy and
  replaced by their pi models with probe caps at the lead tips (lib/extract.tcl, cells/EXTRACT.md); the nodes inside
  each probe's pad are merged into the spiral terminal (extresist counted the probe's TopVia2 field as 0.1-0.5 ohm).
