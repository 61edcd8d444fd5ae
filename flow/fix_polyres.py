#!/usr/bin/env python3
"""fix_polyres.py IN.gds [OUT.gds] -- post-step after Magic's GDS write for poly resistors.

Magic writes the rppd body only on PolyRes 128/0. The kit (and the KLayout LVS deck, and Magic's
own GDS reader) expect GatPoly 5/0 under the body and ExtBlock 111/0 around the resistor poly.
Per cell: add GatPoly under every PolyRes shape, then ExtBlock = (resistor poly) sized by 0.2 um.
Without OUT the file is rewritten in place. Prints one line per fixed cell.
"""
import sys
import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
EXT_GROW_UM = 0.2   # ExtBlock beyond the resistor poly (the kit cell uses >= 0.18)


def fix(path_in, path_out):
    ly = db.Layout()
    ly.read(path_in)
    lpr = ly.layer(*POLYRES)
    lpo = ly.layer(*GATPOLY)
    lex = ly.layer(*EXTBLOCK)
    grow = int(round(EXT_GROW_UM / ly.dbu))
    nfix = 0
    for c in ly.each_cell():
        pres = db.Region(c.shapes(lpr)).merged()
        if pres.is_empty():
            continue
        # GatPoly under the body, merged with the heads so the body and heads are one poly shape.
        poly = (db.Region(c.shapes(lpo)) + pres).merged()
        c.shapes(lpo).clear()
        c.shapes(lpo).insert(poly)
        ext = poly.interacting(pres).sized(grow)
        ext = (db.Region(c.shapes(lex)) + ext).merged()
        c.shapes(lex).clear()
        c.shapes(lex).insert(ext)
        nfix += 1
        print(f"fix_polyres: {c.name}: GatPoly under {pres.count()} PolyRes shape(s), ExtBlock +{EXT_GROW_UM} um")
    ly.write(path_out)
    return nfix


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    fix(sys.argv[1], sys.argv[-1])
