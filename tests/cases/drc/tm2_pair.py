# tm2_pair.py OUT.gds -- cell tm2_pair: two pairs of TopMetal2 (134/0) bars, 3 x 10 um each (test drc-tm2-space).
# Pair at y 0..10: 2.000 um apart (exactly TM2.b); pair at y 30..40: 1.995 um apart (one 5 nm grid step less).
# Both pairs in one cell so one run of the full deck (about 20 s) shows both sides of the limit: the count is 1
# and its edge pair lies at y 30..40. Bars stay narrower than 5 um and shorter than 50 um, so the recommended TM2.bR
# (5 um for wide, long lines) does not apply. Drawn here with klayout.db, not copied from any kit cell.
import sys
import klayout.db as db
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("tm2_pair")
tm2 = ly.layer(134, 0)
for y, gap in ((0, 2000), (30000, 1995)):
    top.shapes(tm2).insert(db.Box(0, y, 3000, y + 10000))
    top.shapes(tm2).insert(db.Box(3000 + gap, y, 6000 + gap, y + 10000))
ly.write(sys.argv[1])
