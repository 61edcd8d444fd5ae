# cells/ -- hand-drawn leaf cells for IHP SG13G2

`leaf.tcl` paints every layer itself in Magic (no `magic::gencell`, no kit cell copied).
All procs take micrometres. `build_leaves.tcl` draws one instance of each leaf as its own
cell and writes GDS (post-fixed by `flow/fix_polyres.py`).

## Procs (cells/leaf.tcl)

| proc | what | pins |
|---|---|---|
| `leaf::nmos_iso name w l nf` | nf-finger sg13_lv_nmos (w per finger), gates joined by a contacted poly bar + Metal1; S fingers strapped in Metal1 below, D fingers via Via1 to a Metal2 strap above; p+ tie ring (0.4 um away), 1.0 um p-well gap, 2.0 um NWell ring with 0.6 um n+ tap contact band, nBuLay (`dnwell`) 1.0 um into the NWell ring | D (M2) G S B NW (M1) |
| `leaf::rppd name w l ?tie?` | PolyRes body w x l, 0.43 um poly heads with one ContBar each, Metal1 0.05 um around each bar (CntB.h1), optional p+ tie ring (default on) | A B SUB (M1) |
| `leaf::cmim name w l` | MIM w x l on Metal5 (0.6 um enclosure + 1 um tab), MIM via field inset 0.2 um, TopMetal1 on it | PLUS (TM1) MINUS (M5) |
| `leaf::ring_corner name kind ?which?` | ring corner, kind p (p+ tie, band 0.30 um) or n (n+ tap in NWell, band 0.78 um); which = ll/lr/ul/ur | - |
| `leaf::ring_straight name kind len ?h/v?` | straight ring piece, contact strip 0.2 um short of each end | - |
| `leaf::guard_ring kind x0 y0 x1 y1 ?pin? ?seg?` | tiles corners + straights (nominal 2 um) around the clear area x0..x1, y0..y1 in the current edit cell | optional pin |

Helpers: `leaf::rect`, `leaf::ring`, `leaf::pin` (paints metal under each label, so Magic connects it),
`leaf::ptie_ring`, `leaf::start`/`leaf::open`/`leaf::finish`/`leaf::place`.

## Run

```sh
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 PYTHON_EXE=/opt/eda/bin/python3
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
      cells/build_leaves.tcl [outdir]          # default build/leaves/ (also Tcl var ::leaf_out)
cd build/leaves
for c in nmos_iso_w2p5_nf4 nmos_iso_w2_nf16 rppd_w2_l10 cmim_10x10 nmos_iso_in_pring; do
  ../../flow/drc.sh $c.gds $c run/drc_$c
  ../../flow/lvs.sh $c.gds ../../tests/cases/leaves/$c.cdl $c run/lvs_$c
done
../../flow/drc.sh guard_p_10x10.gds guard_p_10x10 run/drc_gp   # rings: DRC only (see below)
```

`flow/drc.sh GDS TOP RUNDIR` prints `DRC TOP: <rules> rules checked, <n> errors` and one line per
violated rule; exit 1 if n > 0. `flow/lvs.sh GDS CDL TOP RUNDIR` prints `match`/`mismatch`; exit 1
on mismatch, 2 if the tool failed.

## Measured (2026-12-16, Magic 8.3.629, KLayout 0.30.8, full deck, --no_density)

| cell | size (um) | Magic DRC | KLayout DRC (862 rules) | KLayout LVS |
|---|---|---|---|---|
| nmos_iso_w2p5_nf4 (w 2.5, l 0.13, nf 4) | 9.74 x 11.89 | 0 | 0 | match (`M D G S B sg13_lv_nmos W=10u L=0.13u`) |
| nmos_iso_w2_nf16 (w 2, l 0.13, nf 16) | 15.86 x 11.39 | 0 | 0 | match (W=32u) |
| rppd_w2_l10 (with tie ring) | 3.60 x 12.46 | 0 | 0 | match (`rppd w=2u l=10u`, 3rd terminal SUB) |
| rsil_w0p5_l3 (with tie ring, gap 0.6) | 2.36 x 5.72 | - | 0 | match (`rsil w=0.5u l=3u`, 3rd terminal SUB; 2026-12-17; with the 0.5 um gap: 4 x EXTB.c) |
| cmim_10x10 | 12.20 x 11.20 | 0 | 0 | match (`cap_cmim w=10u l=10u`, A=100p) |
| guard_p_10x10 (p+ ring, 10x10 clear) | 10.60 x 10.60 | 0 | 0 | n/a (no device) |
| guard_n_10x10 (n+ ring in NWell) | 11.56 x 11.56 | 0 | 0 | n/a (no device) |
| nmos_iso_in_pring (nmos_iso_w2p5_nf4 in a tiled p+ ring, SUB) | 11.34 x 13.55 | 0 | 0 | match, B separate from SUB |

Build of all seven: about 1 s. KLayout DRC 8-12 s per cell, LVS 3-4 s.

Checks that fail when they should (measured):
- nBuLay (32/0) removed from `nmos_iso_in_pring`: LVS extracts `B|SUB` -> mismatch.
- Schematic W=8u instead of 10u (NMOS), l=12u instead of 10u (rppd): mismatch.

## Findings and limits

- **ContBar in Magic 8.3.629.** The heads get ContBar through the `MASKHINTS_CONTBAR` cell property.
  Measured: the hint values act in units of 0.02 um, not the documented ones. A rectangle over
  the top head alone was ignored, and rectangles that reach far enough spread bars onto every
  contact in the cell. The hint is also not written to the `.mag`, so it is lost on reload.
  `leaf::rppd` therefore sets one rectangle over heads and body, and draws its tie ring as four
  separate contact strips that stay legal if Magic writes them as bars. Write the GDS in the
  same Magic session as the drawing (build_leaves.tcl does).
- **rppd needs flow/fix_polyres.py** after `gds write`: GatPoly 5/0 under PolyRes, ExtBlock 111/0 =
  resistor poly + 0.2 um. Without it KLayout LVS finds no resistor (see notes).
- **Guard rings alone cannot be LVS'd** with the kit deck. A cell with no device has its circuit
  purged, so an empty `.subckt` compares as "Netlists don't match". The rings are covered instead by DRC
  and by `nmos_iso_in_pring`, where a tiled ring sits around a device.
  (The deck's `ptap1`/`ntap1` tap devices need the Substrate marker and a `sub!`/`well` TEXT,
  which these leaves do not draw.)
- In strict port mode, KLayout does not flag a schematic port (SUB) whose layout net has no device.
- The NW pin of nmos_iso is a floating net in KLayout LVS: the deck never connects nBuLay to NWell.
  Tie it to VDD in the parent.
- Guard-ring sides round up to whole 0.01 um pieces, so the clear area can grow by less than n x 0.01 um.
