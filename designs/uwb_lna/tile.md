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
- Post-layout (signoff -short 1, worst of tt/27, ss/85, ff/-40), schematic -> extracted: P_DC 5.36 -> 2.95 mW,
  S21 min 10.0 -> -10.9 dB, S11 -10.9 -> -3.5 dB, S22 -10.7 -> -8.2 dB, NF50 4.66 -> 16.3 dB; see signoff.md.
  Not met: the current servo senses across XRd (about 36 ohm), so every ohm of wiring/via in the Rd path
  shifts the LNA current (wide via rows on Rd's heads raised P_DC from 1.76 to 2.95 mW). Open.

![layout](layout.png)
