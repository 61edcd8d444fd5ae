#!/usr/bin/env python3
"""strip_spirals.py IN.gds OUT.gds [TOP] -- flat copy of a block GDS for Magic RC extraction.

Magic has no inductor device and its TopMetal inside a spiral would short lead A to lead B. In a
flattened COPY of the layout this script:
  1. removes the spiral body: TopMetal2 134/0, TopMetal1 126/0 (and pins 134/2, 126/2) clipped at the
     IND marker 27/0; TopVia2 133/0 cuts overlapping the marker are dropped whole;
  2. places a PROBE at each lead tip, just inside the emptied marker: a minimal cap_cmim
     (TM2 pad - TopVia2 - TM1 - Vmim - MIM - Metal5 plate) whose Metal5 plate carries the unique
     label ind_<spiral>_<k>_a / _b (a = the lead on the spiral's left in its own coordinates, as LA).
     Magic extracts it as `X.. <lead net subnode> ind_<..> cap_cmim`, so after extresist the
     spiral's terminal is the exact subnode at the lead tip, even when the lead's net carries other
     labels. lib/extract.tcl replaces each probe pair by the spiral's pi subckt and deletes the probe
     plates' own R/C. (A TopMetal2 metal resistor, rm7, would be simpler, but Magic 8.3.629 extresist
     segfaults on devres devices: ResNodeAddDevice(node=NULL) in ResReadExt.c.)
  3. keeps only the top cell's own labels (leaf labels copied up by the flatten would give distinct
     nets one name) and applies the rppd post-step (fix_polyres.fix) so Magic re-reads the resistors;
  4. prints one line per spiral:  SPIRAL <spiral> <k> <label_a> <label_b>
The spiral name is the marker cell's name without "_ind" (cells/spiral.tcl draws <name>_ind in <name>).
Exit 1 if a spiral does not leave exactly two lead stubs or a probe would touch other metal.
"""
import os
import sys
import klayout.db as db

# no flow/__pycache__: a run writes under build/ only, never into the checkout
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fix_polyres  # noqa: E402

IND = (27, 0)
TM1, TM2, TV2 = (126, 0), (134, 0), (133, 0)
TM1PIN, TM2PIN = (126, 2), (134, 2)
TM1TXT, TM2TXT = (126, 25), (134, 25)
M5, M5TXT, MIM, VMIM = (67, 0), (67, 25), (36, 0), (129, 0)
# probe squares (edge in um), centred PROBE_IN um inside the marker edge at the lead
# The TopVia2 is a 3 x 3 array of cuts (0.9 um, 1.96 um pitch): its ohms sit between the lead and the terminal
# node, so one cut would add 1.1 ohm (Magic's TopVia2 value) in series with every spiral; nine add 0.12 ohm.
PROBE = {TM2: 5.6, TM1: 5.0, VMIM: 0.42, MIM: 1.6, M5: 2.6}
TV2_CUT, TV2_PITCH, TV2_N = 0.9, 1.96, 3
PROBE_IN = 2.6   # TM2 pad (5.6) then overlaps the lead stub by 0.2 um


