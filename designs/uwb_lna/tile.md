# uwb_lna layout by `agbench tile uwb_lna` (2026-12-16, Magic 8.3.629, KLayout 0.30.8)

Placement: designs/uwb_lna/place.tcl. Builder: lib/tile.tcl (leaves cells/leaf.tcl, cells/pmos.tcl, spirals cells/spiral.tcl).

Core scheme (RF): two rows facing one Metal3 channel. Bottom row (face up): Cin, Cfb, Rfb, M1, Rb1, Cvg1,
Cbyp, Cg2, Rb2, Rb3, M2, Rb4, Rb5, Rd, Cout, hung from the channel edge (short stubs). Top row: the five
spirals, leads down. No RF net needs a spine; M1 (m=39) and M2 (ng=5, m=11) are each one finger array in one
isolated well (S/D lifted along their straps by via rows, broad Metal4 stubs). Every tie ring (device group
rings, the rppd third terminal) is wired to GND in metal. Internal nets carry plain labels with their
schematic names. `{skip um}` items keep M1 under Lg1/Ls1 and M2 under Lg2 (no Metal4 conflicts).

| cell | bounding box (um) | area (mm2) |
|---|---|---|
| lna_bias | 379.88 x 202.08 | 0.0768 |
| uwb_lna_core | 570.20 x 328.34 | 0.1872 |
| uwb_lna (core + bias, no pads) | 596.00 x 564.22 | **0.3363** (brief row: <= 0.40) |

- KLayout DRC, full deck, no density: 3 errors, all in XRd (rppd l = 0.35 um, netlist value below the kit's
  0.5 um): Rppd.a, Rppd.e, Sal.a. Everything else: 0.
- KLayout LVS (flat copy, strict ports IN OUT VDD GND): **match**. Own guard-ring check: 0 errors.
- Post-layout: see signoff.md. Layout debug of 2026-12-16 (tt/27, sp bench, ideal servo, netlist of 02:40):

  | step | P_DC mW | S21 min dB | S11 max dB |
  |---|---|---|---|
  | schematic | 5.23 | 11.57 | -13.6 |
  | extracted, before (old layout, older netlist) | 2.89 | -10.3 | -3.8 |
  | Kelvin XRd + gate/S/D via fields + wider trunks | 4.63 | -2.05 | -4.6 |
  | + sense tap at B's far end, rppd postsim=1 | 4.88 | -1.78 | -4.7 |
  | same, every extracted R shorted (diagnostic) | 5.54 | 7.76 | -5.7 |
  | same, every extracted C removed (diagnostic) | 4.88 | 3.89 | -6.9 |
  | same, R shorted and C removed (diagnostic) | 5.54 | 11.88 | -9.7 |
  | same, pre_layout=1 instead of 0 (diagnostic) | 4.88 | -4.71 | -5.2 |

  DC (measured on the op): before, the sensed loop held 16 ohm of VDD wiring (7 ohm of the 4 um VDD trunk
  across the block, 4 ohm of via rows on Rd's 0.5 um head strip) and 16 ohm between Rd's bottom head and
  the ISNS port, which sat downstream on the current path, against Rd's 39 ohm: I = 0.171 V / 71 ohm.
  Now (`kelvin {VDD XRd ISNS XRd}` in place.tcl): the VDD pin is a 12.6 um Metal5+TopMetal1 strap into
  head A from the bottom edge, ISNS's pin a current-free Metal3 tap at head B's far end, no spines for
  either; 3.5 ohm remain VDD pin -> head A (1.4 ohm of it the head contact that the kit model also
  holds, hence rppd postsim=1 in lib/extract.tcl), 0 ohm on the ISNS side. Remaining P_DC gap 7 %.
  Gate: a Via1/Via2 at every source column onto a Metal3 strap along the gate bar (was one single-via
  stack: 39 ohm in series with G1 and G2). S and D straps doubled on Metal2/Metal3 along the whole array.
  RF, open: the gap is spread over every net. Extracted R alone costs about 9.5 dB of S21 (largest
  single nets: GND 1.9 dB (common ground through one 10 um trunk and the left spine), S2 1.3 dB,
  S1 0.8 dB), extracted C about 5.7 dB (wiring C per net: D1 183 fF, S2 161, D2 128, G1A 121, VG1 113,
  G2 109, VBS 106, G1 95, S1 87, IN 80, G2A 68, OUT 54 fF). With both removed the layout is within
  0.3 dB of the schematic, so the device mapping (MOS terminals, spirals, rfmode, pre_layout=0) is right.
  Next: ground plane on Metal1/Metal2 under the core with many GND pins, RF nets on Metal5/TopMetal1
  with short straight runs instead of the shared Metal3 channel, smaller stubs on RF nets.
- DRC: besides XRd's 3, MIM.g on XCin (w=l=81.65 um, the retuned netlist's size is above the kit's MIM
  maximum), netlist-forced. Core area grew to 0.2602 mm2 and the block to 0.4146 mm2 (> 0.40), mostly
  from the retuned netlist (XRb3 l=192 um makes the bottom row 194 um tall; Cin 81.65 um).

![layout](layout.png)
