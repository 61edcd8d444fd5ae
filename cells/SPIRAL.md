# Spiral inductor generator (TopMetal2, IHP SG13G2)

Files:

- `cells/spiral.tcl`: the generator, in Magic Tcl. Geometry is integer nm on the 5 nm grid.
- `cells/build_spirals.tcl`: draws every spiral and writes the GDS and CDL.
- `flow/spiral_marks.py`: adds the IND pin, text and `inductor2` marks to the GDS.
- `tests/cases/spirals/*.cdl`: expected netlists for the test geometries, written by hand and not by the generator.

## Procs (`source cells/spiral.tcl` inside Magic)

| proc | what it does |
|---|---|
| `spiral_cell name shape turns width spacing din` | Draws `<name>_ind` (the spiral and the IND marker) and `<name>` (an instance of `<name>_ind` plus ports `A` and `B` on TopMetal2). `shape` is `square` or `octagon`. `turns` is an integer ≥ 1. width, spacing and din are in µm. din is the inner diameter across the flats. |
| `spiral_bbox shape turns width spacing din` | `{x0 y0 x1 y1}` in µm. The origin is the spiral centre; the leads hang below. |
| `spiral_remove_turn name shape turns width spacing din` | Planted fault `spiral_turn_removed`. The innermost turn is left out and the outer extent is kept, so din grows by 2(w+s). |
| `spiral_spacing_cut name shape turns width spacing din ?gap?` | Planted fault. A 2 µm wide TopMetal2 bar sits `gap` µm (default 1.5) to the right of the outer turn. This breaks TM2.b (2 µm). |
| `spiral::geometry ...` | Returns the geometry as a dict, without using Magic. It runs in plain `tclsh`. |

Layout:

- **Outer extent:** D = din + 2(n−1)s + 2nw.
- **Turns:** each turn is one separate TopMetal2 (`metal7`) polygon, because the deck counts `nr_r` from the polygons.
- **Joins between turns:** a cut of max(s, 2 µm) in the right arm of each turn, bridged by a TopMetal1 (`metal6`) strip with TopVia2 (`via6`) pads of w × w. Magic places the 0.9 µm cuts itself.
- **Inner end:** a via pad, then a TopMetal1 underpass down under the turns. It runs right below the spiral and becomes lead B. Lead B goes to TopMetal2 just outside the marker.
- **Lead A:** the outer turn's left arm run downward, with a 2 µm jog inward.
- **Octagon geometry:** the 45° edges are lines x±y = c with c on the 5 nm grid, so every vertex is on the grid and every angle is exact. The diagonal width and spacing are rounded *up*: the deck reads the minimum, and that minimum is then exactly w and s from the straight arms.
- **IND marker 27/0:** Magic type `inductor` writes it. It also writes 148/0 and the x/23 fill blockers, which are harmless: DRC is clean.
- **Marks from `spiral_marks.py`:** IND pin 27/2, texts LA/LB on 27/25 and `inductor2` on 63/0. The script finds the two leads where they cross the marker's bottom edge, so it works from geometry and takes no numbers.

Found in the deck's code (`custom_extractor.lvs`, `calc_ind_params`) and measured:

- **How d is read:** the deck takes the extent edges that touch neither a port nor an edge that touches a port. With both ports on the bottom edge only, that leaves the top edge, which equals D.
- **Flush lead gives d=0:** in the first draft lead A was flush with the left edge. Extraction gave `d=0u` and LVS failed. That is why both leads are now inset 2 µm.
- **Turn count:** `nr_r` is the number of TopMetal2 polygons inside the marker. That is why lead B is TopMetal1 inside the marker: a TopMetal2 piece there would count as an extra turn.
- **Single turn:** the inner end stops one spacing from its own lead, so the deck reads s from that gap. Before this fix, Ls1 extracted `s=27.363u` and failed.
- **Strict port mode:** the LA/LB texts sit in `<name>_ind`, and the top cell has only A and B. It passes.

## How to run (from the repo root)

```sh
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
M="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
$M cells/build_spirals.tcl                               # designs/uwb_lna/spirals.tcl -> build/spirals/<name>.gds/.cdl
SPIRAL_SET=test SPIRAL_FAULTS=1 $M cells/build_spirals.tcl   # test geometries + <name>_turn_removed, <name>_tm2cut
sh flow/drc.sh build/spirals/sq2.gds sq2 /tmp/drc_sq2                                 # expect 0 errors
sh flow/lvs.sh build/spirals/sq2.gds tests/cases/spirals/sq2.cdl sq2 /tmp/lvs_sq2     # expect match
sh flow/lvs.sh build/spirals/sq2_turn_removed.gds tests/cases/spirals/sq2_turn_removed.cdl sq2_turn_removed /tmp/lvs_f  # expect mismatch
sh flow/drc.sh build/spirals/sq2_tm2cut.gds sq2_tm2cut /tmp/drc_f                      # expect TM2.b errors
```

