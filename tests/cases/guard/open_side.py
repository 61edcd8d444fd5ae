# open_side.py IN.gds TOP OUT.gds LAYERS [SLIT_NM] -- flat copy of TOP with its outermost p+ ring opened on the left:
# the Activ and pSD shapes in the ring's left 0.30 um band (leaf::ring_band p) are removed, over the whole side, or
# with SLIT_NM only a slit that high at mid-side (guard-ring gate of tests/gates_layout.test). LAYERS: "Activ:1/0,pSD:14/0".
import sys
import klayout.db as db
src, top_name, out, layers = sys.argv[1:5]
slit = int(sys.argv[5]) if len(sys.argv) > 5 else None
ly = db.Layout()
ly.read(src)
top = ly.cell(top_name)
top.flatten(True)
L = {}
for item in layers.split(","):
    name, ld = item.split(":")
    l, d = ld.split("/")
    L[name] = ly.layer(int(l), int(d))
ptie = (db.Region(top.shapes(L["Activ"])) & db.Region(top.shapes(L["pSD"]))).merged()
bb = ptie.bbox()
x0, x1 = bb.left, bb.left + int(round(0.30 / ly.dbu))
if slit is None:
    y0, y1 = bb.bottom, bb.top
else:
    y0 = (bb.bottom + bb.top) // 2 // 5 * 5   # on the 5 nm grid
    y1 = y0 + slit
cut = db.Region(db.Box(x0, y0, x1, y1))
for name in ("Activ", "pSD"):
    left = db.Region(top.shapes(L[name])) - cut
    top.shapes(L[name]).clear()
    top.shapes(L[name]).insert(left)
ly.write(out)
print("OPEN %s: Activ/pSD cut at x %.3f..%.3f, y %.3f..%.3f um" % (top_name, x0 * ly.dbu, x1 * ly.dbu, y0 * ly.dbu, y1 * ly.dbu))