def strip(path_in, path_out, topname=None):
    ly = db.Layout()
    ly.read(path_in)
    top = ly.cell(topname) if topname else ly.top_cell()
    if top is None:
        print(f"strip_spirals: no cell {topname} in {path_in}")
        return 1
    li = {k: ly.layer(*k) for k in (IND, TM1, TM2, TV2, TM1PIN, TM2PIN, TM1TXT, TM2TXT, M5, M5TXT, MIM, VMIM)}
    um = lambda v: int(round(v / ly.dbu))

    # 1. every spiral placement, before flattening: name, spiral cell, its transform, marker polygon
    spirals = []
    seen = set()
    it = top.begin_shapes_rec(li[IND])
    while not it.at_end():
        path = it.path()
        mcell = ly.cell(it.cell_index())
        name = mcell.name[:-4] if mcell.name.endswith("_ind") else mcell.name
        if len(path) >= 2 and ly.cell(path[-2].cell_inst().cell_index).name == name:
            # marker in <name>_ind placed in <name>: the leads live in <name>
            scell_idx = path[-2].cell_inst().cell_index
            tr = db.ICplxTrans()
            for e in path[:-1]:
                tr = tr * e.specific_cplx_trans()
        else:
            scell_idx, tr = mcell.cell_index(), it.trans()
        key = (scell_idx, str(tr))
        if key not in seen:
            seen.add(key)
            spirals.append((name, scell_idx, tr, db.Region(it.shape().polygon).transformed(it.trans())))
        it.next()

    # lead stubs = the spiral cell's own TopMetal2 outside its marker; one probe per stub
    found = []
    count = {}
    for name, scell_idx, tr, marker in spirals:
        tm2 = db.Region(ly.cell(scell_idx).begin_shapes_rec(li[TM2])).transformed(tr)
        stubs = sorted((tm2 - marker).merged().each(),
                       key=lambda p: p.bbox().transformed(tr.inverted()).center().x)
        if len(stubs) != 2:
            print(f"strip_spirals: spiral {name}: {len(stubs)} lead stubs outside the IND marker, need 2")
            return 1
        k = count.get(name, 0)
        count[name] = k + 1
        mb = marker.bbox()
        ends = []
        for p, end in zip(stubs, ("a", "b")):
            c = (db.Region(p).sized(1) & marker).bbox()    # where the lead meets the marker edge
            cx, cy = c.center().x, c.center().y
            d = um(PROBE_IN)
            # step inward from the marker edge the lead crosses
            gaps = {(0, d): abs(c.bottom - mb.bottom), (0, -d): abs(mb.top - c.top),
                    (d, 0): abs(c.left - mb.left), (-d, 0): abs(mb.right - c.right)}
            dx, dy = min(gaps, key=gaps.get)
            ends.append((f"ind_{name}_{k}_{end}", db.Point(cx + dx, cy + dy)))
        found.append((name, k, ends))

    # 2. flatten and clip
    allmark = db.Region()
    for s in spirals:
        allmark += s[3]
    allmark.merge()
    toptexts = [(lay, s.text) for lay in ly.layer_indexes() for s in top.shapes(lay).each() if s.is_text()]
    top.flatten(-1, True)   # prunes the sub-cells: only the flat top is written
    for lay in (TM1, TM2, TM1PIN, TM2PIN):
        r = db.Region(top.shapes(li[lay]))
        top.shapes(li[lay]).clear()
        top.shapes(li[lay]).insert((r - allmark).merged())
    cuts = db.Region(top.shapes(li[TV2]))
    top.shapes(li[TV2]).clear()
    top.shapes(li[TV2]).insert(cuts.not_overlapping(allmark))
    # texts: only the top cell's own labels survive (its ports)
    for lay in ly.layer_indexes():
        shapes = top.shapes(lay)
        for s in [s for s in shapes.each() if s.is_text()]:
            shapes.erase(s)
    for lay, t in toptexts:
        if lay in (li[TM1TXT], li[TM2TXT]) and \
                allmark.interacting(db.Region(db.Box(t.trans.disp, t.trans.disp).enlarged(1))).count():
            continue   # a label inside the marker would name a vanished shape
        top.shapes(lay).insert(t)
    # probes: the Metal5 plate and MIM must not touch anything already there
    for name, k, ends in found:
        for lab, pt in ends:
            sqr = lambda lay: db.Box(pt.x - um(PROBE[lay]) // 2, pt.y - um(PROBE[lay]) // 2,
                                     pt.x + um(PROBE[lay]) // 2, pt.y + um(PROBE[lay]) // 2)
            for lay in (M5, MIM, TM1):
                if not db.Region(top.shapes(li[lay])).interacting(db.Region(sqr(lay).enlarged(um(0.3)))).is_empty() \
                        and lay != TM1:
                    print(f"strip_spirals: probe {lab}: layer {lay} already drawn at the lead tip")
                    return 1
            for lay in PROBE:
                top.shapes(li[lay]).insert(sqr(lay))
            for i in range(TV2_N):
                for j in range(TV2_N):
                    cx = pt.x + um((i - (TV2_N - 1) / 2) * TV2_PITCH)
                    cy = pt.y + um((j - (TV2_N - 1) / 2) * TV2_PITCH)
                    h = um(TV2_CUT) // 2
                    top.shapes(li[TV2]).insert(db.Box(cx - h, cy - h, cx + h, cy + h))
            top.shapes(li[M5TXT]).insert(db.Text(lab, db.Trans(pt.x, pt.y)))
    ly.write(path_out)
    # 3. rppd post-step on the copy (idempotent: adds GatPoly/ExtBlock that are already there)
    fix_polyres.fix(path_out, path_out)
    for name, k, ends in found:
        print(f"SPIRAL {name} {k} {ends[0][0]} {ends[1][0]}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    sys.exit(strip(*sys.argv[1:]))
