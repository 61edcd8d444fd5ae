## First milestone: the specification confirmed from hand analysis (2026-12-16; fixed after this)

Each row of the brief's table was held against the hand figures above (tt, 27 C, kit operating points of M1/M2)
and the paper's 0.18 um results. Every limit is **confirmed**; none is revised. The record of the limits in force
is `tests/cases/spec_fixed_uwb_lna.txt`; a test fails if a row disappears or a limit changes.

| Row | Brief | Hand figure | Decision and reason |
| --- | --- | --- | --- |
| P_DC | <= 6 mW | 5.6 mW (one stacked current, 4.6 mA, plus about 0.1 mW of bias) | confirmed: current reuse carries M1 and M2 on one 4.6 mA branch; 0.4 mW is left for corners and the bias block |
| S21 | >= 10 dB, ripple <= 3 dB | 7.9 dB from gm1 (wT1/w02) (Rd or 50) | confirmed: the paper's formula takes only the resistive load Rd; shunt peaking Ld2 and the Ld1 load add the rest, and the paper's 0.18 um LNA reached 10.55 dB with fT about half of the 49 GHz measured here |
| S11 | <= -10 dB | Rin = (Rfb + RL1)/(1 + gm1 RL1) near 50 ohm with Rfb = 355 ohm | confirmed: resistive feedback sets a broadband match; the series-LC notches shape the band edges |
| S22 | <= -10 dB | output Rd 40 ohm + Ld2 against 50 ohm | confirmed |
| S12 | <= -25 dB | two stages with the series LC between them | confirmed |
| NF50 | <= 4.5 dB | 2.4 dB (1 + 50/Rfb + 1/(gm1 50) + Rg/50) | confirmed: 2 dB margin for band-edge gain loss and 85 C |
| IIP3 | >= -8 dBm | -1.5 dBm (M1 then M2 through the 22 dB port-to-M2-gate voltage gain) | confirmed: the second device sets IIP3; the estimate leaves 6 dB for the output stage and the load |
| K | > 1 | resistive feedback and Rd lower the loop gain | confirmed |
| Body current at 85 C | <= 5 uA | kit junction model at VBS 0.5 V: below 0.1 uA per 100 um | confirmed: VBS = 0.5 V keeps the source/drain-body junctions far from conduction |
| Bias-current spread | <= 5 % (3 sigma) | Pelgrom 3.9 mV um: a replica mirror gives about 15 % (measured); a current servo on the LNA's own load resistor gives about 3 % | confirmed, with the servo topology chosen for lna_bias |
| Core area | <= 0.40 mm2 | five spirals (about 0.15 mm2 of TopMetal2 footprint) plus MIM capacitors and devices | confirmed |

The paper's 0.18 um figures, its FOM and its zero-body-bias claim are comparisons only, never pass marks.
