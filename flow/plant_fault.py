# plant_fault.py -- plant a layout fault into a copy of a GDS (KLayout Python, klayout -b -r).
# -rd gds=in.gds -rd out=out.gds -rd top=CELL -rd mode=... -rd layers="name:l/d,..."
#   guard_ring_missing: the p+ tie rings (Activ & pSD with a hole) are removed from Activ, flattened
#   tm2_spacing_cut:    a 3 um TopMetal2 bar is placed 1.5 um beside the widest TopMetal2 shape (TM2.b = 2.0 um)
#   cut_net:            Metal layers cut by a 0.5 um gap across the box -rd box="x0,y0,x1,y1" (um) on -rd layer=name
#   short_box:          a Metal bar painted over the box on -rd layer=name (shorts what it touches)
import klayout.db as db

ly = db.Layout()
ly.read(gds)
c = ly.cell(top)
L = {}
for item in layers.split(","):
    name, ld = item.split(":")
    l, d = ld.split("/")
    L[name] = ly.layer(int(l), int(d))
um = lambda v: int(round(float(v) / ly.dbu))

def flat(name):
    return db.Region(c.begin_shapes_rec(L[name])).merged()

def replace(name, region):
    c.flatten(True)
    c.shapes(L[name]).clear()
    c.shapes(L[name]).insert(region)

if mode == "guard_ring_missing":
    activ, psd = flat("Activ"), flat("pSD")
    rings = [p for p in (activ & psd).each() if p.holes() > 0]
    if not rings:
        raise SystemExit("plant_fault: no closed p+ ring found to remove")
    # the outermost ring: the substrate guard ring around the whole group
    outer = max(rings, key=lambda p: p.bbox().area())
    replace("Activ", activ - db.Region(outer))
    print("planted guard_ring_missing: the outer p+ ring of %d removed" % len(rings))
elif mode == "tm2_spacing_cut":
    tm2 = flat("TopMetal2")
    if tm2.is_empty():
        raise SystemExit("plant_fault: no TopMetal2 in %s" % top)
    b = max(tm2.each(), key=lambda p: p.bbox().width()).bbox()
    bar = db.Box(b.right + um(1.5), b.bottom, b.right + um(4.5), b.top)
    c.shapes(L["TopMetal2"]).insert(bar)
    print("planted tm2_spacing_cut: bar at x=%.2f um, 1.5 um from TopMetal2" % (bar.left * ly.dbu))
elif mode in ("cut_net", "short_box"):
    x0, y0, x1, y1 = [um(v) for v in box.split(",")]
    m = flat(layer)
    if mode == "cut_net":
        replace(layer, m - db.Region(db.Box(x0, y0, x1, y1)))
    else:
        c.shapes(L[layer]).insert(db.Box(x0, y0, x1, y1))
    print("planted %s on %s at %s" % (mode, layer, box))
else:
    raise SystemExit("plant_fault: unknown mode '%s'" % mode)
ly.write(out)
