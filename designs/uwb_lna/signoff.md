# uwb_lna sign-off

Written by `agbench signoff uwb_lna` on 2026-12-16 16:43; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629.
Result: **FAIL**.

| Check | Result |
|---|---|
| KLayout DRC, kit full deck, no density | 862 rules, 0 errors |
| KLayout LVS, deep, strict ports | match |
| agbench guard-ring check | 0 errors |
| Magic RC extraction (flat; spirals as pi models) | lna_bias: lna_bias_pex.spice; uwb_lna_core: uwb_lna_core_pex.spice |

Each cell is extracted flat on its own; the top cell's own wiring between them (the short runs from the
cells' pins to the block's, and the bias nets between the cells) is not extracted.

## Specification after extraction (tt/27, ss/85, ff/-40, short-form benches)

| Row | Check | Brief | Limit in force | Pre-layout worst | Post-layout worst | at | Margin | Result |
|---|---|---|---|---|---|---|---|---|
| pdc | pdc_mw | 6 mW or less | <= 6 | 5.884 | 5.67 | ff/-40C | 0.3297 | PASS  |
| s21 | s21_min_db | 10 dB or more, ripple 3 dB or less | >= 10 | 10.02 | 5.984 | ss/85C | -4.016 | FAIL  |
| s21 | s21_ripple_db | 10 dB or more, ripple 3 dB or less | <= 3 | 2.664 | 3.92 | ss/85C | -0.9202 | FAIL  |
| s11 | s11_max_db | -10 dB or less | <= -10 | -10.8 | -5.694 | ss/85C | -4.306 | FAIL  |
| s22 | s22_max_db | -10 dB or less | <= -10 | -10.53 | -7.301 | ss/85C | -2.699 | FAIL  |
| s12 | s12_max_db | -25 dB or less | <= -25 | -25.59 | -27.66 | ff/-40C | 2.657 | PASS  |
| nf50 | nf50_max_db | 4.5 dB or less | <= 4.5 | 4.38 | 5.64 | ss/85C | -1.14 | FAIL  |
| k | k_min | above 1 | > 1 | 1.067 | 1.637 | ff/-40C | 0.6372 | PASS  |
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.1818 | 0.0565 | ss/85C | 4.944 | PASS  |

## Pre- and post-layout curves (tt/27C)

![pre- and post-layout sp](signoff_sp.svg)

![pre- and post-layout noise](signoff_noise.svg)

## Layout loss budget of uwb_lna (s21_min_db at tt/27C, short form)

After extraction s21_min_db is 7.71. Each row: the change of s21_min_db when that net's wiring R is set to
1 mohm, or its parasitic C (to ground and coupling) is taken out, all else as extracted.

| Net | R to 1 mohm | C out |
|---|---|---|
| all nets | +2.93 | +4.64 |
| GND | +0.52 | +1.85 |
| G2 | +0.23 | +1.21 |
| D1 | +0.07 | +1.20 |
| D2 | +0.08 | +1.06 |
| S1 | +0.34 | +0.22 |
| G1 | +0.32 | +0.19 |
| VDD | +0.27 | +0.31 |
| G2A | +0.10 | +0.31 |
| G2R | +0.15 | +0.28 |
| S2 | +0.25 | +0.28 |
| OUT | +0.10 | +0.21 |
| ISNS | +0.19 | -0.01 |
| IN | +0.13 | +0.18 |
| G1A | +0.11 | +0.11 |
| VBS | +0.06 | +0.04 |

The GND row's C is every net's capacitance to the substrate. Nets whose change is below 0.05 dB both ways
are left out; the rows do not add up (they interact).

## Parasitics per net of lna_bias (extracted; C in fF, R the largest between two device terminals of the net)

