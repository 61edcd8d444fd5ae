# uwb_lna layout by `agbench tile uwb_lna` (2026-12-16, Magic 8.3.629, KLayout 0.30.8)

Placement: designs/uwb_lna/place.tcl. Builder: lib/tile.tcl (leaves cells/leaf.tcl, cells/pmos.tcl, spirals cells/spiral.tcl).

Core (uwb_lna_core): a hand floorplan, designs/uwb_lna/core_layout.tcl (place.tcl `script core_layout.tcl`; lib/tile.tcl
sources it and calls floor::build instead of the rows/channel scheme; lna_bias and the top cell stay on that scheme).
Two tiers of spirals face a device strip 34 um tall: top tier Lg1 | Ld1 | Cbyp (leads down), bottom tier
Cin | Ls1 | Lg2 | Cout | Ld2 (spirals flipped, leads up). M1 sits under Ld1's D1 lead and Lg1's G1 lead with Ls1's S1
lead under its source strap; Cg2 beside M1's drain over Lg2's G2A lead; Lg2's G2R lead runs on a 1.5 um Metal4 line
(about 2 ohm, it keeps K > 1) into XRg2 beside M2; M2 (flipped, drain down) sits over Cout with Ld2's D2 lead under
its drain band; S2, bypassed by Cbyp, is the one long strap (TopMetal2, M2 to Ld1's S2 lead and Cbyp's plate).
RF nets are TopMetal2 straps from spiral lead to device with via fields; no RF strap crosses another RF net. GND:
Ls1's ground lead into a TopMetal2/TopMetal1 strap down to the GND pin, a strap along the bottom and up the right edge to
Cbyp. Rd sits at the bottom edge, flipped: its VDD head straight onto the VDD pin (22 um of Metal2-Metal5 and
TopMetal1), its ISNS head up a TopMetal2/TopMetal1 column to Ld2's lead (the LNA current, outside the servo's sense
loop); a current-free Kelvin tap leaves the ISNS head's Metal1 and runs down to the ISNS pin. Cvbs1 (M1's body
decoupling) sits in the strip between Cfb and Rb1 with its top plate on M1's body column; Rfb (rsil) lies along the
top of M1's ring, its D1 head at M1's drain band. Bias resistors: Rb1 beside M1,
Rb3a/Rb2 above XRg2 (their G2 heads at its head), Rb3b/c, Rb4, Rb5 upright above Cbyp. Ports at the bottom edge,
where the top cell joins them. The script follows the netlist it is drawn from: a pin whose net differs from the
floorplan's is left open (planted opens and shorts reach LVS), and sizes come from the netlist and spirals.tcl.

| cell | bounding box (um) | area (mm2) |
|---|---|---|
| lna_bias | 364.78 x 202.08 | 0.0737 |
| uwb_lna_core | 458.31 x 455.65 | 0.2088 |
| uwb_lna (core + bias, no pads) | 481.31 x 689.53 | **0.3319** (brief row: <= 0.40) |

- KLayout DRC, full deck, no density: 0 errors. KLayout LVS (flat copy, strict ports IN OUT VDD GND): match.
  Own guard-ring check: 0 errors.
- Post-layout figures and the loss budget: signoff.md and design_notes.md ("Post-layout").

![layout](layout.png)
