# LVS gate cases (tests/gates_layout.test)

Variant schematics beside the exact ones in `tests/cases/leaves/` and `tests/cases/spirals/`, each one step from a limit
of the kit's LVS deck. Rerun by hand from the repo root (`export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 PYTHON_EXE=/opt/eda/bin/python3`):

```sh
M="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
$M cells/build_leaves.tcl build/gates/leaves
SPIRAL_SET=test SPIRAL_OUT=build/gates/spirals $M cells/build_spirals.tcl
sh flow/lvs.sh build/gates/leaves/nmos_iso_w2p5_nf4.gds tests/cases/lvs/nmos_iso_w2p5_nf4_w10005.cdl nmos_iso_w2p5_nf4 build/gates/lvs1
sh flow/lvs.sh build/gates/spirals/sq2.gds tests/cases/lvs/sq2_w_plus5p15.cdl sq2 build/gates/lvs2
```

| CDL | against | measured |
|---|---|---|
| `nmos_iso_w2p5_nf4_w10005.cdl` | W 10.005u for the drawn 10u | mismatch |
| `nmos_iso_w2p5_nf4_swap_gd.cdl` | gate and drain nets swapped | mismatch |
| `rppd_w2_l10_l10005.cdl` | rppd l 10.005u for the drawn 10u | mismatch |
| `rsil_w0p5_l3_l3005.cdl` | rsil l 3.005u for the drawn 3u | mismatch |
| `cmim_10x10_w10005.cdl` | cap_cmim w 10.005u for the drawn 10u | mismatch |
| `sq2_w_plus4p9.cdl` | inductor w 10.49u (+4.9 %) for the drawn 10u | match |
| `sq2_w_plus5p1.cdl` | w 10.51u (+5.1 %) | match |
| `sq2_w_plus5p15.cdl` | w 10.515u (+5.15 %) | mismatch |
| `sq2_w_minus4p85.cdl` | w 9.515u (-4.85 %) | match |
| `sq2_w_minus4p9.cdl` | w 9.51u (-4.9 %) | mismatch |

The deck's inductor tolerance (0.05 relative, `rule_decks/custom_devices.lvs`) is taken by KLayout of the mean of the
two values, so around a drawn w it spans -4.88 % .. +5.13 %, not +-5 %. The MOS has no tolerance in the deck (KLayout's
default, about 1e-6 relative: W 10.000005u matches, 10.00002u does not).
