# uwb_lna layout by `agbench tile uwb_lna` (2026-12-16, Magic 8.3.629, KLayout 0.30.8)

Placement: designs/uwb_lna/place.tcl. Builder: lib/tile.tcl (leaves cells/leaf.tcl, cells/pmos.tcl, spirals cells/spiral.tcl).

Core scheme (RF): two rows facing one channel. Top row: the five spirals, leads down, in the order
Lg1 | Ls1 | Ld1 | Lg2 | Ld2, each spiral's netlist node order chosen so the lead a device needs faces it (Ls1 GND-first,
Ld1 D1-first, Ld2 D2-first; their pi models are symmetric). Bottom row (face up, hung from the channel edge):
Cin, Cfb, Rb1, then M1 under the Ls1 (S1) and Ld1 (D1) leads, Rfb, Cvg1, Rb3b/c, Cg2 midway to Lg2, the GND
port spine in the gap (`spinex`), Cbyp under Ld1's S2 lead, M2 under the Lg2 (G2) and Ld2 (D2) leads with its
bias resistors beside it, Cout, and the Kelvin-sensed Rd under Ld2's ISNS lead. M1 (m=39) and M2 (m=9) are each one
finger array in one isolated well with 1.6 um S/D straps (`bar 1.6`), the S strap lifted to Metal4 over its length.
RF nets with large currents (`thick`) have trunks doubled on Metal2 and stubs on Metal4+5+TopMetal1.

| cell | bounding box (um) | area (mm2) |
|---|---|---|
| lna_bias | 379.88 x 202.08 | 0.0768 |
| uwb_lna_core | 564.10 x 339.13 | 0.1913 |
| uwb_lna (core + bias, no pads) | 590.90 x 575.01 | **0.3398** (brief row: <= 0.40) |

- KLayout DRC, full deck, no density: 0 errors. KLayout LVS (flat copy, strict ports IN OUT VDD GND): match.
  Own guard-ring check: 0 errors.
- Post-layout figures and the loss budget: signoff.md and design_notes.md ("Post-layout").

![layout](layout.png)
