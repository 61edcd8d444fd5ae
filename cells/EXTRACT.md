# Parasitic extraction (lib/extract.tcl, flow/strip_spirals.py)

`extract::run gds top {netlist.spice subckt} pins outdir` -> `outdir/<subckt>_pex.spice`
(script form: `tclsh lib/extract.tcl GDS TOP NETLIST SUBCKT OUTDIR ?"PINS"?`). The bench decks include the
result instead of the schematic netlist (same `.subckt` name and pin order); spirals.spice stays
included (`<subckt>_pex_spirals.spice` beside it holds the same pi subckts for decks without it).

Steps:
1. `flow/strip_spirals.py` writes a FLAT copy: TopMetal2/TopMetal1 (and pins) inside each IND
   marker 27/0 are cut away, TopVia2 cuts on the marker are dropped. Each lead tip gets a PROBE, a
   1.6 x 1.6 um cap_cmim just inside the marker, with its Metal5 plate labelled
   `ind_<spiral>_<k>_a|b`. Leaf labels copied up by the flatten are removed, because otherwise
   distinct nets would share names. fix_polyres is applied so Magic re-reads the rppd.
2. Magic, batch: `extract do resistance; extract all; ext2sim; extresist tolerance 10; extresist all;
   ext2spice lvs; cthresh 0; extresist on`. The layout is already flat.
3. Rewrite:
   - Each probe pair becomes `X<inst> <tipA> <tipB> <sub> spiral_<name>`. The tips are the exact
     extresist subnodes at the leads.
   - The probe plates' own R and C are dropped, and the nodes inside each probe's TopMetal2 pad (a 5.7 um square
     around the terminal, positions from the .res.ext) are merged into the terminal: the pad, its TopVia2 field and
     TopMetal1 sit where the real layout has the spiral, yet extresist counted them as 0.1-0.5 ohm per lead.
   - MOS fingers are regrouped into the schematic's instances, keeping the same split, w and ng.
     The fingers are oriented like the schematic and chained along shared diffusion. One instance's
     finger subnodes are joined into one node. ad/as/pd/ps come from the layout.
   - `rfmode=1` goes on every sg13_lv_nmos, with `pre_layout=0` (the kit's switch for extracted
     netlists).
   - R/C devices are checked against the schematic by model and size, and named after it.
   - C lines on dangling nodes are dropped.
   - Any size/count/pin mismatch is an error; the netlist is kept as `.bad`.

Why probes: a lead net usually carries a port label too, so a label at the tip would lose the name
race, and extresist makes a node only at devices and one label. Why not a TopMetal2 metal
resistor (rm7, 134/29): Magic 8.3.629 segfaults on it. The crash is in
`ResNodeAddDevice(node=NULL)` (ResReadExt.c:305), with the devres line in extract or extresist.
Patching the line to rsubckt makes extresist look for a poly resistor at that spot, and it then
fails on the nets.

## Measured (2026-12-16, Magic 8.3.629, ngspice-45, tt 27 C)

Test top, `tests/cases/extract/run.sh`, 2.6 s in all; extraction takes 0.45 s. The top holds
nmos_iso w=2.5u x nf 4 as one rfmode=1 instance, rppd_w2_l10, cmim_10x10 and spiral Lg2, wired
VDD -Lg2- X -rppd- D, with Cout from D.

| | schematic | post-layout |
|---|---|---|
| devices | XM1 w=10u ng=4, XR1, XC1, XL1 | same sizes; `XL1 VDD X.t1 GND spiral_Lg2` |
| R / C | - | 31 R, 30 C (22.4 fF); 2 R + 5 C of probes dropped, 1 dangling C dropped |
| Id (VG 0.6, VB 0.3 V) | 343.18 uA | 337.23 uA (-1.7 %) |
| Id with every extracted R set to 1 mOhm | | 343.18 uA (0.001 %) |
| S21 at 6 GHz | -11.42 dB | -11.86 dB |

The whole Id difference is extracted wiring R, mostly the source/GND path (about 3 ohm per finger
strap plus about 7 ohm of Metal2/vias). Devices, rppd and cap match the schematic exactly.

Spiral C, double counting. Magic C-only extraction of the same top:

| | VDD + X net C to substrate |
|---|---|
| spiral metal kept (A and B shorted) | 20.11 fF |
| stripped copy | 8.79 + 3.72 = 12.51 fF |

So the 7.6 fF of the spiral body is gone from Magic's C, and only the pi model carries it. The pi
model's Cox is 2 x 2.1 = 4.2 fF, below Magic's 7.6 fF, which includes the TM1 underpass and
fringe. Flagged for lib/spiral.tcl.

The probes add less than 0.01 fF to the kept nets (measured with the probes removed: VDD
8.791 -> 8.788 fF). Their coupling to the plates, 0.16-0.23 fF, is dropped with the plates.

uwb_lna_core from the tiler's build/tile/uwb_lna/uwb_lna.gds (work in progress, 2026-12-16 02:0x):
- Extraction takes 4.8 s.
- 30 MOS instances rebuilt with the schematic's split (20 x w=5u ng=2, 10 x w=10u ng=5, all
  rfmode=1); 13 R/C devices match by size; 5 spirals.
- 10297 R, 2651 C, 3.04 pF in total.
- The netlist drops into designs/uwb_lna/benches/sp.cir unchanged (`.include uwb_lna.spice`
  swapped) and runs.

sp.cir results, servo bench:

| | schematic | post-layout |
|---|---|---|
| P_DC | 5.71 mW | 1.55 mW |
| S21 max | 13.4 dB | -13.1 dB |
| S11 max | -11.2 dB | -2.7 dB |

At fixed VG1 = 0.62 V, P_DC is 5.44 mW schematic and 2.89 mW post-layout. With every R shorted it
is 5.435 mW (0.1 % off), but S21 at 6 GHz is still 4.1 dB against 13.0 dB. The layout, not the
device mapping, is the cause:
- GND segments of 384 kOhm, 325 kOhm and 44 kOhm: GND reaches parts only through well or
  diffusion, not metal.
- About 0.2-0.3 pF of routing C on G1, OUT, G2, D1 and D2.

Limits:
- Which finger subnode an instance uses comes from a majority vote. For internal nets the drain
  and source orientation follows the majority; the PSP device is symmetric.
- Magic's extresist gives no node at a net's second label.
- Spiral leads outside the marker are extracted like any wiring.
