# uwb_lna design notes (transistor level, IHP SG13G2, VDD = 1.2 V)

## Topology (Guo & Lin, two-stage cascade, stacked current reuse)
- Input: IN -> XCin (10 pF cap_cmim) -> XLg1 (spiral) -> G1. M1 common source, XLs1 (1-turn spiral, 54 pH) source degeneration.
- Resistive feedback: XRfb (rppd 544 ohm) + XCfb (0.5 pF) from D1 to the input node G1A (before Lg1).
- Current reuse: M2 is stacked on M1. D1 -> XLd1 (spiral, DC path) -> S2; S2 is AC-grounded by XCbyp (8 pF).
  The inter-stage series LC XCg2 (2.36 pF) + XLg2 carries M1's AC current into Cgs2.
- Output: M2 drain, shunt peaking XRd (rppd 40.1 ohm) + XLd2 to VDD, XCout (1.68 pF) to OUT.
- M1: `w=2.5u ng=1 m=39` (97.5 um, one gate contact per 2.5 um unit, so the per-unit rgo is divided by 39).
  M2: `w=10u ng=5 m=9` (90 um). Both are written with m= instead of 39 / 9 X-lines:
  identical S-parameters and NF to the last digit, and the two-tone transient runs ~30x faster (CI budget).
  LVS/tiler: the schematic device is m parallel units of w/ng (lead: check the tiler/LVS reads m).
- Forward body bias: M1 body = VBS pin (0.5 V). M2 body B2 from an rppd divider XRb4/XRb5 from VDD (0.96 V).
- Gate of M2: rppd divider XRb2 (836 ohm) / XRb3 (100 kohm) from VDD (~1.19 V). M1 gate: VG1 through XRb1 (10 kohm),
  VG1 decoupled by XCvg1 (2 pF).
- **New pin ISNS** (pin order IN OUT VDD GND VG1 VBS ISNS): the node between XRd and XLd2 (formerly DR).
  The `uwb_lna` top wrapper is no longer in this file: the lead writes it in uwb_lna_top.spice with lna_bias.
- Spirals (spirals.tcl, TopMetal2 octagons, pi model lib/spiral.tcl, values from spirals.spice):
  Lg1 4 turns w4 din39.5 (1.22 nH, dout 83.5 um), Ls1 1 turn w8 din26.5 (0.05 nH, dout 42.5 um),
  Ld1 7 turns w4 din119.5 (11.7 nH, dout 199.5 um, fsr 11.0 GHz by the model), Lg2 3 turns w4 din35.5 (0.62 nH, dout 67.5 um),
  Ld2 3 turns w5 din57.5 (1.03 nH, dout 95.5 um).
- Area: spiral bounding squares 0.062 mm2 + cap_cmim 0.016 mm2 (Cin 81.7 um square, Cbyp 73 um square) = 0.079 mm2
  (budget asked: <= 0.25 mm2 for spirals and big caps).

## Bias: current servo (lna_bias)
- lna_bias senses ISNS and drives VG1 so that V(VDD) - V(ISNS) = k * VDD, **k = 0.1450** (rppd divider ratio,
  corner-independent). Drop 0.174 V across XRd (40.1 ohm typ): **ID = 4.34 mA** at res_typ, ~3.95 mA at res_wcs (ss),
  ~4.8 mA at res_bcs (ff); MOS corner and temperature do not move it (only the rppd tempco of XRd, +2 % from 27 to 85 C).
- Benches: until uwb_lna_top.spice exists they instantiate uwb_lna_core with a PROVISIONAL ideal servo
  (`Eservo`, 900 V/V tanh-limited to 0.2..1.0 V, behind 1 Mohm / 1 uF): it sets the .op point; at RF VG1 is an AC ground.
  .op, .sp, .noise and the two-tone .tran converge at all 15 points (tran starts from the .op point, the 1 s filter keeps VG1 static).
