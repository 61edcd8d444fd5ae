#!/usr/bin/env python3
"""make_top.py LEAFDIR SPIRALDIR OUT.gds -- test top for the extraction step (tests/cases/extract).

Places one nmos_iso_w2p5_nf4, one rppd_w2_l10, one cmim_10x10 and the spiral Lg2 and wires them as
ext_top.spice: VDD -Lg2- X -rppd- D, nmos D/G/S=GND/B=VB (NWell ring to VDD), cmim D -> OUT.
Wiring is plain rectangles in um; via stacks are single cuts (this cell is for extraction, not DRC).
"""
import sys
import klayout.db as db

# GDS layer numbers of the metal stack, bottom up: (metal, via above it)
STACK = [((8, 0), (19, 0)), ((10, 0), (29, 0)), ((30, 0), (49, 0)), ((50, 0), (66, 0)),
         ((67, 0), (125, 0)), ((126, 0), (133, 0)), ((134, 0), None)]
PAD = [0.6, 0.6, 0.6, 0.6, 1.0, 2.4, 3.0]    # metal pad edge per level (um)
CUT = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]    # via cut edge per level (um)
LEVEL = {"M1": 0, "M2": 1, "M3": 2, "M4": 3, "M5": 4, "TM1": 5, "TM2": 6}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ext_top")


def rect(level, x0, y0, x1, y1):
    lay = STACK[LEVEL[level]][0]
    top.shapes(ly.layer(*lay)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def sq(layer, x, y, a):
    top.shapes(ly.layer(*layer)).insert(db.DBox(x - a / 2, y - a / 2, x + a / 2, y + a / 2))


def stack(x, y, lo, hi, pad=None):
    """Via stack at (x, y) from metal level lo to hi (names as in LEVEL); pad overrides the metal edge."""
    a, b = LEVEL[lo], LEVEL[hi]
    for k in range(a, b + 1):
        sq(STACK[k][0], x, y, pad or PAD[k])
        if k < b:
            sq(STACK[k][1], x, y, CUT[k])


def label(level, name, x, y):
    m = STACK[LEVEL[level]][0]
    top.shapes(ly.layer(m[0], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def place(path, x, y):
    ly.read(path)   # merges the file's cells into ly
    return None


leafdir, spdir, out = sys.argv[1:4]
for f in (f"{leafdir}/nmos_iso_w2p5_nf4.gds", f"{leafdir}/rppd_w2_l10.gds",
          f"{leafdir}/cmim_10x10.gds", f"{spdir}/Lg2.gds"):
    ly.read(f)
for name, x, y in (("Lg2", 0, 0), ("rppd_w2_l10", 26, -75), ("nmos_iso_w2p5_nf4", 25.83, -86),
                   ("cmim_10x10", 35, -95)):
    top.insert(db.DCellInstArray(ly.cell(name).cell_index(), db.DTrans(db.DVector(x, y))))

# spiral lead A (TM2, x -29..-25) down to the VDD pin, lead B (x 25..29) down to a stack at y=-52
rect("TM2", -29, -45, -25, -83)
label("TM2", "VDD", -27, -60)
rect("TM2", 25, -45, 29, -53)
stack(27, -52, "M2", "TM2")
# X: M2 from the stack to the rppd A head (abs y -64.72)
rect("M2", 26.8, -52, 27.2, -64.72)
stack(27, -64.72, "M1", "M2")
# D: rppd B head (y -75.28) to the nmos drain strap (M2, y -82.74..-82.34)
stack(27, -75.28, "M1", "M2")
rect("M2", 26.8, -75.28, 27.2, -82.5)
# D to the cmim top plate (PLUS, TM1): M2 right to x=40, stack up, TM1 down onto the plate
rect("M2", 27, -78.8, 40, -79.2)
stack(40, -79, "M2", "TM1")
rect("TM1", 38.8, -79, 41.2, -86)
# OUT: cmim bottom plate (MINUS, M5) extended right
rect("M5", 46, -89, 50, -91)
label("M5", "OUT", 49, -90)
# G: nmos gate bar (M1, rel 0.36..1.98 x 2.7..2.96) extended, via up, M2 right to the G pin
ox, oy = 25.83, -86
rect("M1", ox + 1.8, oy + 2.7, ox + 2.1, oy + 2.96)
# narrow pad: the drain finger strap (M2) ends 0.19 um to the left
stack(ox + 2.0, oy + 2.83, "M1", "M2", pad=0.26)
rect("M2", ox + 2.0, oy + 2.63, 40, oy + 3.03)
label("M2", "G", 39, oy + 2.83)
# B: p+ ring of the nmos (rel -0.55, 1.415) to the VB pin on the left
stack(ox - 0.55, oy + 1.415, "M1", "M2")
rect("M2", ox - 0.55, oy + 1.215, 18, oy + 1.615)
label("M2", "VB", 18.5, oy + 1.415)
# NW ring (rel -2.7) to VDD: M3 over to the TM2 VDD line
stack(ox - 2.7, oy + 5.0, "M1", "M3")
rect("M3", ox - 2.7, oy + 4.8, -27, oy + 5.2)
stack(-27, oy + 5.0, "M3", "TM2")
# GND: nmos source strap (rel 1.17, -0.63) and the rppd tie ring (rel -0.65, 5) to an M2 bus at x=15
# (source: five Via1 cuts along the strap and 2 um Metal2, so the wiring adds ~1 ohm, not ~16)
for k in range(5):
    sq((19, 0), ox + 0.25 + 0.45 * k, oy - 0.63, 0.19)
rect("M2", ox + 0.02, oy - 0.83, ox + 2.32, oy - 0.43)
rect("M2", ox + 0.17, oy - 0.83, ox + 2.17, -93)
rect("M2", 14, -91, ox + 2.17, -93)
stack(26 - 0.65, -70, "M1", "M2")
rect("M2", 15, -69.8, 26 - 0.65, -70.2)
rect("M2", 14, -70, 16, -95)
label("M2", "GND", 15, -94)

ly.write(out)
print(f"make_top: wrote {out} ({top.dbbox()})")
