# lna_bias — design notes (second version: current servo; ngspice-45, IHP SG13G2 models)

Status: **meets every row with the real uwb_lna_core in the loop.** MC spread (mismatch, 40 runs, seed 11)
= **2.98 %** (limit 5 %), start-up OK at all 15 PVT points, phase margin 70.7-77.0 deg, P_bias 0.064-0.113 mW,
ibody85 0.17 uA. The first version (beta multiplier + M1 replica, open loop) failed the spread row with 15.5 %
because every mV of replica-to-M1 VT offset became 0.76 % of ID.

## Principle
The LNA's whole current flows VDD -> XRd (rppd, ~40 ohm) -> ISNS -> Ld2 -> M2 -> Ld1 -> M1 -> Ls1 -> GND.
An OTA compares the drop across XRd with k*VDD and drives VG1 (M1 gate, via the LNA's own XRb1/XCvg1), so
`I_LNA = k*VDD/Rd`. ID no longer depends on MOS corner or mismatch; it depends on the rppd ratio k (matched units),
the OTA offset and XRd's own value (sheet resistance and mismatch; XRd belongs to uwb_lna).

## Topology (`.subckt lna_bias VDD GND VG1 VBS ISNS`, kit devices only, literal sizes)
| Part | Devices | Why |
|---|---|---|
| Reference tap, **k = 3/20** | XRk1..3 (3 units) from VDD to vrf, then the 17-unit attenuator to GND; unit = rppd w=3u l=60u (~5.2 kohm) | vrf = VDD*(1-k) = 1.02 V; the ratio is set only by unit counts. To change k, change the number of XRk units vs. the 17 below (k = Nk/(Nk+17)). |
| Matched attenuators, r = 9/17 | XRra1..8 + XRrb1..9 (vrf -> inm), XRsa1..8 + XRsb1..9 (ISNS -> inp), same unit | Bring the 1.02 V sense level to 0.54 V, inside the PMOS-pair input range with room for VG1 at the output. Same unit strings, so the attenuation cancels. The sense string draws ~11 uA through XRd (0.25 % of ID, constant). |
| OTA | PMOS pair XMPA/XMPB w=60u l=6u ng=6 (body = tail); NMOS mirror XMNA/XMNB w=10u l=20u with cascodes XMNCA/XMNCB w=4u l=2u; tail XMPT w=2u l=1u (4.4 uA, mirrored from the reference) | Large long devices for low offset (pmos Avt 2.2 mV um, nmos 3.9 mV um). The cascodes lift the gain: the plain L=10u..20u NMOS mirror has gds ~0.5-0.7 uS at 2 uA in this model. Loop gain 45 dB at tt 27 C. |
| Compensation | XCc cmim 30x30 um on VG1 (plus the LNA's XCvg1 36.5x36.5 um) | Dominant pole at the OTA output; the XRb1 x (Cin, Cfb, Cgs) pole of the LNA gate sits well above the 0.26-0.45 MHz unity-gain frequency. |
| Reference | beta multiplier from the first version: XMN1/XMN2 (K=4, L=6u), XRref rppd w=1u l=52u, XMP1/XMP2 8u/1u, start-up XMPS1/XMNS2/XMNS3 | Self-biased tail current for the OTA (17.9 uA at tt 27 C, PTAT-like; only sets the OTA's gm, not ID). |
| VBS | rppd divider XRbs1/2/3 (140/56/140 x 0.5 um), XCvbs cmim 20x20 | 1.2 V*140/336 = 0.5 V, about 7 uA, Thevenin ~50 kohm (a VBS-to-VDD fault limits itself and still shows in ibody). |

Loop polarity: inp (ISNS side) is the gate of the diode-side PMOS, so VG1 rises when V(ISNS) is above the
tap (current too low). At power-up VG1 starts at 0, ISNS = VDD > tap, so the loop drives the current up: no
extra dead state beyond the reference, which has its own start-up.

## Benches
- `benches/op.cir`: real `uwb_lna_core` (`.include uwb_lna.spice`, `.include spirals.spice`; **design.tcl must say
  `uses {uwb_lna}`** so agbench copies them). Figures iref_ua vg1_v vbs_v id_lna_ma pdc_bias_mw **pm_deg** startup_ok ibody85_ua
  (+ AGB-INFO vrd_mv, loop_t0_db, loop_fu_hz, start-up deviations). ID = current in the Ld2 spiral branch
  (`l.xlna.xld2.l1#branch`) = M2 drain current = XRd current minus the sense string.
  - pm_deg: loop broken at ISNS by a series ac source VINJ (40 ohm source side, ~90 kohm load side, so the voltage
    injection is exact to <0.1 %), T = -v(isns)/v(isnsb), PM = 180 + phase(T) at |T| = 1. The LNA's own XRb1/XCvg1,
    Cin, Cfb, Cbyp and spirals are in the loop.
  - startup_ok: VDD ramps 0 -> 1.2 V in 1 us and 1 ms, and a dead-state release (VDD at 1.2 V, reference held off
    with vp = 1.2 V, vn = 0, VG1 = 0); each must end within 5 % of the op iref **and** of the op LNA current, and
    the reference must reach 95 % within 1 us. Can fail: without XMNS3 the dead-state reference needs 10.6 us
    and the bench prints startup_ok 0 (checked).
  - pdc_bias_mw = 1.2 V x (own supply current + sense-string current taken at ISNS).
  - ibody85_ua: current the LNA draws from VBS (M1 p-well) at 85 C.
- `benches/mc.cir`: mos_tt_mismatch / res_typ_mismatch / cap_typ_mismatch, mc_source each run, real LNA (its M1, M2,
  XRd carry their own mismatch). mc.csv: run, iref_ua, vg1_v, vbs_v, id_lna_ma, vrd_mv. short=1 -> 10 runs.
- `benches/mc_stat.cir`: same with the *_stat sections (global process, information only).

## 15 PVT points (op.cir, real uwb_lna_core; ibody85 is at 85 C with that corner's models)
| corner | T (C) | VG1 (V) | VBS (V) | ID (mA) | P_bias (mW) | startup | PM (deg) | iref (uA) | ibody85 (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.650 | 0.500 | 4.370 | 0.073 | 1 | 73.2 | 12.85 | 0.170 |
| tt | 27 | 0.623 | 0.500 | 4.471 | 0.086 | 1 | 74.0 | 17.91 | 0.170 |
| tt | 85 | 0.603 | 0.493 | 4.555 | 0.098 | 1 | 75.2 | 22.01 | 0.170 |
| ss | -40 | 0.701 | 0.500 | 4.144 | 0.064 | 1 | 75.1 | 10.89 | 0.168 |
| ss | 27 | 0.678 | 0.500 | 4.231 | 0.075 | 1 | 76.0 | 15.14 | 0.168 |
| ss | 85 | 0.661 | 0.492 | 4.302 | 0.085 | 1 | 77.0 | 18.87 | 0.168 |
| ff | -40 | 0.595 | 0.500 | 4.624 | 0.084 | 1 | 70.7 | 15.42 | 0.172 |
| ff | 27 | 0.568 | 0.500 | 4.740 | 0.100 | 1 | 71.7 | 21.56 | 0.172 |
| ff | 85 | 0.547 | 0.493 | 4.840 | 0.113 | 1 | 73.2 | 25.79 | 0.172 |
| sf | -40 | 0.679 | 0.500 | 4.372 | 0.074 | 1 | 73.1 | 13.05 | 0.170 |
| sf | 27 | 0.655 | 0.500 | 4.473 | 0.087 | 1 | 74.0 | 18.14 | 0.170 |
| sf | 85 | 0.637 | 0.493 | 4.560 | 0.098 | 1 | 75.4 | 22.12 | 0.170 |
| fs | -40 | 0.619 | 0.500 | 4.370 | 0.072 | 1 | 73.3 | 12.64 | 0.170 |
| fs | 27 | 0.591 | 0.500 | 4.470 | 0.085 | 1 | 74.1 | 17.67 | 0.170 |
| fs | 85 | 0.570 | 0.493 | 4.553 | 0.097 | 1 | 75.2 | 21.76 | 0.170 |

- The drop across XRd is 180.1 mV at tt 27 C (target k*VDD = 180 mV); loop gain 45 dB, unity gain at 0.29 MHz.
- ID now moves only with XRd: 4.14 mA (ss = res_wcs) to 4.84 mA (ff = res_bcs), and +4 % from -40 to 85 C
  (rppd tc1 and the 0.25 % sense-string share). MOS corners at equal RES corner (tt/sf/fs) agree within 0.1 %.
  The VG1 spread over PVT (0.547-0.701 V) is now the servo doing its job.
- Robustness: with the LNA's XCvg1 removed, ff -40 C still has PM 69.5 deg (fu 0.45 MHz).

## Monte Carlo, mismatch (mc.cir, 40 runs, seed 11, tt 27 C, real LNA)
| figure | value |
|---|---|
| id_mean_ma | 4.4234 |
| id_sigma_ma | 0.04392 |
| **id_spread_pct (3 sigma/mean)** | **2.98 %** (limit 5 %) |
| iref_spread_pct | 7.88 % (only sets the OTA tail) |
| vg1 mean / sigma | 0.62168 V / 1.80 mV |
| vbs mean / sigma | 0.49975 V / 1.02 mV |
| drop across XRd (AGB-INFO) | 180.20 mV, sigma 0.773 mV (0.43 % = servo accuracy alone) |

- Reproducible to the digit: two seed-11 runs give byte-identical mc.csv. short=1 (10 runs): 3.63 %.
- Budget: servo (OTA offset + unit-string ratios) 0.43 % sigma; the rest is **XRd's own mismatch**: a lone rppd
  w=4u l=0.35u has sigma(R)/R = 1.08 % (200-run MC of the resistor alone), i.e. 3.2 % at 3 sigma by itself.
  The LNA owner can halve it at the same 40 ohm: w=8u l~0.96u (sigma ~0.55 %, contact heads ~18 ohm/w scale 1/w)
  or w=12u l~1.58u (~0.39 %); that would bring id_spread to about 2 %. Offset contributions measured by switching
  mm_ok off per group (noisy at 40 runs): PMOS pair, NMOS mirror and the rppd strings each ~0.5 mV sigma
  referred to ISNS.
- Global process (mc_stat.cir, information only, 40 runs seed 11): id_spread 5.80 %, almost all of it the rppd
  sheet resistance of XRd (servo drop sigma 0.18 mV); iref_spread 17.3 %, VG1 sigma 46 mV.

## Power and area
About 70 uA at 1.2 V: reference 2 x 18 uA, OTA tail 4.4 uA, tap string 11.5 uA, sense string 11.5 uA (taken at
ISNS), VBS divider 7 uA -> 0.086 mW at tt 27 C, 0.113 mW at ff 85 C (target 0.3, limit 0.5 mW).
Largest parts: 37 rppd units 3x60 um (~6700 um2 of resistor), two 360 um2 input devices, XCc 900 um2.

## Notes for the lead
- design.tcl must say `uses {uwb_lna}` (the benches include uwb_lna.spice and spirals.spice).
- spec.tcl `-over` texts still mention "replica" / "M1 copy"; pm_deg is printed by op.cir if a row is wanted
  (e.g. `{pm_deg >= 45}`).
- If the LNA owner changes Rd, k stays valid as long as k*VDD/Rd is the wanted current; change k by the unit count
  of XRk (k = Nk/(Nk+17)).

## 2026-12-17: start-up as two figures, the 1 ms ramp in CI, Monte Carlo after extraction
- op.cir prints the start-up gate as figures, with the deck's own limits moved unchanged into spec.tcl:
  startup_dev_pct (largest end-of-ramp deviation of the reference and LNA currents over the 1 us ramp, the 1 ms ramp
  and the dead-state release, `< 5`) and startup_wake_us (reference at 95 % after the dead state, `< 1`); startup_ok
  is gone. The short form no longer leaves the 1 ms ramp out (about 5 s more per point).
- ibody85_ua is printed signed; the row holds its magnitude (`|ibody85_ua| <= 5`).
- `agbench signoff` runs the 40-run Monte Carlo (seed 11) on the extracted cell: spread 3.99 % (schematic 3.92 %);
  10 runs gave 5.20 % after extraction and 4.25 % before, so sign-off always runs 40.
