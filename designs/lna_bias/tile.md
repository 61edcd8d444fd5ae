# lna_bias layout by `agbench tile lna_bias` (2026-12-16)

Placement: designs/lna_bias/place.tcl. Bounding box 382.65 x 204.05 um = **0.0781 mm2**.
KLayout DRC (full deck, no density): **0 errors**. KLayout LVS against the lna_bias netlist: **match**.
PMOS MPA/MPB (body = tail) sit in an NWell of their own (group `pdiff`); other PMOS share one NWell (VDD).

![layout](layout.png)