- **Other geometry files:** `SPIRAL_FILE=path` reads a different geometry file.
- **Faults for one-turn spirals:** a spiral with only one turn gets no `_turn_removed` variant.
- **LVS tolerance on w, s, d:** the deck's 5 % (`custom_devices.lvs`) is taken by KLayout of the mean of layout and schematic value, so around a drawn value it spans -4.88 % .. +5.13 %. Measured on sq2 (w=10u): 10.51u match, 10.515u mismatch, 9.515u match, 9.51u mismatch (test `lvs-ind-w-*` in tests/gates_layout.test).
- **LVS exit status:** `run_lvs.py` exits 0 even when the comparison fails. Use `flow/lvs.sh` or grep for `Comparison mode: PASS`.
- **Extracted line:** `lvs_*/<name>_extracted.cir`.

## Measured (2026-12-16, Magic 8.3, KLayout 0.30.8)

Build time: about 0.35 s of Magic for each spiral. DRC takes about 7 s wall for each cell, and LVS 2.5–3.7 s.

Test geometries. "DRC" is the full deck with `--no_density`.

| cell | DRC | LVS | extracted |
|---|---|---|---|
| sq2 (square, 2 turns, w=10, s=2.1, din=30) | 0 errors | match | `inductor w=10u s=2.1u d=30u nr_r=2` |
| sq3 (square, 3 turns, same w/s/din) | 0 | match | `w=10u s=2.1u d=30u nr_r=3` |
| oct2 (octagon, 2 turns, w=6, s=2, din=60) | 0 | match | `w=6u s=2u d=60u nr_r=2` |
| oct3 (octagon, 3 turns, same w/s/din) | 0 | match | `w=6u s=2u d=60u nr_r=3` |
| sq2_turn_removed / sq3_turn_removed | 0 | **mismatch** | `d=54.2u nr_r=1` / `d=54.2u nr_r=2` |
| oct2_turn_removed / oct3_turn_removed | 0 | **mismatch** | `d=76u nr_r=1` / `d=76u nr_r=2` |
| sq2/sq3/oct2/oct3 `_tm2cut` | **TM2.b: 4** | – | – |

Design spirals from `designs/uwb_lna/spirals.tcl` as of this run. All are octagons with spacing 2 µm.

| cell | turns | width (µm) | din (µm) | DRC | LVS | extracted | turn-removed fault |
|---|---|---|---|---|---|---|---|
| Lg1 | 4 | 4 | 41 | 0 | match | `w=4u s=2u d=41u nr_r=4` | mismatch (`d=53u nr_r=3`) |
| Ls1 | 1 | 8 | 64 | 0 | match | `w=8u s=2u d=64u nr_r=1` | none (one turn) |
| Ld1 | 7 | 4 | 100 | 0 | match | `w=4u s=2u d=100u nr_r=7` | mismatch |
| Lg2 | 3 | 4 | 30 | 0 | match | `w=4u s=2u d=30u nr_r=3` | mismatch |
| Ld2 | 3 | 5 | 51 | 0 | match | `w=5u s=2u d=51u nr_r=3` | mismatch |

Other checks:

- **Series path:** with the IND marker ignored, a plain TopMetal1/TopVia2/TopMetal2 connectivity check gives one net `A,B` for every cell. Each spiral is therefore one series path from A to B with no open.
- **Extra geometries:** octagon 4 turns w=8 s=3 din=100, square 5 turns w=4 s=2 din=20, and octagon 2 turns w=15 s=2.5 din=80 are all DRC 0 and LVS match with exact w, s and d.
- **Limits:**
  - The generator stops with an error when the right arm is too short for the cut plus pads. Example: an octagon with din=20 and w≥6.
  - width and spacing must be on the 5 nm grid and ≥ 2 µm; din must be on the 10 nm grid.
  - Half turns are not supported.

Not done: there is no RC/EM model of the leads and bridges here. The pi model in lib/spiral.tcl does not count the lead length: about 2 µm + w of TopMetal2 for A, and for B a TopMetal1 underpass of up to about D.
