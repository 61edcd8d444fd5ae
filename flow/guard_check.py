# guard_check.py -- agbench's own guard-ring check (KLayout Python, run with klayout -b -r).
# Project rule: every NMOS gate sits in the hole of a closed p+ tie ring (Activ & pSD), and every nBuLay
# region sits inside a closed NWell ring that carries an n+ tap. The kit deck checks tie distance (LU.b)
# but not that a ring is closed, so a ring with a gap or a missing ring is caught here.
# Args (-rd): gds, top, and layers "name:layer/datatype,..." from the PDK adapter.
import sys
import klayout.db as db

ly = db.Layout()
ly.read(gds)
top_cell = ly.cell(top) if top else ly.top_cell()
L = {}
for item in layers.split(","):
    name, ld = item.split(":")
    l, d = ld.split("/")
    L[name] = ly.layer(int(l), int(d))

def reg(name):
    return db.Region(top_cell.begin_shapes_rec(L[name])).merged()

activ, poly, psd, nwell, nbl = reg("Activ"), reg("GatPoly"), reg("pSD"), reg("NWell"), reg("nBuLay")
gates = (activ & poly) - psd - nwell          # NMOS channels
ptie = activ & psd                             # p+ tie diffusion
errors = []

def holes(region):
    out = db.Region()
    for p in region.each():
        for h in range(p.holes()):
            out.insert(db.Polygon(list(p.each_point_hole(h))))
    return out

def loc(p):
    b = p.bbox()
    return "(%.2f, %.2f) um" % (b.center().x * ly.dbu, b.center().y * ly.dbu)

pholes = holes(ptie)
for g in gates.merged().each():
    if db.Region(g).not_inside(pholes).is_empty():
        continue
    errors.append("NMOS gate at %s is not inside a closed p+ guard ring" % loc(g))

ntap = activ - psd
for b in nbl.each():
    # the NWell ring around the isolated well: a hole of an NWell polygon that overlaps this nBuLay
    ring = [p for p in nwell.each() if p.holes() > 0 and not db.Region(p).interacting(db.Region(b)).is_empty()]
    if not ring:
        errors.append("nBuLay at %s has no closed NWell ring around it" % loc(b)); continue
    if (db.Region(ring[0]) & ntap).is_empty():
        errors.append("NWell ring of the isolated well at %s has no n+ tap" % loc(b))

# the isolated well itself (its NWell ring) sits in the hole of a closed p+ substrate guard ring
for p in nwell.each():
    if p.holes() == 0 or (db.Region(p) & nbl).is_empty():
        continue
    if not db.Region(db.Polygon(list(p.each_point_hull()))).not_inside(pholes).is_empty():
        errors.append("isolated well at %s has no closed p+ guard ring around it" % loc(p))

print("GUARD %s: %d NMOS gates, %d isolated wells, %d errors" % (top_cell.name, gates.merged().count(), nbl.count(), len(errors)))
for e in errors[:20]:
    print("GUARD-ERROR " + e)
sys.exit(1 if errors else 0)
