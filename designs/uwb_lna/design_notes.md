# uwb_lna design notes (transistor level, IHP SG13G2, VDD = 1.2 V)

## Topology (Guo & Lin, two-stage cascade, stacked current reuse)
- Input: IN -> XCin (3 pF cap_cmim) -> XLg1 (spiral) -> G1. M1 common source, XLs1 (1-turn spiral) source degeneration.
- Resistive feedback: XRfb (rppd 355 ohm) + XCfb (3 pF) from D1 to the input node G1A (before Lg1).
- Current reuse: M2 is stacked on M1. D1 -> XLd1 (spiral, DC path) -> S2; S2 is AC-grounded by XCbyp (5 pF).
  The inter-stage series LC XCg2 (2.5 pF) + XLg2 carries M1's AC current into Cgs2 (ac current gain wT2/w02).
- Output: M2 drain, shunt peaking XRd (rppd 40 ohm) + XLd2 to VDD, XCout (2 pF) to OUT.
- M1: 20 x (w=5u, ng=2, l=0.13u, rfmode=1) = 100 um, split for gate resistance (rgo=40 ohm per instance).
  M2: 10 x (w=10u, ng=5) = 100 um.
- Forward body bias: M1 body = VBS pin (0.5 V). M2 body B2 is derived inside the block (rppd divider XRb4/XRb5
  from VDD, 0.96 V, i.e. about 0.5 V above S2) because M2's source sits at ~0.45 V.
- Gate of M2: rppd divider XRb2/XRb3 from VDD (~1.10 V). M1 gate: VG1 through XRb1 (10 kohm), VG1 decoupled by XCvg1 (2 pF).
- Spirals (designs/uwb_lna/spirals.tcl, TopMetal2 octagons, pi model lib/spiral.tcl):
  Lg1 4 turns w4 din41 (1.27 nH), Ls1 1 turn w8 din64 (0.15 nH), Ld1 7 turns w4 din100 (9.6 nH, dout 180 um,
  fsr 12.9 GHz by the model), Lg2 3 turns w4 din30 (0.52 nH), Ld2 3 turns w5 din51 (0.91 nH).

## Bias point (tt, 27 C)
VG1 = 0.623 V, VBS = 0.5 V, core ID ~ 4.6 mA (M1 and M2 share it), D1 ~ 0.45 V, G2 ~ 1.10 V, D2 ~ 1.0 V.
pdc_mw in the benches is the whole VDD current x 1.2 V, INCLUDING the 130 uA bench reference (0.16 mW).

## What lna_bias must supply
- VG1: a replica bias, NOT a fixed voltage: the benches model it as 130 uA into a diode-connected
  sg13_lv_nmos w=2.5u l=0.13u ng=1 (one M1 finger, 1:40), body at VBS. This gives 0.623 V at tt/27.
- VBS = 0.5 V (M1 body only; the pin draws 0.2 uA at 85 C). M2's body bias and gate bias come from inside the block.
- Budget left for lna_bias: 6.0 mW - core. ff corners already use 5.95 mW with the ideal 130 uA reference.

## Measured (short form sp/noise/stab/fbb, all 15 PVT points; X = misses spec)
| corner | T (C) | pdc_mw | s21_min_db | s21_ripple_db | s11_max_db | s22_max_db | s12_max_db | nf50_max_db | k_min | mu_min | ibody85_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 5.72 | 11.74 | 2.76 | -11.42 | -13.02 | -26.39 | 3.49 | 2.22 | 1.52 | 0.22 |
| tt | 27 | 5.71 | 10.75 | 2.45 | -11.18 | -13.07 | -26.37 | 4.54 **X** | 2.49 | 1.52 | 0.22 |
| tt | 85 | 5.71 | 9.51 **X** | 2.17 | -10.54 | -13.14 | -26.28 | 5.56 **X** | 2.85 | 1.52 | 0.22 |
| ss | -40 | 5.54 | 11.65 | 3.03 **X** | -11.32 | -13.84 | -26.74 | 3.39 | 2.25 | 1.63 | 0.22 |
| ss | 27 | 5.51 | 10.55 | 2.70 | -10.81 | -14.01 | -26.68 | 4.46 | 2.54 | 1.63 | 0.22 |
| ss | 85 | 5.49 | 9.23 **X** | 2.38 | -9.96 **X** | -14.16 | -26.57 | 5.49 **X** | 2.92 | 1.64 | 0.22 |
| ff | -40 | 5.95 | 11.86 | 2.63 | -10.90 | -12.10 | -26.04 | 3.59 | 2.18 | 1.43 | 0.22 |
| ff | 27 | 5.94 | 10.63 | 2.60 | -11.33 | -12.06 | -26.05 | 4.66 **X** | 2.44 | 1.42 | 0.22 |
| ff | 85 | 5.95 | 9.19 **X** | 2.52 | -10.93 | -12.05 | -25.98 | 5.69 **X** | 2.80 | 1.42 | 0.22 |
| sf | -40 | 5.64 | 11.71 | 2.68 | -11.31 | -13.19 | -26.47 | 3.52 | 2.22 | 1.53 | 0.22 |
| sf | 27 | 5.61 | 10.67 | 2.36 | -11.00 | -13.26 | -26.44 | 4.59 **X** | 2.50 | 1.53 | 0.22 |
| sf | 85 | 5.60 | 9.40 **X** | 2.07 | -10.31 | -13.34 | -26.34 | 5.63 **X** | 2.86 | 1.53 | 0.22 |
| fs | -40 | 5.83 | 11.83 | 2.88 | -11.34 | -12.86 | -26.33 | 3.44 | 2.21 | 1.52 | 0.22 |
| fs | 27 | 5.82 | 10.86 | 2.58 | -11.39 | -12.89 | -26.32 | 4.48 | 2.48 | 1.52 | 0.22 |
| fs | 85 | 5.82 | 9.62 **X** | 2.30 | -10.79 | -12.95 | -26.24 | 5.48 **X** | 2.84 | 1.52 | 0.22 |

IIP3 (tt/27, short form, Pin -35/-30 dBm, 200 ns Hann): iip3_dbm = -8.98 (limit -8: MISS by 1 dB), slope1 0.97, slope3 2.99. Other corners not run (100 s per point).

## What misses spec (limits NOT moved)
- NF50 (290 K source): 4.54 dB at tt/27 (limit 4.5), 5.5-5.7 dB at 85 C at every corner. The low band edge (3.1 GHz) is worst:
  stage-1 gain is low there because Ld1 is only ~190 ohm at 3.1 GHz, so Rfb noise and stage 2 show.
  Meets only at -40 C (3.4-3.6 dB).
- S21 min at 85 C: 9.2-9.6 dB (limit 10) at all corners (gm drop with temperature at constant reference current).
- S11 at ss/85: -9.96 dB (limit -10).
- P_DC: meets (max 5.95 mW at ff), but with no room for a real bias block on ff.
- IIP3 at tt/27: -8.98 dBm (limit -8); gain ~13 dB at 6.87 GHz, the second stage (M2, 40 ohm + Ld2 load) limits it.
- Area: Ld1 (dout 180 um) is the big spiral; five spirals in total.

## Next steps (suggested)
- Temperature: a PTAT-ish reference (more current at 85 C) in lna_bias would restore S21 and part of NF at 85 C;
  the tuning here was done at tt/27 only. Re-tune with the 85 C corners in the cost.
- NF at the low edge: a resistor in series with Ld1 (Rd1) or a larger Ld1 to raise stage-1 gain at 3.1 GHz.
- Tuning scripts were scratch (random search on tt/27 over sizes and spiral geometry); the netlist holds literal sizes.
