# uwb_lna layout by `agbench tile uwb_lna` (2026-12-16, Magic 8.3.629, KLayout 0.30.8)

Placement: designs/uwb_lna/place.tcl. Builder: lib/tile.tcl (leaves cells/leaf.tcl, cells/pmos.tcl, spirals cells/spiral.tcl).

| cell | bounding box (um) | area (mm2) |
|---|---|---|
| lna_bias | 382.65 x 204.05 | 0.0781 |
| uwb_lna_core | 527.02 x 431.36 | 0.2273 |
| uwb_lna (core + bias, no pads) | 555.62 x 675.81 | **0.3755** (brief row: <= 0.40) |

- KLayout DRC, full deck, no density: 3 errors, all in `rppd_w4_l0p35` (XRd, l = 0.35 um):
  Rppd.a (min. GatPoly width 0.50 um), Rppd.e, Sal.a. The netlist value l=0.35u is below the kit minimum;
  the layout draws what the netlist says. Everything else: 0.
- KLayout LVS (flat copy, strict ports IN OUT VDD GND): **match**; 20 M1 and 10 M2 instances are drawn as
  separate devices, the deck's `simplify` combines parallel devices on both sides (W=100u each).
- The netlist's `uwb_lna` holds no lna_bias yet: the tiler composed the top (Xcore + Xbias, pins joined by name).

![layout](layout.png)
