#!/usr/bin/env python3
"""spiral_marks.py GDS [OUT] -- add the inductor recognition layers Magic cannot write.

For every cell holding an IND marker (27/0, Magic type `inductor`) the KLayout LVS deck needs:
  IND pin 27/2  where each lead (TopMetal1/TopMetal2) crosses the marker's bottom edge,
  IND text 27/25 `LA` on the left lead, `LB` on the right lead,
  TEXT 63/0 `inductor2` inside the marker.
Pins are found from the drawn geometry (no numbers passed in), so a layout without two leads at the
marker edge is reported and exits 1 instead of being marked.
"""
import sys
import klayout.db as db

IND, INDPIN, INDTXT, TEXT = (27, 0), (27, 2), (27, 25), (63, 0)
TM1, TM2 = (126, 0), (134, 0)
PIN_HALF_UM = 1.0   # pin reaches 1 um either side of the marker edge


def mark(path, out):
    ly = db.Layout()
    ly.read(path)
    li = {k: ly.layer(*k) for k in (IND, INDPIN, INDTXT, TEXT, TM1, TM2)}
    half = int(round(PIN_HALF_UM / ly.dbu))
    done = 0
    for c in ly.each_cell():
        ind = db.Region(c.shapes(li[IND])).merged()
        if ind.is_empty():
            continue
        for layer in (INDPIN, INDTXT, TEXT):   # idempotent: re-running replaces the marks
            c.shapes(li[layer]).clear()
        for mk in ind.each():
            b = mk.bbox()
            band = db.Region(db.Box(b.left, b.bottom - half, b.right, b.bottom + half))
            metal = (db.Region(c.shapes(li[TM1])) + db.Region(c.shapes(li[TM2]))).merged()
            pins = sorted((p for p in (metal & band).merged().each()), key=lambda p: p.bbox().left)
            if len(pins) != 2:
                print(f"spiral_marks: cell {c.name}: {len(pins)} leads at the marker edge, need 2")
                return 1
            for p, name in zip(pins, ("LA", "LB")):
                c.shapes(li[INDPIN]).insert(p)
                ctr = p.bbox().center()
                # text just inside the marker so it interacts with the port (pin AND core)
                c.shapes(li[INDTXT]).insert(db.Text(name, db.Trans(ctr.x, b.bottom + half // 2)))
            c.shapes(li[TEXT]).insert(db.Text("inductor2", db.Trans(b.center().x, b.center().y)))
            done += 1
    if not done:
        print(f"spiral_marks: no IND marker in {path}")
        return 1
    ly.write(out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    sys.exit(mark(sys.argv[1], sys.argv[-1]))
