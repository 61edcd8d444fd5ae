# place.tcl -- placement of uwb_lna for `agbench tile` (Tcl data, read by lib/tile.tcl).
# cells: layout cells built in this order; rows bottom to top; an item is an instance name or glob
# (instances in name order), or {group NAME {globs} ?ring p|none? ?rgap um? ?merge 0|1? ?bar um? ?dbot 0|1? ?gstep k? ?tie um?}:
# devices in one p+ guard ring (GND); merge 1 draws identical parallel instances as one finger array (one isolated well);
# bar: S/D strap height; dbot 1: the drain on the strap away from the gate bar (M2: its G-D becomes G-S, S2 is
# bypassed; on M1 the same swap puts the C on S1, which cost 0.5 dB of S11 for +0.1 dB of S21, measured);
# gstep k: a gate via column at every k-th column only (M2, k=3: less gate-source C in the array; on M1, k=2
# cost 0.2 dB of S11 for +0.05 dB of S21, measured); tie: gap from the array to its p+ tie ring (body), default 0.4.
# faces: per row, where the terminals escape (up: to the channel above; down: below; default down).
# The core is two rows facing one channel: devices, caps and resistors below (face up), spirals above
# (leads down), each device under the spirals it connects to, so RF nets are short runs in one channel and
# no RF net needs a spine. Every tie ring (groups, rppd third terminal) is wired to GND in metal.
# thick: RF nets whose trunks are doubled on Metal2 and whose stubs cross the channel on Metal4+5 and TopMetal1.
# top: nets whose trunks run on TopMetal2 instead (11 mohm/sq, least C to substrate), reached from each stub by a
# TopMetal1 patch with TopVia1/2 fields; they stack apart from the Metal3 trunks and share the channel's height;
# a top net's port spine outside the rows is TopMetal2 too. A stub that cannot get a patch is an error.
# widths: trunk/spine width in um per net (default 1.0; `wide` nets 4.0).
# VDD 1.0: its channel trunk feeds only NWell rings and bias resistors; 4 um of it under the RF trunks was
# 10 fF on D1 and on D2 each (measured).
# flipx: caps drawn mirrored left-right (PLUS escapes on the left), so each plate's escape faces the side its net
# runs to (Cg2: D1 from M1 on the left, G2A to Lg2 on the right; Cout: D2 from M2, OUT to the right spine).
# right: nets whose spine runs on the right edge (close to their devices). Port spines run down to the
# bottom edge only (the parent connects there). The top puts the core at the bottom: IN and OUT stay short.
# kelvin {netA inst netB inst}: a face-up rppd (the servo's sense resistor) whose two nets get their port pins
# at its heads (supply strap into head A from the bottom edge, current-free sense tap on head B; no spines),
# so no wiring or via ohms sit inside the loop lna_bias regulates (V(VDD)-V(ISNS) = k*VDD across XRd).
# uses: designs whose cells are built first (lna_bias). compose/ports: the top cell's instances;
# used only while the netlist's own top subckt lacks one of them (then joined by pin name).
set place {
    uses {lna_bias}
    cells {
        uwb_lna_core {
            script core_layout.tcl
            rows {
                {XCin_1 XCin_2 XCfb {group m1 {XM1*} merge 1 bar 1.6 tie 1.0} XRb1 XRfb XCvg1 XCvbs1 XRb3b XRb3c {skip 20} XCg2 {skip 36} XCbyp {skip 1.5} XRg2 {skip 1.5} {group m2 {XM2*} merge 1 bar 1.6 dbot 1 gstep 3 tie 1.0} XRb3a XRb2 XRb4 XRb5 XCout {skip 1} XRd}
                {XLg1 XLs1 XLd1 XLg2 XLd2}
            }
            flipx {XCg2 XCout}
            faces {up down}
            wide {VDD GND}
            widths {VDD 1.0 GND 12.0 S1 4.0 S2 4.0 D1 4.0 D2 4.0 ISNS 4.0 IN 4.0 OUT 4.0 G1A 4.0 G2A 4.0 G1 4.0 G2 4.0 G2R 4.0}
            right {OUT}
            thick {GND S1 S2 D1 D2 IN OUT G1A G2A ISNS}
            top {S1 S2 D1 D2 IN OUT G1A G2A ISNS}
            kelvin {VDD XRd ISNS XRd}
            spinex {GND 296}
            gap 2.0
        }
        uwb_lna {
            rows {
                {Xcore}
                {Xbias}
            }
            compose {Xcore uwb_lna_core Xbias lna_bias}
            ports {IN OUT VDD GND}
            wide {VDD GND}
            widths {IN 2.0 OUT 2.0}
            right {OUT}
            gap 5.0
        }
    }
}