- **What lna_bias must provide:**
  - VG1 from 0.538 V (ff/85) to 0.695 V (ss/-40) at VBS = 0.5 V (0.692 V at tt/27 if VBS = 0). Load: XRb1 10 kohm into the
    M1 gate (no DC current) and XCvg1 2 pF; ISNS input must draw << 1 uA (1 uA = 0.02 % of ID).
  - VBS = 0.5 V (M1 body only, 0.23 uA at 85 C). VBS 0.4 V vs 0.6 V moved NF by only -0.03 / +0.05 dB at 85 C.
  - Power: core pdc_mw max 5.67 mW (ff/85) incl. the in-core dividers (~0.045 mW), so lna_bias has <= 0.33 mW at ff/85.
  - Loop: the bias loop sees gm1*Rd ~ 4 from VG1 to the drop; keep it slow (the core's XCvg1 + XRb1 is the pole at G1: 10 kohm * M1 Cgs).

## Measured, FULL form (sp 191 points, noise 76 points, stab 381 points), all 15 PVT points, k = 0.1450 (session 2 design; superseded by the last section)
(X = misses spec; pdc is the core only, the ideal bench servo draws nothing; vdrop = V(VDD)-V(ISNS))

| corner | T (C) | vg1_v | vdrop_rd_v | pdc_mw | s21_min_db | s21_ripple_db | s11_max_db | s22_max_db | s12_max_db | nf50_max_db | k_min | ibody85_ua | mu_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.644 | 0.174 | 5.13 | 12.49 | 2.37 | -12.60 | -11.38 | -27.30 | 2.73 | 1.25 | 0.23 | 1.15 |
| tt | 27 | 0.616 | 0.174 | 5.24 | 11.55 | 2.21 | -12.37 | -11.45 | -27.37 | 3.60 | 1.52 | 0.23 | 1.29 |
| tt | 85 | 0.593 | 0.174 | 5.34 | 10.29 | 2.09 | -11.14 | -11.54 | -27.33 | 4.45 | 1.87 | 0.23 | 1.39 |
| ss | -40 | 0.695 | 0.174 | 4.86 | 12.27 | 2.94 | -12.91 | -12.33 | -27.53 | 2.71 | 1.22 | 0.23 | 1.13 |
| ss | 27 | 0.671 | 0.174 | 4.96 | 11.23 | 2.74 | -11.70 | -12.50 | -27.56 | 3.59 | 1.51 | 0.23 | 1.27 |
| ss | 85 | 0.651 | 0.174 | 5.04 | 9.92 **X** | 2.57 | -10.37 | -12.58 | -27.50 | 4.46 | 1.86 | 0.23 | 1.41 |
| ff | -40 | 0.589 | 0.174 | 5.43 | 12.81 | 1.84 | -11.87 | -10.34 | -27.13 | 2.75 | 1.28 | 0.23 | 1.18 |
| ff | 27 | 0.561 | 0.174 | 5.56 | 11.86 | 1.73 | -12.82 | -10.33 | -27.21 | 3.62 | 1.55 | 0.23 | 1.31 |
| ff | 85 | 0.538 | 0.174 | 5.67 | 10.55 | 1.64 | -11.95 | -10.32 | -27.18 | 4.47 | 1.93 | 0.23 | 1.31 |
| sf | -40 | 0.673 | 0.174 | 5.13 | 12.55 | 2.31 | -12.78 | -11.50 | -27.44 | 2.74 | 1.23 | 0.23 | 1.14 |
| sf | 27 | 0.648 | 0.174 | 5.24 | 11.56 | 2.14 | -12.17 | -11.60 | -27.49 | 3.62 | 1.51 | 0.23 | 1.28 |
| sf | 85 | 0.627 | 0.174 | 5.33 | 10.26 | 1.99 | -10.87 | -11.73 | -27.44 | 4.49 | 1.86 | 0.23 | 1.40 |
| fs | -40 | 0.613 | 0.174 | 5.13 | 12.49 | 2.46 | -12.35 | -11.26 | -27.18 | 2.72 | 1.26 | 0.23 | 1.16 |
| fs | 27 | 0.584 | 0.174 | 5.24 | 11.56 | 2.32 | -12.65 | -11.31 | -27.26 | 3.57 | 1.53 | 0.23 | 1.31 |
| fs | 85 | 0.561 | 0.174 | 5.34 | 10.29 | 2.21 | -11.45 | -11.37 | -27.22 | 4.42 | 1.90 | 0.23 | 1.39 |

Short form (sp 96 points, noise 16) agrees; the short sp was raised from 39 to 96 points because 39 points missed an S22
peak (-9.6 dB at ff that the short form reported as -10.7).

IIP3 (two-tone 6864/6874 MHz, AGB iip3_dbm; short = Pin -35/-30 dBm, 200 ns Hann, 5 ps; ~9 s per corner on this machine):
| corner | iip3_dbm short | slope1 | slope3 | full form (4 powers, 500 ns) |
|---|---|---|---|---|
| tt/27 | -9.27 **X** | 0.974 | 3.01 | -9.31 (short vs full 0.04 dB) |
| ss/85 | -8.03 **X** | 0.975 | 3.00 | |
| ff/-40 | -10.3 **X** | 0.967 | 3.02 | |

## What missed spec in the session 2 design (limits NOT moved; IIP3 since met, see the last section)
- **S21 min at ss/85: 9.92 dB** (limit 10; full form, 9.96 short). The low band edge at res_wcs: the servo gives
  -10 % ID there (ID = k*VDD/Rd with Rd +10 %), and ff/85 with +10 % ID already uses 5.67 mW of the 5.7 mW core share,
  so k cannot rise. Every other S21 row passes (ripple worst 2.94 dB at ss/-40). At 85 C S21 min and NF trade
  directly: the best point found with S21 min 10.04 dB at ss/85 had NF 4.53-4.55 dB at ss/ff/sf 85 (fails NF instead).
  The binding pair is ss/85 (gain, ID -10 %) against ff/85 (power, ID +10 %), both at 85 C, so a PTAT k does not help;
  what would: an ID that does not follow the rppd corner (ss/85 runs at -10 % ID, not measured how much gain that costs), or a larger
  core power share at ff.
- **IIP3: -9.3 dBm tt/27, -8.0 ss/85, -10.3 ff/-40** (limit -8). Output-referred IP3 is nearly constant (+3.0 to +3.7 dBm: IIP3 + S21 at 6.87 GHz),
  so IIP3 = OIP3 - gain: the -8 dBm row needs mid-band gain <= ~11.5 dB at every corner, but S21 min >= 10 dB at ss/85
  needs ~11 dB mid-band there, and the gain spread over PVT is ~3 dB (13.97 dB at 6.87 GHz ff/-40 vs 11.04 dB ss/85).
  Shrinking M1 (39 -> 28 units) to raise its overdrive changed ff/-40 IIP3 by only +0.1 dB. Not met with this topology at <= 5.7 mW.
- NF50: meets everywhere now, but with 0.01-0.08 dB margin at 85 C (worst 4.49 dB sf/85, band edge 3.1 GHz).
  M1 channel noise is ~60 % of the added noise at 3.1 GHz; wider M1, larger Rfb (544 ohm) and Cin 10 pF bought the 1 dB.

## How it was tuned
Random search in /tmp/lna2 (scratch; gen.py netlist generator, opt.py / opt2.py cost over tt27, ss85, ff85, sf85, ss-40,
ff-40 with sp + noise), then all 15 points re-run with the repo benches (short and full form). Spiral din rounded to 0.5 um.

## Post-layout: extraction corrected, layout reworked, loss budget (session 3, tt/27, sp bench)
S21 min over 3.1-10.6 GHz of the extracted uwb_lna_core with lna_bias, at tt/27 (quick loop: tile, DRC, LVS,
extraction, post-layout sp; every step below is DRC 0 / LVS match unless said):

| Step | S21 min dB |
|---|---|
| session 2 layout and extraction | 0.46 |
| spiral leads ordered to their devices (Ld1 D1-first, Ls1 and Ld2 leads swapped; the pi models are symmetric), M1 under the Ls1/Ld1 leads, M2 under the Lg2/Ld2 leads, Cbyp under Ld1's S2 lead | -0.52 (before the extraction fixes below) |
| extraction: extresist's coupling copies removed (see below) | 1.87 |
| extraction: 3 x 3 TopVia2 cuts in the spiral-lead probes | 2.52 |
| M1/M2 S and D straps 1.6 um, S strap lifted to Metal4 over its whole length (`bar 1.6`) | 3.17 |
| GND trunk 20 um | 3.41 |
| Cg2 beside Cbyp (short G2A), Cin bottom plates on IN, gate nets G1/G2 single-layer stubs | 3.76 |
| bias resistors beside their RF device (G1 trunk 164 -> 94 um, G2 247 -> 36 um) | 4.01 |
| pre-layout schematic | 11.87 |
| design with XRg2 (last section), same placement rules, new sizes | 2.36 (pre-layout 11.62) |
| XRg2's far head lifted beside its near head (its 12.5 ohm head strip out of G2), G2/G2R trunks 4 um | 3.04 |

Extraction fixes (both measured, both in lib/extract.tcl and flow/strip_spirals.py, with a test):
- Magic 8.3.629 `extresist` adds every coupling capacitor of a net to the net's substrate capacitance and writes
  that on the resistor subnodes, while the coupling caps and the net's own substrate cap stay in the netlist
  (Magic issue #550, open): coupling counted twice. Measured here per net: the rnode C sum in the .res.ext equals the
  .ext coupling sum to the digit (D1: 79.3 fF copied beside 36.3 fF of real substrate C). The subnode caps are now
  rescaled to carry the net's own substrate C once; total C to GND of the core 1368 -> 730 fF.
- The lead probe of each spiral had one TopVia2 cut between the lead and the terminal node: 1.1 ohm in series with
  every spiral terminal (ten of them). Nine cuts now: 0.12 ohm.

Loss budget on the session-3 layout of the earlier design (same extraction, one class of parasitic removed at a time; dB of S21 min back):
all wiring R +4.0 (GND 0.75, S2 0.53, G1 0.41, S1 0.40, ISNS 0.28, VDD 0.27, G1A 0.24, OUT 0.23, IN 0.21, D1 0.19,
D2 0.18, G2A 0.16), all wiring C +4.2 (substrate C of all nets 2.2; D1 1.86, G2A 0.68, IN 0.39, D2 0.38, G1A 0.33).
Mid-band S21 is only about 7 dB: the loss is broadband (resistance), not a detuning a re-centring could take back
(scaling the spirals' L by 0.5-1.0 moved S21 min by less than 0.2 dB).

Tried and dropped (measured): RF trunks on TopMetal1 with TopMetal2 stubs and via towers (-0.2 dB: TopVia1/2 cuts
are 2.2/1.1 ohm each, the towers cost what the thick metal saves); Metal5/TopMetal1 on D1, D2, G2A stubs removed
(-0.1 dB); IN/OUT spines 10 um (-0.3 dB, more C).

What closing it needs: the schematic has 1.9 dB of S21 margin at tt/27 (0.01 dB at ss/85) and the channel-routed
layout costs about 8 dB. A layout without the shared channel (devices abutting their spiral leads, RF nets as short
wide straps, a ground plane) and a design with gain margin for about 2 dB of layout loss.

## IIP3 study (branch iip3, 2026-12): not met at all 15 points; netlist left unchanged
Reference, the committed netlist, full-form `agbench corners` (15 points): all rows pass but IIP3, worst per row:
P_DC 5.982 mW ff/85, S21 min 10.01 ss/85, ripple 2.97 ss/-40, S11 -10.33 ss/85, S22 -10.16 ff/-40, S12 -27.04 ff/85,
NF50 4.43 sf/85, **IIP3 -10.58 ff/-40**, K 1.18 sf/-40, ibody85 0.18 uA.

What the simulations show (single-tone-pair at Pin -30 dBm, same 200 ns Hann DFT as the bench; tt/27 and ff/-40):
- M2 (output stage) sets the IM3: at G2 the stage-1 product is 55 dBc, at OUT 41 dBc. Stage 2 has ~0 dB voltage
  gain (gm2 ~33 mS into Rd+Ld2 || 50 ohm), so G2 swings as much as OUT.
- OIP3 stays at +3..+4.3 dBm over every sizing tried (M1 m 25-75, M2 m 5-30, Rfb, current +/-20 %); IIP3 moves only
  with gain. Bias current: -20 % ID gave gain -1.4 dB and OIP3 -1.0 dB (IIP3 +0.4 only): a PTAT or constant-gm
  bias cannot close 2.6 dB.
- M2 alone: gm3 = 0 at ~3.7 mA for the 90 um device (tt/27), i.e. it sits at its sweet spot; what degrades it is the
  10 MHz beat at S2 (current reuse: M1 is a current source at the tone spacing, 8 pF Cbyp is 2 kohm there):
  an ideal 1 nF on S2 gave +1.25 dB, 50 pF +0.1 dB (not realisable).
- M2 headroom: raising D2 by 0.2 V (ideal) +0.4 dB; lowering it 0.1 V -0.9 dB (knee). Ideal RF bypass of Rd +1.45 dB
  OIP3 but S22 -2.5 dB; shunt feedback D2->G2 lowered OIP3; 2f trap at D2 (ideal) +0.5..0.8 dB.
- Gain spread is the binding quantity: S21(6.9 GHz, ff/-40) - S21min(ss/85) = 4.6 dB (temperature 2.6 dB, of it
  0.6 dB from the spiral metal tc; process 0.8 dB; tilt over the band 1.2 dB). With OIP3 ~+3.5 dBm, -8 dBm needs
  this spread <= ~2.4 dB.

Best candidate (random local search over M1/M2 m, Rfb, Cfb, Cg2, Cout, Cin, Cbyp, XRb2 and the spiral geometry,
6 sp/3 noise/2 two-tone corners, then full 15-point grid): M2 m=9->12, Cfb 18.26->10.28 um, Cg2 39.65->28.67 um,
Cout 33.51->37.18 um, Cin 57.74->54.36 um (x2), Cbyp 73.03->75 um, Rfb l 3.92->3.23 um, XRb2 l 2.5->1.2 um,
Lg1 din 39.5->35.5, Ld1 7 turns din 119.5 -> 8 turns din 112, Lg2 din 35.5->36, Ld2 din 57.5->69.5.
Why: flatter S21 (ripple 2.97 -> 1.79 dB) lowers the mid-band peak for the same S21 min; bigger M2 +0.5 dB OIP3.
Full-form 15 points (`agbench corners`, build/corners/uwb_lna-2), **X** = misses:

| point | pdc_mw | s21_min_db | s21_ripple_db | s11_max_db | s22_max_db | s12_max_db | nf50_max_db | iip3_dbm | k_min | mu_min | ibody85_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/-40C | 5.416 | 12.84 | 1.34 | -12.70 | -12.13 | -25.58 | 2.60 | -8.42 **X** | 0.89 **X** | 0.92 | 0.18 |
| tt/27C | 5.461 | 11.78 | 1.33 | -11.92 | -12.55 | -25.62 | 3.45 | -7.87 | 1.15 | 1.09 | 0.18 |
| tt/85C | 5.489 | 10.41 | 1.34 | -10.70 | -12.84 | -25.56 | 4.30 | -7.19 | 1.47 | 1.27 | 0.18 |
| ss/-40C | 5.019 | 12.61 | 1.79 | -12.92 | -11.92 | -25.67 | 2.66 | -8.63 **X** | 0.85 **X** | 0.90 | 0.18 |
| ss/27C | 5.052 | 11.48 | 1.76 | -11.91 | -12.18 | -25.68 | 3.54 | -7.83 | 1.11 | 1.07 | 0.18 |
| ss/85C | 5.071 | 10.10 | 1.74 | -10.52 | -12.33 | -25.60 | 4.40 | -6.90 | 1.43 | 1.23 | 0.18 |
| ff/-40C | 5.884 | 13.20 | 0.98 | -12.30 | -11.52 | -25.59 | 2.52 | -8.63 **X** | 0.94 **X** | 0.96 | 0.18 |
| ff/27C | 5.944 | 12.10 | 1.01 | -11.72 | -11.50 | -25.64 | 3.35 | -8.33 **X** | 1.21 | 1.14 | 0.18 |
| ff/85C | 5.983 | 10.66 | 1.05 | -10.67 | -11.51 | -25.60 | 4.19 | -7.89 | 1.55 | 1.34 | 0.18 |
| sf/-40C | 5.419 | 12.95 | 1.28 | -12.91 | -11.93 | -25.69 | 2.61 | -8.40 **X** | 0.87 **X** | 0.92 | 0.18 |
| sf/27C | 5.465 | 11.84 | 1.26 | -11.71 | -12.28 | -25.72 | 3.48 | -7.73 | 1.13 | 1.08 | 0.18 |
| sf/85C | 5.496 | 10.46 | 1.25 | -10.45 | -12.54 | -25.64 | 4.34 | -6.95 | 1.45 | 1.25 | 0.18 |
| fs/-40C | 5.415 | 12.81 | 1.43 | -12.37 | -12.29 | -25.49 | 2.58 | -8.60 **X** | 0.90 **X** | 0.93 | 0.18 |
| fs/27C | 5.459 | 11.74 | 1.43 | -12.22 | -12.52 | -25.54 | 3.43 | -8.14 **X** | 1.16 | 1.11 | 0.18 |
| fs/85C | 5.485 | 10.36 | 1.46 | -11.00 | -12.61 | -25.48 | 4.27 | -7.54 | 1.50 | 1.30 | 0.18 |

Worst per row: P_DC 5.983 ff/85, S21 min 10.10 ss/85, ripple 1.79 ss/-40, S11 -10.45 sf/85, S22 -11.50 ff/27,
S12 -25.48 fs/85, NF50 4.40 ss/85, **IIP3 -8.63 ff/-40** (+1.95 dB; 9 of 15 points now pass), **K 0.849 ss/-40**
(fails at every -40 C point, dip at ~17 GHz; the search did not run the stab bench). Not committed as the design:
it breaks K, and S12 margin drops from 2.0 to 0.5 dB.
Tried on it: a ~50 ohm rppd (w 4u l 0.5u) in series with the M2 gate: K 4.1, IIP3 -7.25 ff/-40, but S21 min falls
~1.5 dB; 10-20u wide (~15-25 ohm): K 2.2/1.55, IIP3 -8.09/-8.32 ff/-40, S21 min ss/85 8.80/9.42 (fails).
Next step: re-run the search from this point with the stab bench and a small M2 gate resistor as a variable.

## IIP3 met at all 15 points (branch iip3b, 2026-12): M2 gate resistor XRg2 + re-search with the stab bench
Random local search (helper scripts, 6 workers) from the iip3 candidate, objective over all 15 points of sp/stab/noise
(full form) plus a quick two-tone (Pin -30 dBm) at ff/-40 and ss/-40; variables as before plus XRg2 (rppd l=0.5u,
width), a second Cbyp MIM unit and a shunt RC at G2 (the search dropped both: 2x Cbyp is still ~1 kohm at the 10 MHz
beat, no IIP3 gain; the G2 shunt RC cost S21/S11). Changes vs main: new XRg2 (rppd w=29u l=0.5u) between Lg2 (new net
G2R) and the M2 gate; M2 m 9->12; Cfb 18.26->10.51 um; Cg2 39.65->25.69 um; Cout 33.51->50 um; Cin 57.74->54.44 um (x2);
Cbyp 73.03->70.60 um; Rfb l 3.92->3.23 um; XRb2 l 2.5->3.11 um; Lg1 din 39.5->31.0; Ld1 7 turns din 119.5->127.2;
Ld2 din 57.5->93.8 (Ls1, Lg2 unchanged, Lg2 din 35.8).
Why: XRg2 damps the ~17 GHz K dip (K fails at -40 C without it) and is a loss before M2, which lowers gain and
so raises IIP3 dB for dB (OIP3 is set by M2). The larger Ld2 and Cout win the lost gain back at the band edges.
The spread between S21(6.9 GHz, cold/fast) and S21min(ss/85) sets IIP3 margin, and this design still has very
little margin on S21min, K and IIP3.
Layout redone on main for this design (XRg2 between Cbyp and M2, G2/G2R trunks 4 um, the far head of the 29 um wide
XRg2 lifted beside its near head): DRC 0, LVS match, uwb_lna 0.364 mm2; post-layout see signoff.md.
Full-form `agbench corners uwb_lna -corners tt,ss,ff,sf,fs -temp -40,27,85` (build/corners/uwb_lna-1), RESULT PASS:

| point | pdc_mw | s21_min_db | s21_ripple_db | s11_max_db | s22_max_db | s12_max_db | nf50_max_db | iip3_dbm | k_min | mu_min | ibody85_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/-40C | 5.416 | 12.64 | 2.42 | -12.69 | -10.73 | -25.66 | 2.61 | -7.67 | 1.039 | 1.025 | 0.18 |
| tt/27C | 5.461 | 11.62 | 2.37 | -12.09 | -11.00 | -25.67 | 3.45 | -7.23 | 1.298 | 1.175 | 0.18 |
| tt/85C | 5.489 | 10.29 | 2.35 | -11.03 | -11.19 | -25.57 | 4.28 | -6.68 | 1.615 | 1.332 | 0.18 |
| ss/-40C | 5.019 | 12.45 | 2.78 | -12.58 | -10.41 | -25.74 | 2.65 | -7.89 | 1.024 | 1.014 | 0.18 |
| ss/27C | 5.052 | 11.36 | 2.72 | -11.86 | -10.53 | -25.71 | 3.53 | -7.19 | 1.289 | 1.160 | 0.18 |
| ss/85C | 5.071 | 10.02 | 2.66 | -10.80 | -10.53 | -25.59 | 4.38 | -6.37 | 1.599 | 1.302 | 0.18 |
| ff/-40C | 5.884 | 12.95 | 2.16 | -12.24 | -10.91 | -25.70 | 2.53 | -7.88 | 1.067 | 1.044 | 0.18 |
| ff/27C | 5.944 | 11.89 | 2.14 | -11.69 | -11.35 | -25.72 | 3.36 | -7.74 | 1.335 | 1.207 | 0.18 |
| ff/85C | 5.983 | 10.50 | 2.15 | -10.88 | -11.82 | -25.63 | 4.19 | -7.46 | 1.679 | 1.388 | 0.18 |
| sf/-40C | 5.419 | 12.76 | 2.35 | -12.84 | -10.52 | -25.77 | 2.61 | -7.65 | 1.024 | 1.015 | 0.18 |
| sf/27C | 5.464 | 11.69 | 2.29 | -11.90 | -10.72 | -25.76 | 3.47 | -7.09 | 1.283 | 1.163 | 0.18 |
| sf/85C | 5.496 | 10.36 | 2.25 | -10.79 | -10.82 | -25.64 | 4.32 | -6.43 | 1.594 | 1.312 | 0.18 |
| fs/-40C | 5.415 | 12.60 | 2.52 | -12.41 | -10.91 | -25.59 | 2.59 | -7.84 | 1.051 | 1.033 | 0.18 |
| fs/27C | 5.459 | 11.57 | 2.48 | -12.37 | -11.25 | -25.60 | 3.43 | -7.52 | 1.315 | 1.189 | 0.18 |
| fs/85C | 5.485 | 10.23 | 2.47 | -11.33 | -11.55 | -25.50 | 4.25 | -7.05 | 1.644 | 1.356 | 0.18 |

Worst per row (margin): P_DC 5.983 mW ff/85 (0.017; fixed by XRd, unchanged), S21 min 10.02 dB ss/85 (0.02; slow,
hot, high resistors), ripple 2.78 dB ss/-40 (0.22), S11 -10.79 sf/85 (0.79), S22 -10.41 ss/-40 (0.41), S12 -25.50 fs/85
(0.50), NF50 4.38 ss/85 (0.12; thermal noise at 85 C), IIP3 -7.89 dBm ss/-40 (0.11; highest gain at cold), K 1.024
sf/-40 (0.024; the ~17 GHz dip at cold, highest gm), ibody85 0.18 uA (4.8).

## Post-layout, session 4: extraction keeps the schematic's MOS units; TopMetal2 channel (tt/27, sp bench)
Quick loop as before (tile, DRC, LVS, extraction, post-layout sp at tt/27); every step DRC 0 / LVS match:

| Step | S21 min dB |
|---|---|
| session 3 end (committed layout) | 3.04 |
| RF trunks on TopMetal2 (place.tcl `top`), reached through TopMetal1 patches with TopVia1/2 fields | 3.60 |
| extraction: an m=k MOS instance written back as k units (below) | 5.73 |
| TopMetal2 and Metal3 trunks as two stacks sharing the channel height (channel 56 -> 30 um) | 6.34 |
| IN/OUT port spines on TopMetal2 | 6.61 |
| Via4/TopVia1 patches of the stacked stubs a third of the strip (up to 3 um) | 6.75 |
| TopMetal1 patches as wide as the stub (more TopVia2 cuts), TopMetal2 trunks 2 um past their end stubs | 7.12 |
| MIM escapes up to 8 um wide on the large caps | 7.25 |
| spiral lead pads 8.3 um long | 7.31 |
| G1A/G2A trunks 4 um | 7.34 |
| stacked stubs of MOS bands deep in the device row carry Metal5/TopMetal1 down to the band | 7.37 |
| extraction: each of the k units at its own subnodes (the straps between units stay in the netlist) | 7.37 |
| MOS D strap on Metal2 only (its Metal3 beside the gate's Metal3 strap: 7 fF of G-D coupling in M2) | 7.60 |
| GND spine through the rows also on TopMetal1 | 7.65 |
| ISNS (Ld2 to Rd) on TopMetal2 with stacked stubs, Rd's head-B jog 4 um | 7.71 |
| pre-layout schematic | 11.62 |

The extraction fix: the schematic draws M1 as 39 units (w=2.5u ng=1 m=39) and M2 as 12 units (w=10u ng=5 m=12);
the extractor wrote each as one instance of all its fingers (w=97.5u ng=39). The kit's RF model is not invariant to
that: PSP's gate resistance is RSHG*(...)/NF + RGO per instance (RGO = 40 ohm in rfmode) and the bulk resistances are
NF*RBULKO with RBULKO = 0.002*ng/w, so one 39-finger instance carries 40 ohm in M1's gate where 39 contacted units
carry 1 ohm. Measured on the schematic alone (M1 only rewritten): stage-1 gain at 4 GHz 4.15 -> 3.23 (-2.2 dB). The
layout contacts every finger's gate (a gate via column at every source column), so the units are what is drawn; the
extractor now writes the k units X<name>_1..k (fingers in order along the array, `w ng ad as pd ps` of each unit),
each at its own subnodes, so the straps between the units stay in the netlist instead of being joined away; it
checks that the fingers split into k equal units. A test (signoff-lna) checks the 39 extracted units of M1.

Where the rest goes (layout at S21 min 7.31 dB at tt/27; Magic's extraction rules edited in a scratch
copy of the kit, one class of resistance set to ~0 at a time; dB back):
Via1-Via4 (9 ohm a cut) +0.82, TopVia1/TopVia2 (2.2 / 1.1 ohm a cut) +0.73, Metal1-Metal5 +1.15, TopMetal1/2 +0.28,
contacts to diffusion and poly +0.28. Capacitance (6.61 dB layout, per net removed): substrate C of all nets +1.8,
G2 +1.5, D2 +1.3, D1 +1.25. Inside the M2 finger array alone (leaf extracted by itself): G-D 19 fF, D-S 21 fF
(M1 array 12.6 / 16.5 fF); 12 fF of M2's G-D is the Metal1/poly level of the fingers, 7 fF the gate's Metal3 strap
beside the drain strap.
Layout loss against frequency (tt/27): 2.9 dB at 3.1 GHz, 4.4 dB at 6.9 GHz, 4.3 dB at 10.6 GHz.

Tried and dropped (measured): G1, G2, G2R, ISNS also on TopMetal2 (-0.2 dB, or no TopMetal1 patch fits); GND spine
beside M1 (no change); GND trunk 8 um (-0.15) or 16 um (no change); MIM escape pads 4 um tall (-0.04); Metal5 of the
stubs down into the device row (DRC errors).

Why the block cannot meet S21 after extraction with this schematic (measured figures, no limit moved):
- The schematic meets S21 min >= 10 dB at ss/85 with 0.02 dB to spare and IIP3 >= -8 dBm at ss/-40 with 0.11 dB.
  IIP3 = OIP3 - G(6.86 GHz), OIP3 set by M2: at ss/-40 G(6.9 GHz) = 13.26 dB, so OIP3 = +5.4 dBm (ff/-40: 13.64 dB,
  +5.8 dBm); that gain is 3.2 dB above S21 min at ss/85 (10.02 dB). So the schematic cannot carry more gain without
  failing IIP3 before extraction.
- Any layout loss therefore fails S21 after extraction; this one is 2.9-4.5 dB across the band (S21 min at ss/85
  after extraction: see signoff.md). Meeting both needs either ~1 dB of layout loss at most or a design with
  several dB more OIP3 at the same 6 mW (a different M2 stage or bias), which is a new design, not a re-tune.

## Post-layout, session 5 (branch floor5): hand floorplan of uwb_lna_core (tt/27, sp bench unless said)
The core is no longer channel-routed: designs/uwb_lna/core_layout.tcl places it by hand (two tiers of spirals facing a
34 um device strip, RF nets as TopMetal2 straps from spiral lead to device; designs/uwb_lna/tile.md). Same schematic,
same extraction. Quick loop as before (tile, full-deck DRC, LVS strict, guard check, Magic RC, post-layout sp, short):

| Step | S21 min dB | S11 | S22 |
|---|---|---|---|
| channel-routed layout (session 4 end) | 7.71 | -6.5 | -7.4 |
| hand floorplan, first DRC/LVS/guard-clean state | 9.93 | -7.69 | -9.36 |
| Rb3a/Rb2 beside XRg2 (the long bias wire hangs on RB3A behind 100 kohm, not on G2) | 10.05 | -7.90 | -9.34 |
| G2R on a 1.5 um Metal4 line (about 2 ohm, see K below) | 10.00 | -8.11 | -9.37 |
| VDD strap 14 um | 10.02 | -8.12 | -9.37 |
| pre-layout schematic | 11.62 | -12.09 | -11.00 |

Effective wiring resistances in the extraction (lead or port to the device terminals shorted together; channel layout in
brackets): Lg1 lead -> M1 gates 3.3 ohm (5.0), Ls1 lead -> M1 sources 0.67 (1.4), Ld1 lead -> M1 drains 1.37 (1.25),
Ld2 lead -> M2 drains 0.93 (1.0), XRg2 -> M2 gates 3.1 (of it 2.65 one resistor along the gate strap to the lumped gate
node), GND port -> Ls1's ground lead 0.49 (1.4; 0.22 of it between the port label's corner and the pin metal),
VDD port -> Rd's terminal 1.79 before the 14 um strap (0.6 of it Rd's head contact as Magic extracts it).
Loss budget on the 10.06 dB state (one net's wiring R to 1 mohm, or its C out): all wiring R +1.98 dB, all C +3.05
(channel layout: +4.0 / +4.2); C: substrate C of all nets +1.22, G2 +0.97, D2 +0.86, D1 +0.77, G2R +0.38, IN +0.28;
R: GND +0.33, VDD +0.29, ISNS +0.22, G1 +0.20, S1 +0.17. What is left is mostly inside the M1/M2 finger arrays (G-D and
D-S coupling of the leaves) and the MIM bottom plates on IN and OUT (IN 69 fF to substrate: Cin's Metal5 plates).

Stability: the first floorplan extracted K min 0.94 at 16-18 GHz (ff/-40; pre-layout 1.067 at 16 GHz, the channel layout
passed): an under-damped inter-stage resonance. On the extracted netlist, removing the wiring C of D1, D2, G2, G2A or G2R
alone gave K >= 1, removing all wiring R gave 0.27 (the channel layout's ohms had damped it). G2R's wiring R x3 gave
K 1.07 for -0.09 dB of S21; drawn as a Metal4 line: K min 1.18 (ff/-40), 1.46 (tt/27), 1.79 (ss/85).

Tried and dropped (measured): gate straps of M1/M2 doubled by Metal4/Metal5 over their whole length (S21 -0.13 dB,
K 1.18 -> 1.11: the added gate-drain coupling outweighs the lower gate ohms).

At the CI points (commit 6721c15, short forms, post-layout; pre-layout in brackets; channel layout at ss/85: S21 min 5.98,
NF50 5.6):

| Point | S21 min dB | ripple dB | S11 dB | S22 dB | NF50 max dB | K min | P_DC mW |
|---|---|---|---|---|---|---|---|
| tt/27 | 10.02 (11.62) | 2.76 | -8.12 (-12.09) | -9.37 (-11.00) | 4.19 (3.45) | 1.46 | 5.22 (5.46) |
| ss/85 | 8.39 (10.02) | 3.09 | -6.98 (-10.80) | -9.10 (-10.53) | 5.12 (4.38) | 1.79 | 4.85 (5.07) |
| ff/-40 | 11.45 (12.95) | 2.48 | -9.47 (-12.24) | -9.33 | 3.22 (2.53) | 1.18 | 5.61 (5.88) |

Loss budget on this state (tt/27): all wiring R +2.13 dB, all C +2.99. The post-layout misses are the listed ones
(S21 min, ripple, S11, S22, NF50 at ss/85); none added, none removed.

## Session 5 (branch design5): headroom back from Rd, re-tuned for margin
Measured levers (scratch runs, base = session-4 netlist; IIP3 at Pin -30 dBm, 200 ns Hann, as the short bench):
- **Servo drop k*VDD.** Rd takes k*VDD of the 1.2 V stack. k 3/20 -> 1/18 (drop 180 -> 67 mV, Rd 40 -> 15.5 ohm at
  the same current, rppd w=13.5u l=0.5u): S21 min ss/85 10.02 -> 10.89 dB, IIP3 ss/-40 -7.88 -> -7.70, ff/-40 -7.87 ->
  -7.05 (M1 and M2 get the 113 mV), but S22 -10.41 -> -8.82 and K 1.02 -> 0.91 before re-tuning; k = 2/19 (28 ohm)
  gave half of it. Rd at 0.5 um length is 35 % contact resistance (tc < 0, corner-independent), so the LNA current now
  rises ~3 % from -40 to 85 C (was +1 %). lna_bias: one tap unit over 17 (XRk1), the matched attenuators 9 over 8
  units (the OTA inputs at 0.53 V, as 0.54 V before). Monte Carlo spread 3.85 % (was 2.98 %; the OTA offset is now
  1.1 % of a 67 mV drop).
- **M2 size.** m 12 -> 16 / 20 / 24: IIP3 ss/-40 +1.0 / +2.0 / +2.9 dB against S21 min ss/85 -0.55 / -1.27 / -2.0 dB
  (the larger device is further from its VDS knee); K falls (0.80 at m=16) and S11 moves, so it only pays with a
  re-tune; the re-tunes settled at m = 13.
- **Bias current and IIP3.** k*VDD scaled by 0.9 / 1.12 at fixed sizes: S21 min ss/85 -0.58 / +0.52 dB, IIP3 ss/-40
  +0.05 / -0.09, ff/-40 +0.34 / -0.50: at ss/-40 OIP3 follows the current, so a PTAT or corner-independent current
  buys S21 at ss/85 but little IIP3 at ss/-40 (the binding point).
- **The 10 MHz beat at S2** (ideal 1 nF from S2 to GND, scratch only): IIP3 +1.4 dB ss/-40, +1.0 dB ff/-40. Not
  realisable as a capacitor (~600 pF needed to beat M2's 1/gm at 10 MHz).
- **rsil Rfb** (same value at 27 C, tc +3100 ppm/K: Rfb -21 % at -40 C): IIP3 +0.27 ss/-40, +0.5 ff/-40, NF -0.17 dB,
  S21 min +0.03, but S11 at ss/85 -9.94 (fails) and ripple 3.34 dB before re-tuning. Not used: the tiler (lib/tile.tcl)
  draws only rppd; a second resistor type in the block needs a leaf cell first.
- Tried and dropped: XRb2 longer (lower VG2, 10 um: ff/-40 IIP3 +0.28, ss/-40 0); M2 body divider XRb5 140 um / 40 um
  (IIP3 -0.1 / +0.1..0.2); an rppd across Ld2 (150/300/600 ohm: K +0.6/+0.3/+0.16, S22 -0.7..-0.4 dB better, S21 min
  -1.4/-0.7/-0.37 dB); M1 m 30 / 48 (S21 min +0.05 / -0.56, IIP3 +0.08 / +0.2).
Re-tune: random local search, then coordinate descent (scratch), 12 PVT points sp/noise/stab plus two-tone at ss/-40
and ff/-40, Ld1 held at 210 um across. Changes: k 1/18 (above); XRd w 8.5u l 1.055u -> w 13.36u l 0.5u; M1 m 39 -> 42;
M2 m 12 -> 13; Rfb l 3.23 -> 3.34u; Cfb 10.51 -> 11.32 um; Cin 2 x 54.44 -> 2 x 61.99 um; Cbyp 70.60 -> 74.43 um;
Cg2 25.69 -> 22.72 um; Cout 50 -> 46.92 um; XRg2 w 29 -> 35.54u; XRb2 l 3.11 -> 2.76u; XRb3 units l 64.01 -> 83.71u;
XRb5 l 71.66 -> 126.73u (M2 body 0.96 -> 1.02 V); Lg1 w 4 -> 5 din 30.9 -> 32.4 (R 5.6 -> 5.0 ohm); Ls1 din 26.5 -> 31.2;
Ld1 w 4 -> 4.5 din 127.2 -> 123 (dout 207 -> 210 um, R 31 -> 27 ohm); Lg2 din 35.8 -> 36.6; Ld2 din 93.8 -> 74.8.
Full-form `agbench corners uwb_lna` (15 points, build/corners/uwb_lna-1), RESULT PASS:

| point | pdc_mw | s21_min_db | s21_ripple_db | s11_max_db | s22_max_db | s12_max_db | nf50_max_db | iip3_dbm | k_min | mu_min | ibody85_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/-40C | 5.361 | 12.54 | 1.54 | -12.19 | -10.90 | -25.38 | 2.53 | -7.31 | 1.111 | 1.074 | 0.19 |
| tt/27C | 5.470 | 11.69 | 1.44 | -13.15 | -11.26 | -25.39 | 3.34 | -6.66 | 1.327 | 1.205 | 0.19 |
| tt/85C | 5.561 | 10.56 | 1.36 | -12.58 | -11.45 | -25.30 | 4.12 | -5.81 | 1.591 | 1.342 | 0.19 |
| ss/-40C | 5.037 | 12.51 | 1.82 | -12.12 | -10.62 | -25.43 | 2.56 | -7.83 | 1.062 | 1.039 | 0.19 |
| ss/27C | 5.125 | 11.57 | 1.70 | -12.98 | -10.70 | -25.41 | 3.39 | -7.01 | 1.286 | 1.170 | 0.19 |
| ss/85C | 5.198 | 10.38 | 1.61 | -12.03 | -10.68 | -25.31 | 4.20 | -5.97 | 1.553 | 1.302 | 0.19 |
| ff/-40C | 5.734 | 12.70 | 1.33 | -12.14 | -10.70 | -25.46 | 2.48 | -7.04 | 1.174 | 1.120 | 0.19 |
| ff/27C | 5.869 | 11.87 | 1.24 | -12.64 | -11.02 | -25.48 | 3.27 | -6.55 | 1.393 | 1.256 | 0.19 |
| ff/85C | 5.983 | 10.73 | 1.18 | -12.24 | -11.25 | -25.40 | 4.05 | -5.92 | 1.666 | 1.406 | 0.19 |
| sf/-40C | 5.368 | 12.69 | 1.48 | -12.43 | -10.88 | -25.49 | 2.54 | -7.43 | 1.091 | 1.060 | 0.19 |
| sf/27C | 5.481 | 11.80 | 1.37 | -13.26 | -11.08 | -25.49 | 3.35 | -6.71 | 1.309 | 1.189 | 0.19 |
| sf/85C | 5.589 | 10.65 | 1.28 | -12.38 | -11.11 | -25.40 | 4.14 | -5.77 | 1.571 | 1.323 | 0.19 |
| fs/-40C | 5.357 | 12.48 | 1.63 | -11.89 | -10.94 | -25.31 | 2.52 | -7.34 | 1.128 | 1.086 | 0.19 |
| fs/27C | 5.464 | 11.65 | 1.53 | -12.87 | -11.29 | -25.32 | 3.32 | -6.73 | 1.346 | 1.221 | 0.19 |
| fs/85C | 5.551 | 10.51 | 1.47 | -12.85 | -11.55 | -25.24 | 4.10 | -5.94 | 1.614 | 1.364 | 0.19 |

Worst per row (margin; session 4 in brackets): P_DC 5.983 ff/85 (0.017) [5.983]; S21 min 10.38 ss/85 (0.38) [10.02];
ripple 1.82 ss/-40 [2.78]; S11 -11.89 fs/-40 (1.89) [-10.79]; S22 -10.62 ss/-40 (0.62) [-10.41]; S12 -25.24 fs/85 (0.24)
[-25.50]; NF50 4.20 ss/85 (0.30) [4.38]; IIP3 -7.83 ss/-40 (0.17) [-7.89]; K 1.062 ss/-40 (0.06) [1.024].
lna_bias (k = 1/18): 15 points PASS (PM >= 84.4 deg, start-up, VBS 0.4998 V, P_bias <= 0.116 mW); MC 3.85 % (40 runs, seed 11).
Levers measured on this design that need a second resistor type (not in the netlist: lib/tile.tcl draws rppd only):
- Corner-independent LNA current (scratch, ideal tap k*f per corner: ss f = 1.139, tt/sf/fs 1.07, ff 1.0, i.e. every
  corner at the ff current, P_DC 5.966 ff/85): S21 min worst 10.38 -> 10.73 dB (now ff/85; ss/85 11.06), NF50
  4.20 -> 4.08 (ss/85), IIP3 ss/-40 -7.79, K 1.022 (ss/-40). Calculated from the kit's rsh corners and tc1 (not
  simulated): a tap top of ~39 % rhigh + ~33 % rsil + rppd by value over the rppd string follows Rd's +/-6.5 %
  (its body share) with a near-zero tc.
- Rfb in rsil (w 0.5u l 33.4u, same value at 27 C): NF50 4.20 -> 4.01, IIP3 ss/-40 -7.83 -> -7.63, S21 min 10.38
  unchanged, S11 -11.89 -> -11.12 (ss/85), ripple 2.36; half rppd / half rsil: NF 4.11, IIP3 -7.75, S11 -11.53.
- A MOS triode shunt at G2 (2 pF + sg13_lv_nmos w 0.5-2u, gate at VDD, for a loss that falls with temperature):
  gain fell equally hot and cold (-0.27 dB at 6.9 GHz, w 1u), IIP3 +0.23 for S21 min -0.25: no gain.

### Session 5, second step: IIP3 margin traded for S21 min and NF (committed design)
A random local search from the design above spent most of IIP3's margin on gain and noise: Rfb l 3.34 -> 3.51u
(~490 ohm), Cfb 11.32 -> 10.79 um, XRb2 l 2.76 -> 4.59u, XRb3 units l 83.71 -> 78.08u, XRg2 w 35.54 -> 35.02u, Cg2 22.72
-> 22.75 um, Lg1 w 5 -> 7 din 32.4 -> 31.4 (dout 84 -> 99 um, R 5.0 -> ~3.9 ohm), Ls1 din 31.2 -> 34.2, Ld1 w 4.5 -> 5
din 123 -> 120.5 (dout 210 -> 214.5 um; at 210 um, din 116: IIP3 -7.97 and S11 -11.39 in the search, not taken).
Full-form `agbench corners uwb_lna` (15 points, build/corners/uwb_lna-2), RESULT PASS:

| point | pdc_mw | s21_min_db | s21_ripple_db | s11_max_db | s22_max_db | s12_max_db | nf50_max_db | iip3_dbm | k_min | mu_min | ibody85_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/-40C | 5.361 | 12.58 | 1.89 | -12.12 | -10.95 | -25.40 | 2.42 | -7.41 | 1.131 | 1.087 | 0.19 |
| tt/27C | 5.471 | 11.78 | 1.76 | -12.94 | -11.30 | -25.39 | 3.19 | -6.76 | 1.321 | 1.202 | 0.19 |
| tt/85C | 5.562 | 10.69 | 1.67 | -12.24 | -11.46 | -25.29 | 3.94 | -5.89 | 1.557 | 1.327 | 0.19 |
| ss/-40C | 5.038 | 12.56 | 2.18 | -12.05 | -10.66 | -25.45 | 2.45 | -7.93 | 1.081 | 1.051 | 0.18 |
| ss/27C | 5.126 | 11.65 | 2.03 | -12.78 | -10.73 | -25.41 | 3.25 | -7.12 | 1.279 | 1.167 | 0.18 |
| ss/85C | 5.199 | 10.50 | 1.93 | -12.00 | -10.70 | -25.30 | 4.02 | -6.07 | 1.520 | 1.288 | 0.18 |
| ff/-40C | 5.735 | 12.75 | 1.68 | -12.08 | -10.73 | -25.48 | 2.36 | -7.13 | 1.194 | 1.134 | 0.19 |
| ff/27C | 5.870 | 11.96 | 1.56 | -12.18 | -11.06 | -25.48 | 3.12 | -6.63 | 1.386 | 1.254 | 0.19 |
| ff/85C | 5.984 | 10.86 | 1.49 | -11.84 | -11.28 | -25.38 | 3.86 | -5.97 | 1.631 | 1.390 | 0.19 |
| sf/-40C | 5.369 | 12.73 | 1.82 | -12.36 | -10.93 | -25.51 | 2.42 | -7.53 | 1.111 | 1.072 | 0.19 |
| sf/27C | 5.482 | 11.88 | 1.69 | -12.84 | -11.11 | -25.49 | 3.20 | -6.81 | 1.303 | 1.187 | 0.19 |
| sf/85C | 5.589 | 10.77 | 1.58 | -12.07 | -11.14 | -25.39 | 3.96 | -5.86 | 1.538 | 1.309 | 0.19 |
| fs/-40C | 5.358 | 12.53 | 1.99 | -11.83 | -10.99 | -25.33 | 2.41 | -7.43 | 1.147 | 1.099 | 0.19 |
| fs/27C | 5.464 | 11.73 | 1.86 | -12.68 | -11.34 | -25.32 | 3.17 | -6.82 | 1.339 | 1.218 | 0.19 |
| fs/85C | 5.552 | 10.64 | 1.78 | -12.49 | -11.59 | -25.22 | 3.92 | -6.02 | 1.579 | 1.348 | 0.19 |

Worst per row (margin; session 4 in brackets): P_DC 5.984 ff/85 (0.016) [5.983]; S21 min 10.50 ss/85 (0.50) [10.02];
ripple 2.18 ss/-40 [2.78]; S11 -11.83 fs/-40 (1.83) [-10.79]; S22 -10.66 ss/-40 (0.66) [-10.41]; S12 -25.22 fs/85 (0.22)
[-25.50]; NF50 4.02 ss/85 (0.48) [4.38]; IIP3 -7.93 ss/-40 (0.07) [-7.89]; K 1.081 ss/-40 (0.08) [1.024]; ibody85 0.19 uA.
lna_bias with this core: 15 points PASS (PM >= 84.4 deg), MC 3.85 %.
What binds now: IIP3 at ss/-40 (the highest mid-band gain, 13.5 dB at 6.9 GHz, against OIP3 ~ +5.6 dBm) against
S21 min at ss/85 at 10.6 GHz (the gain falls ~1.7 dB from 4 to 10.6 GHz) and NF at ss/85; P_DC at ff/85 fixes the
current (ss runs 13 % lower: Rd follows res_wcs). The next steps measured above need rsil/rhigh in the tiler.

## Post-layout, session 6 (branch floor6): the hand floorplan refined (short forms, post-layout)
Sizes: core_layout.tcl builds the re-sized candidate (M1 m=42 or 38, M2 m=13, Cin 70u, Cout 65u, Cbyp 75u, Cg2 22.7u,
Cfb 11.3u, Rg2 w=26.5u, Rb2 l=7.8u, Rb3a/b/c l=53.7u, Rb5 l=150u in one unit, Rd w=13.3u, the new spirals; netlist not
committed): DRC 0, LVS match, guard 0, 0.377 mm2. The one break was Cvg1's GND bridge (36 x 38 um of Metal5, Slt.c.M5).

| Step (commit) | tt/27 S21 min / S11 / S22 / NF50 | ss/85 S21 min / S11 / S22 / NF50 |
|---|---|---|
| session 5 end | 10.14 / -8.15 / -9.65 / 4.19 | 8.53 / -7.02 / -9.34 / 5.11 |
| Cvg1 right-aligned, bridge <= 24 um tall (0c08bf8) | 10.16 / -8.16 / -9.65 / - | - |
| M1 gate strap on Metal4 to the drain band (355556a) | 10.18 / -8.18 / -9.65 / 4.16 | 8.55 / -7.03 / -9.34 / 5.09 |
| IN/OUT on 3 um TopMetal2 columns, 10 um stacks (d4b1a5e) | 10.21 / -8.20 / -9.65 / - | - |
| group options tie 1.0 (M1, M2), gstep 3 (M2) (92ae3fd) | 10.40 / -8.47 / -9.57 / 4.15 | 8.77 / -7.25 / -9.23 / 5.08 |

K min at ff/-40 on the last state: 1.288 (pre-layout 1.067). Area 0.3361 mm2 (core 0.2101).

Measured facts: Magic's extraction counts 9 ohm per Via1-4 cut, 2.2 per TopVia1, 1.1 per TopVia2 (ihp-sg13g2-extract.tech):
3 x 3 um port stacks put about 4 ohm in series with IN and OUT (S21 -0.4 dB flat across the band). In the hand
floorplan the rows tiler's group options (tie, gstep, dbot) were not applied until floor::build set them (lna_bias,
built first, resets them).

Tried, not kept (measured at tt/27 unless said):
- Cin plates swapped (`XCin_k IN G1A`, IN on the top plates, G1A on the Metal5 bottom plates; layout handles both):
  S21 10.16 -> 10.14, S11 -8.16 -> -8.09. The bottom plates' C on G1A costs more than on IN. Netlist left as is.
- IN/OUT columns 6 um wide (less port R): S21 10.21 -> 10.34 but S11 -8.20 -> -8.15, S22 -9.65 -> -9.53.
- M2 dbot (drain on the bottom strap, M2 face up): tt/27 10.43 / -8.69 / -9.32 / 4.16, ss/85 8.80 / -7.41 / -8.96 /
  5.09 against 10.40 / -8.47 / -9.57 / 4.15 and 8.77 / -7.25 / -9.23 / 5.08: S11 +0.2 dB for S22 -0.25 dB; limiting
  D2's Metal5 to the right 40 % of the strap changed nothing (S22 -8.95 at ss/85).
Where G1's 2.9 ohm sits (Lg1 lead to the lumped gate node): mostly the single Via1+Via2 cut per gate column (18 ohm each,
about 20 columns in parallel) and the Via3 field, not the Metal3 strap.

At the CI points (commit 886bcbf, short forms, post-layout; the layout test's signoff run):

| Point | S21 min dB | ripple dB | S11 dB | S22 dB | NF50 max dB | K min | P_DC mW |
|---|---|---|---|---|---|---|---|
| tt/27 | 10.40 | 2.61 | -8.47 | -9.57 | 4.15 | 1.57 | 5.22 |
| ss/85 | 8.77 | 2.93 | -7.25 | -9.23 | 5.08 | 1.92 | 4.85 |
| ff/-40 | 11.83 | 2.33 | -9.93 | -9.59 | 3.18 | 1.29 | 5.61 |

Loss budget (tt/27): all wiring R +2.18 dB, all C +2.56. The post-layout S21 ripple now passes at every CI point (2.93 dB
at ss/85, 0.07 dB margin), so known_failing.tcl's `uwb_lna post s21_ripple_db` entry no longer fails and the layout
test signoff-lna reports the list change (the list is left to the lead). Fault rfb_open needed a fix in the FB route
(886bcbf: with M1's tie ring 1.0 um away Rfb's head met the opened run's stub); fault.test 9 of 9 pass.

## Session 5, merged (main): resized schematic on the hand floorplan
The branches above merged: the design5 schematic (servo drop VDD/18, Rd 15.5 ohm, M1 m=42, M2 m=13, re-tuned passives
and spirals) drawn by the floor5/floor6 hand floorplan with the layout5 leaf changes. Two fixes were needed for the new
sizes (XRg2 35 um wide put its head fields onto the VDD row: VDD shorted to G2, LVS mismatch, Magic "ports shorted";
Rfb 3.51 um long left a 0.17 um Metal4 notch between its head and the FB run: M4.b). Pre-layout, full forms, all 15
PVT points: every row passes (worst: S21 min 10.50 dB ss/85, NF50 4.02 ss/85, IIP3 -7.93 dBm ss/-40, K 1.081 ss/-40,
S11 -11.83, S22 -10.66, S12 -25.22, P_DC 5.984 mW ff/85). DRC 0 (full deck), LVS match, guard 0, 0.3449 mm2.
After extraction at the CI points (short forms, `agbench signoff uwb_lna`; pre-layout in brackets):

| Point | S21 min dB | ripple dB | S11 dB | S22 dB | NF50 max dB | K min | P_DC mW |
|---|---|---|---|---|---|---|---|
| tt/27 | 10.64 (11.78) | 1.72 | -8.54 (-12.94) | -9.79 (-11.30) | 3.93 (3.19) | 1.55 | 4.98 (5.47) |
| ss/85 | 9.34 (10.50) | 1.93 | -7.39 (-12.00) | -9.31 (-10.70) | 4.76 (4.02) | 1.79 | 4.74 (5.20) |
| ff/-40 | 11.74 (12.75) | 1.56 | -9.92 (-12.08) | -10.01 (-10.73) | 3.05 (2.36) | 1.37 | 5.21 (5.73) |

Against the start of the session (channel layout, ss/85): S21 min 5.98 -> 9.34 dB, S11 -5.69 -> -7.39, S22 -7.30 ->
-9.31, NF50 5.64 -> 4.76; ripple now passes. Still missing after extraction: S21 min (0.66 dB), S11 (2.6 dB), S22
(0.7 dB), NF50 (0.26 dB), all at ss/85.

New with Rd at 15.5 ohm: the wiring inside the servo's sense loop weighs 2.6x more. The LNA current comes out 9 % low
after extraction (P_DC 4.98 against 5.47 mW at tt/27, the same 66.6 mV across Rd): VDD port to Rd's head A is
1.26 ohm (0.39 of it Rd's head contact as Magic extracts it, 0.27 the 200 um strap down to the bottom-edge pin, the
rest via fields); per-net budget at tt/27: VDD wiring R +0.55 dB, ISNS +0.38 dB. A VDD pin at Rd's head (or a sense
pin) would take most of it back; the top cell joins pins at the core's bottom edge, so it needs the composition to change.

Re-centring the passives on this extraction (scratch random local search: caps, Rfb, XRb2, XRg2, spiral diameters;
pre-layout at 8 PVT points with the gain at 6.87 GHz held for IIP3, post-layout at the 3 CI points; 18 candidates)
brought post-layout S22 at ss/85 from -9.31 to -9.99 dB and S11 by 0.13 dB, only by spending the schematic's S11 and
S22 margins (1.83 -> 0.07, 0.66 -> 0.05 dB); S21 min and NF50 moved by less than 0.05 dB. Not applied: it closes no
row and leaves the schematic without margin. What is left is loss, not tuning.

## Session 6 (main): sense loop, body decoupling, rsil Rfb, probe pads, re-tune with the extraction in the loop
Start: the merged design of session 5 (post-layout at ss/85, short forms: S21 min 9.35 dB, S11 -7.39, S22 -9.31, NF50
4.76; the LNA current 9 % low after extraction). Each step measured after extraction at ss/85 (sp/noise, short forms):

| Step | S21 min | S11 | S22 | NF50 | P_DC ff/-40 mW |
|---|---|---|---|---|---|
| session 5 end | 9.35 | -7.39 | -9.31 | 4.76 | 5.21 |
| Rd at the bottom edge, VDD head straight onto the pin; ISNS column up to Ld2 | 9.47 | -7.45 | -9.36 | 4.74 | 5.31 |
| no second ISNS label on the column (Magic's extresist put the ISNS port node there) | 9.62 | -7.52 | -9.39 | - | 5.44 |
| supply strap into head A on Metal2-Metal5 + TopMetal1 (not only through its via stack) | 9.69 | -7.56 | -9.40 | - | 5.51 |
| pin labels at the pin centre (GND: 0.22 -> 0.13 ohm from the port node into its stack) | 9.75 | -7.57 | -9.40 | - | 5.51 |
| IN/OUT TopVia2 fields 30 um, OUT under the GND strap on Metal5 + TopMetal1 | 9.79 | -7.51 | -9.38 | 4.68 | 5.51 |
| Cvbs1: 0.84 pF on M1's body at its body column | 9.83 | -7.43 | -9.44 | 4.54 | 5.51 |
| Rfb in rsil (same value at 27 C) | 9.85 | -6.97 | -9.35 | 4.33 | 5.51 |
| re-tune (below), IN/OUT columns 5 um | 9.99 | -7.42 | -10.11 | 4.47 | 5.51 |
| probe pads merged in the extraction (below) | 10.09 | -7.56 | -10.09 | 4.43 | 5.51 |
| M2 body divider for IIP3 (Rb4 28.34 um, Rb5 96 um: B2 1.05 -> 0.93 V), Cbyp 75 um | 10.06 | -7.57 | -10.05 | 4.44 | 5.52 |

- **Sense loop.** The servo holds V(VDD) - V(ISNS) = VDD/18 across Rd (15.5 ohm). With Rd up at Ld2's lead, the 200 um
  supply strap from the bottom-edge VDD pin to Rd's head was 0.87 ohm inside that loop (plus the head contacts Magic
  extracts, which the model's postsim=1 leaves to it). Rd now sits at the bottom edge, flipped: head A on the VDD pin
  through a 22 um strap, head B up a 14 um TopMetal2/TopMetal1 column to Ld2 (that column carries the LNA current
  outside the loop: 1 ohm costs 4 mV of headroom, nothing of the current). The ISNS Kelvin tap leaves head B's Metal1
  and runs down to its own pin. Measured after extraction: VDD port to Rd's head 1.26 -> 0.65 ohm (0.39 of it the
  contact), ISNS tap to Rd's foot 0.47 ohm (0.39 contact); the LNA current is 4 % below the schematic's (was 9 %).
  A plain label ISNS on the column (kept from the old layout to name the net) had made Magic put the port node there,
  at Ld2's end: the servo then sensed the column too (0.94 ohm), whatever the tap. The last 0.27 ohm on the VDD side is
  the head's via field and the Metal1 around Magic's lumped terminal (one node at the head's centre).
- **Body decoupling.** M1's body (VBS) reached lna_bias's Cvbs through 147 ohm of 0.3 um wire. Its thermal noise on
  the body reaches the drain through gmb: NF50 +0.17 dB at ss/85 (VBS wiring R to zero in the extraction). XCvbs1
  (MIM 40 x 14 um, 0.84 pF) sits in the strip between Cfb and Rb1, its top plate on TopMetal1 to a stack on M1's body
  column; hung on the VBS row 65 um away it gave only -0.09 dB.
- **rsil Rfb.** Salicided poly has +3100 ppm/K: at 27 C the value is kept, at 85 C Rfb is 18 % higher (less feedback
  noise: NF50 at ss/85 -0.12 dB after extraction) and at -40 C 21 % lower (less gain: IIP3 at ss/-40 +0.22 dB), at the
  cost of S11 (-0.46 dB at ss/85 after extraction) and ripple. New leaf leaf::rsil (cells/leaf.tcl; the rppd drawing
  with an nres body: PolyRes + RES, no pSD/SalBlock), tie gap 0.6 um (EXTB.c: ExtBlock 0.31 um from pSD). The kit LVS
  extracts it as rsil (sizes compared). Magic's extraction gives each 0.5 um head 42 ohm (devresist nres 9 ohm um /w,
  the ContBar, the head poly) where the kit's model has rz = 9 ohm (all of it rqrc, which postsim=1 now removes for rsil
  as for rppd): after extraction Rfb is about 50 ohm (11 %) higher than in the schematic.
- **Re-tune with the extraction in the loop** (scratch random local search: the schematic at 6 PVT points, short forms
  sp/noise/stab, plus the two-tone at ss/-40; the extracted netlist with the same device values at the 3 CI points;
  post-layout S11 left out, every other row of both held to its limit): Ld2 w 5 -> 3.6 um, din 74.8 -> 68 (more
  series R in the peaking branch: S22's low-edge limit in the schematic and its high-edge limit after extraction both
  pass), Lg1 din 31.4 -> 32.93, Ls1 34.2 -> 31.32, Lg2 36.6 -> 37.03, Ld1 120.5 -> 120.06, Cin 61.99 -> 55.24 um (x2),
  Cfb 10.79 -> 13.52, Cg2 22.75 -> 22.49, Cout 46.92 -> 47.78, Cbyp 74.43 -> 75 (MIM.g: 75 um is the largest plate),
  Rfb 35 -> 30.98 um (rsil), Rb2 4.59 -> 4.38, Rb4 17.71 -> 28.34, Rb5 126.73 -> 96. It spends the schematic's S11 margin
  (-11.83 -> -11.22 dB worst) and most of IIP3's, S12's and P_DC's, which only the schematic is held to there.
- **Probe pads.** flow/strip_spirals.py leaves a probe (a small cap_cmim) at each spiral lead tip so that Magic gives
  the spiral a terminal node. Its TopMetal2 pad, 3 x 3 TopVia2 field and TopMetal1 lie inside the emptied IND marker,
  where the real layout has the spiral itself (its R is in the pi model); extresist counted them as a ring of cut pairs,
  0.1-0.5 ohm per lead (Ls1's ground lead: 0.25 of the 0.40 ohm from GND pin to lead). lib/extract.tcl now merges the
  nodes inside each pad (5.7 um square around the terminal, from the .res.ext positions) into the terminal: 46 R
  dropped, S21 min +0.10 dB at ss/85. (Setting them to 1 mohm instead made ngspice find a wrong operating point at tt/27,
  VG1 at 122 V: merged, not shorted.)
- Not done (measured, scratch): Cout 0.5x/0.35x (the bottom plate on OUT is 25 of its 38 fF; S22 in the schematic fails
  at the low band edge first); a series input inductor (0.3-0.5 nH: post-layout S11 -9.3 / -10.3 dB at ss/85, but the
  schematic's S11 -8.5 / -6.4 dB at ff/-40; on the final design, with a 40-80 fF shunt C at the port ahead of it, every
  0.2-0.4 nH / 0-80 fF pair moves the schematic's worst S11 and the extracted one at ss/85 in opposite directions: the
  best pair, 0.3 nH / 80 fF, -10.66 and -8.11 dB); the corner-independent bias current of session 5 (every corner at the ff
  current; on the final extraction at ss/85: S21 min 10.77, S11 -8.03, S22 -10.35, NF50 4.34, P_DC 5.66 mW) needs an
  rhigh/rsil reference tap in lna_bias; its S21/S22/NF margin could then be re-tuned into S11, not the 2.4 dB missing.

**What is left: S11 after extraction.** -7.6 dB at ss/85 (-9.3 tt/27) against -11.5 in the schematic. The
input impedance after extraction is ~30 ohm more capacitive across 5-9 GHz: IN carries 80 fF to substrate (Cin's Metal5
bottom plates), G1A 28 fF, and C on FB, D1, G2, G2R lowers the stage-1 loop gain at ss/85 (Zin real part 65-80 ohm).
Every substrate C out brings it to -10.2 dB (measured on the final extraction); no single net more than 1 dB. Any tuning that moves it moves the
schematic's S11 the other way (a shunt C the schematic does not have); it needs the input network re-drawn so that the
plates' C is part of the design (or the higher, corner-independent current at ss).