| Net | C total | C to GND | largest neighbours | R max (ohm) | between |
|---|---|---|---|---|---|
| ISNS | 70.9 | 42.6 | VBS 10, VDD 6 | 0.00 |  |
| VBS | 41.0 | 23.0 | ISNS 10, VG1 5 | 136.96 | VBS.t0-VBS.t1 |
| VDD | 151.5 | 111.8 | vp 7, tail 7 | 140.86 | VDD.t11-VDD.t12 |
| VG1 | 80.6 | 53.1 | inm 13, VBS 5 | 72.68 | VG1.t2-VG1.t3 |
| da | 25.3 | 11.4 | inp 6, su 3 | 73.83 | da.t0-da.t5 |
| inm | 72.4 | 11.8 | tail 43, VG1 13 | 102.72 | inm.t0-inm.t2 |
| inp | 69.7 | 15.1 | tail 43, da 6 | 100.13 | inp.t0-inp.t2 |
| k1 | 7.7 | 6.1 | k2 1, VDD 1 | 90.33 | k1.t0-k1.t1 |
| k2 | 7.7 | 6.0 | vrf 1, k1 1 | 90.33 | k2.t0-k2.t1 |
| ns | 29.6 | 11.4 | tail 6, VDD 5 | 105.30 | ns.t1-ns.t3 |
| ra1 | 7.7 | 6.0 | vrf 1, ra2 1 | 90.33 | ra1.t0-ra1.t1 |
| ra2 | 7.7 | 6.0 | ra3 1, ra1 1 | 90.33 | ra2.t0-ra2.t1 |
| ra3 | 7.7 | 6.0 | ra4 1, ra2 1 | 90.33 | ra3.t0-ra3.t1 |
| ra4 | 7.7 | 6.0 | ra5 1, ra3 1 | 90.33 | ra4.t0-ra4.t1 |
| ra5 | 7.7 | 6.0 | ra6 1, ra4 1 | 90.33 | ra5.t0-ra5.t1 |
| ra6 | 7.7 | 6.0 | ra7 1, ra5 1 | 90.33 | ra6.t0-ra6.t1 |
| ra7 | 7.7 | 6.1 | ra6 1, inm 1 | 90.33 | ra7.t0-ra7.t1 |
| rb1 | 7.7 | 6.0 | inm 1, rb2 1 | 90.33 | rb1.t0-rb1.t1 |
| rb2 | 7.7 | 6.0 | rb3 1, rb1 1 | 90.33 | rb2.t0-rb2.t1 |
| rb3 | 7.7 | 6.0 | rb4 1, rb2 1 | 90.33 | rb3.t0-rb3.t1 |
| rb4 | 7.7 | 6.0 | rb5 1, rb3 1 | 90.33 | rb4.t0-rb4.t1 |
| rb5 | 7.7 | 6.0 | rb6 1, rb4 1 | 90.33 | rb5.t0-rb5.t1 |
| rb6 | 7.7 | 6.0 | rb7 1, rb5 1 | 90.33 | rb6.t0-rb6.t1 |
| rb7 | 7.7 | 6.0 | rb8 1, rb6 1 | 90.33 | rb7.t0-rb7.t1 |
| rb8 | 7.6 | 6.1 | ISNS 1, rb7 1 | 90.33 | rb8.t0-rb8.t1 |
| sa1 | 7.2 | 6.0 | sa2 1, ISNS 1 | 90.33 | sa1.t0-sa1.t1 |
| sa2 | 7.3 | 5.9 | sa3 1, sa1 1 | 90.33 | sa2.t0-sa2.t1 |
| sa3 | 7.3 | 5.9 | sa4 1, sa2 1 | 90.33 | sa3.t0-sa3.t1 |
| sa4 | 7.3 | 5.9 | sa5 1, sa3 1 | 90.33 | sa4.t0-sa4.t1 |
| sa5 | 7.3 | 5.9 | sa6 1, sa4 1 | 90.33 | sa5.t0-sa5.t1 |
| sa6 | 7.3 | 5.9 | sa7 1, sa5 1 | 90.33 | sa6.t0-sa6.t1 |
| sa7 | 7.3 | 6.0 | inp 1, sa6 1 | 90.33 | sa7.t0-sa7.t1 |
| sb1 | 7.2 | 6.0 | sb2 1, inp 1 | 90.33 | sb1.t0-sb1.t1 |
| sb2 | 7.2 | 6.0 | sb3 1, sb1 1 | 90.33 | sb2.t0-sb2.t1 |
| sb3 | 7.2 | 6.0 | sb4 1, sb2 1 | 90.33 | sb3.t0-sb3.t1 |
| sb4 | 7.2 | 6.0 | sb5 1, sb3 1 | 90.33 | sb4.t0-sb4.t1 |
| sb5 | 7.2 | 6.0 | sb6 1, sb4 1 | 90.33 | sb5.t0-sb5.t1 |
| sb6 | 7.2 | 6.0 | sb7 1, sb5 1 | 90.33 | sb6.t0-sb6.t1 |
| sb7 | 7.2 | 6.0 | sb8 1, sb6 1 | 90.33 | sb7.t0-sb7.t1 |
| sb8 | 7.1 | 6.5 | sb7 1 | 90.33 | sb8.t0-sb8.t1 |
| su | 12.7 | 4.0 | da 3, tail 3 | 96.57 | su.t1-su.t2 |
| tail | 171.6 | 27.2 | inp 43, inm 43 | 122.07 | tail.t10-tail.t13 |
| vbt | 6.1 | 4.5 | VBS 1, VDD 1 | 111.38 | vbt.t0-vbt.t1 |
| vn | 53.0 | 20.4 | tail 14, vp 14 | 92.91 | vn.t0-vn.t4 |
| vp | 52.0 | 27.5 | vn 14, VDD 7 | 98.95 | vp.t0-vp.t8 |
| vrf | 7.7 | 6.0 | ra1 1, k2 1 | 90.33 | vrf.t0-vrf.t1 |
| xa | 110.3 | 69.4 | xb 22, tail 13 | 102.95 | xa.t0-xa.t4 |
| xb | 54.6 | 16.4 | xa 22, tail 10 | 98.41 | xb.t0-xb.t1 |

