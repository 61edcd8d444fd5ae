# lna_bias layout by `agbench tile lna_bias` (2026-12-16)

Placement: designs/lna_bias/place.tcl. Bounding box 379.88 x 202.08 um = **0.0768 mm2**.
KLayout DRC (full deck, no density): **0 errors**. KLayout LVS against the lna_bias netlist: **match**.
PMOS MPA/MPB (body = tail) sit in an NWell of their own (group `pdiff`); other PMOS share one NWell (VDD).
Each rppd's tie ring (third terminal) is wired to GND in metal; internal nets (vp, vn, inp, ...) carry
plain labels, so the extracted netlist keeps the schematic names (`.ic v(xbias.vp)` works post-layout).

![layout](layout.png)
