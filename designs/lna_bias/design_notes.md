# lna_bias — design notes (first pass, measured with ngspice-45, IHP SG13G2 models)

Status: **works and starts up at every corner, but fails the bias-current-spread row (15.5 % vs 5 %, 3 sigma).**
Its supply power is also above the 0.3 mW target at hot and ff corners (0.29 mW at tt 27 C, up to 0.43 mW at ff 85 C).
The LNA netlist did not exist while this was written. Every figure below assumes M1 = sg13_lv_nmos
w=60u l=0.13u ng=30 (2 um fingers), VDS(M1) = 0.6 V (`.param vds_m1` in the benches) and ID ≈ 3 mA at VBS = 0.5 V.
Re-check all of it once designs/uwb_lna/uwb_lna.spice exists.

## Topology (`.subckt lna_bias VDD GND VG1 VBS`, kit devices only)
| Part | Devices | Why |
|---|---|---|
| Beta-multiplier core | XMN1 2u/6u; XMN2 8u/6u (K=4, ng=4); XRref rppd w=1u l=52u (about 13.6 kohm); XMP1/XMP2 pmos 8u/1u | Self-biased constant-gm reference, Iref = 17.9 uA (tt 27 C). Long-L devices to reduce mismatch. |
| Start-up | XMPS1 pmos 0.3u/8u (weak pull-up of node su); XMNS2 1u/1u (pulls su low once vn is up); XMNS3 0.5u/1u (pulls vp low while su is high) | Guarantees a fast exit from the zero-current state. |
| Replica | XMP3 pmos 88u/1u (11 × MP2) feeds about 197 uA into XMrep1 + XMrep2, each w=2u l=0.13u ng=1. They are diode-connected, body on VBS, same L and finger width as M1. | VGS of the replica = VG1, so ID(M1) ≈ 15 × I_rep (W ratio 60/4). |
| VG1 output | XRvg1 rppd 0.5u/20u (about 10 kohm) + XCvg1 cmim 20×20 um | Isolates the LNA gate from the replica; RF decoupling. |
| VBS | rppd divider XRbs1/XRbs2/XRbs3 (0.5u × 140u/56u/140u, about 7 uA), XCvbs cmim 20×20 | 1.2 V × 140/336 = 0.50 V. The ratio is set by resistor matching, so it is flat over corners and temperature. Thevenin resistance ≈ 50 kohm, so a body-current fault pulls VBS down, which limits the fault itself. |

The replica and M1 both take VBS from the same node, so a VBS error moves both the same way and ID still tracks.
No extra pins are needed.

## Operating point (benches/op.cir, tt, 27 C)
iref 17.91 uA, VG1 0.622 V, VBS 0.4997 V, ID(M1 copy) 2.968 mA, P_DC(bias) 0.293 mW, startup_ok 1.
ibody85: 0.067 uA in total. Of that, 0.058 uA is the M1 copy and 0.009 uA is the replica. The limit is 5 uA.