## Parasitics per net of uwb_lna_core (extracted; C in fF, R the largest between two device terminals of the net)

| Net | C total | C to GND | largest neighbours | R max (ohm) | between |
|---|---|---|---|---|---|
| B2 | 41.6 | 8.5 | G2 9, VDD 9 | 105.84 | B2.t0-B2.t61 |
| D1 | 89.5 | 33.1 | S1 21, G1 13 | 15.16 | D1.t0-D1.t17 |
| D2 | 100.7 | 30.0 | S2 23, G2 21 | 6.61 | D2.t16-D2.t4 |
| FB | 13.7 | 7.1 | G1A 2, D1 2 | 21.81 | FB.t0-FB.t1 |
| G1 | 70.2 | 32.5 | D1 13, S1 12 | 60.73 | G1.t0-G1.t2 |
| G1A | 66.8 | 37.5 | IN 20, VBS 4 | 1.72 | G1A.t0-G1A.t3 |
| G2 | 76.8 | 18.2 | D2 21, S2 11 | 89.33 | G2.t0-G2.t1 |
| G2A | 56.4 | 37.1 | S2 8, D1 6 | 1.62 | G2A.t0-G2A.t1 |
| G2R | 41.6 | 27.0 | G2 10, VDD 3 | 2.54 | G2R.t0-G2R.t1 |
| IN | 89.9 | 68.8 | G1A 20, VG1 1 | 0.79 | IN.t0-IN.t1 |
| ISNS | 35.1 | 25.4 | VDD 9, D2 0 | 3.56 | ISNS.t0-ISNS.t1 |
| OUT | 54.4 | 40.7 | D2 10, VDD 3 | 0.00 |  |
| RB3A | 63.1 | 47.6 | VDD 5, B2 3 | 141.47 | RB3A.t0-RB3A.t1 |
| RB3B | 6.9 | 6.4 | RB3A 0, VDD 0 | 114.90 | RB3B.t0-RB3B.t1 |
| S1 | 65.4 | 23.2 | D1 21, G1 12 | 6.70 | S1.t0-S1.t19 |
| S2 | 118.9 | 57.8 | D2 23, G2 11 | 3.84 | S2.t23-S2.t3 |
| VBS | 62.8 | 25.1 | VG1 15, G1 7 | 57.44 | VBS.t0-VBS.t38 |
| VDD | 169.0 | 87.0 | D2 10, D1 9 | 90.69 | VDD.t0-VDD.t2 |
| VG1 | 64.4 | 35.6 | VBS 15, VDD 5 | 54.86 | VG1.t0-VG1.t1 |