## 15 PVT points (op.cir with the corner lines of docs/flow.md; each run includes the start-up check)
| corner | T (C) | iref (uA) | VG1 (V) | VBS (V) | ID M1 (mA) | P_DC (mW) | startup | ibody85 (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 12.85 | 0.615 | 0.500 | 2.111 | 0.211 | 1 | 0.067 |
| tt | 27 | 17.91 | 0.622 | 0.500 | 2.968 | 0.293 | 1 | 0.067 |
| tt | 85 | 22.01 | 0.631 | 0.497 | 3.724 | 0.365 | 1 | 0.067 |
| ss | -40 | 10.89 | 0.652 | 0.500 | 1.759 | 0.179 | 1 | 0.067 |
| ss | 27 | 15.14 | 0.659 | 0.500 | 2.468 | 0.248 | 1 | 0.067 |
| ss | 85 | 18.87 | 0.669 | 0.496 | 3.128 | 0.311 | 1 | 0.067 |
| ff | -40 | 15.42 | 0.577 | 0.500 | 2.577 | 0.253 | 1 | 0.068 |
| ff | 27 | 21.56 | 0.587 | 0.500 | 3.630 | 0.352 | 1 | 0.068 |
| ff | 85 | 25.79 | 0.597 | 0.497 | 4.467 | 0.431 | 1 | 0.068 |
| sf | -40 | 13.05 | 0.644 | 0.500 | 2.121 | 0.214 | 1 | 0.067 |
| sf | 27 | 18.14 | 0.653 | 0.500 | 2.976 | 0.297 | 1 | 0.067 |
| sf | 85 | 22.12 | 0.664 | 0.497 | 3.729 | 0.369 | 1 | 0.067 |
| fs | -40 | 12.64 | 0.585 | 0.500 | 2.104 | 0.208 | 1 | 0.067 |
| fs | 27 | 17.67 | 0.591 | 0.500 | 2.960 | 0.289 | 1 | 0.067 |
| fs | 85 | 21.76 | 0.598 | 0.497 | 3.703 | 0.359 | 1 | 0.067 |

The ibody85 column is always taken at 85 C with that corner's models. Even at ff it is 0.068 uA, about 70 times below 5 uA.
VG1 stays between 0.577 and 0.669 V and VBS between 0.496 and 0.500 V.

The reference is PTAT-like, which is the usual behaviour of a constant-gm bias. ID(M1) goes from 1.76 mA (ss, -40 C)
to 4.47 mA (ff, 85 C), about -40 %/+50 % around 2.97 mA. The LNA helper must confirm that it can live with this,
both for gain and for P_DC ≤ 6 mW at ff 85 C.
An earlier sizing (MN 0.5u/3u, R 70u) came within ±6 % of the 27 C value over temperature, but it put vn at about
1.0 V and left the PMOS mirror only about 0.16 V of VSD. I gave it up for headroom. It is the way to go if flat
current matters more than headroom (for example with a PTAT plus VGS/R sum).

## Start-up
op.cir runs three transients and checks Iref at the end of each against the op value, with a 5 % window:
1. VDD ramp 0 → 1.2 V in 1 us;
2. VDD ramp 0 → 1.2 V in 1 ms;
3. a dead-state release: VDD already at 1.2 V, and `.ic` holds vp at 1.2 V and vn at 0 V at t=0.
   Iref must reach 95 % within 1 us.

All 15 PVT points pass (deviation < 0.001 %). At tt 27 C the dead state recovers in 4.6 ns.

The check can fail. With XMNS3 removed, the ramps still settle, because in the PSP model the loop gain at
near-zero current (K=4) wakes the reference through leakage. But the dead-state release then takes 14.9 us,
and the bench prints `startup_ok 0`.

## Monte Carlo, mismatch (benches/mc.cir: mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch, 40 runs, seed 11, 27 C)
| figure | value |
|---|---|
| id_mean_ma | 2.930 |
| id_sigma_ma | 0.1516 |
| **id_spread_pct (3σ/mean)** | **15.5 % — FAILS the 5 % limit** |
| iref (mean / σ) | 17.91 uA / 0.497 uA |
| iref_spread_pct | 8.3 % |
| vg1 mean / σ | 0.6206 V / 5.48 mV |
| vbs mean / σ | 0.4997 V / 0.83 mV |

- Seed 12 gives id_spread 15.1 % and iref_spread 7.3 %.
- With the M1 copy's own mismatch switched off (mm_ok=0), the spread is 14.1 %. So the bias block is almost all of it.
- Reproducibility: `setseed $&seed` (the `.csparam seed`) works. Two seed-11 runs give byte-identical mc.csv files, and seed 12 gives a different one.
- `destroy all` inside the loop crashes ngspice-45 with these OSDI models (free(): invalid size) after 2–3 runs, so the loop keeps the plots.
- The short form (`short=1`) runs 10 runs.

### Why 5 % is not met
1. M1 runs at gm/ID ≈ 7.6 /V at 3 mA (measured). Every mV of replica-to-M1 VT offset becomes 0.76 % of ID.
2. The replica (4 um × 0.13 um) has σVT = 3.9 mV·um/√0.52 um² ≈ 5.4 mV. That is about 4 % σ, or 12 % at 3σ, on its own.
3. To reach 5 % at 3σ, the replica would need an area of roughly ≥ 5 um² at L = 0.13 um, i.e. W ≥ 40 um.
   That means I_rep ≈ 2 mA, so the bias block would draw about 2.4 mW, against the 0.3 mW target.
4. M1 itself contributes about 1 % σ (60 × 0.13 um).

So the 5 % row cannot be met by any open-loop replica within 0.3 mW at this gm/ID. No limit was changed.

Options for the lead or the LNA helper:
- a larger I_rep, which costs power;
- source degeneration of M1, which lowers the effective gm/ID;
- a servo that senses the real LNA current. This needs a sense pin or a resistor in the LNA supply.

The reference spread (8.3 %) can be cut further by larger core devices.

## Monte Carlo, global process (benches/mc_stat.cir, information only)
40 runs, seed 11: id_mean 2.93 mA, id_spread 17.9 %, iref_spread 17.3 %, VG1 σ 41 mV.
Most of the process spread of iref comes from rppd and the global VT. The replica tracks the process
(VG1 moves about 41 mV σ), so ID moves about as much as iref.

## Files
lna_bias.spice; benches/op.cir (writes op.csv); benches/mc.cir (writes mc.csv, one row per run); benches/mc_stat.cir (writes mc_stat.csv).
The benches hold their own M1 copy (w=60u l=0.13u ng=30) behind a 10 kohm rppd gate resistor. VDS = vds_m1.
