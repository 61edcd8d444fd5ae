# uwb_lna sign-off

Written by `agbench signoff uwb_lna` on 2026-12-16 18:39; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629.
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
| pdc | pdc_mw | 6 mW or less | <= 6 | 5.884 | 5.608 | ff/-40C | 0.3918 | PASS  |
| s21 | s21_min_db | 10 dB or more, ripple 3 dB or less | >= 10 | 10.02 | 8.531 | ss/85C | -1.469 | FAIL  |
| s21 | s21_ripple_db | 10 dB or more, ripple 3 dB or less | <= 3 | 2.664 | 3.024 | ss/85C | -0.02398 | FAIL  |
| s11 | s11_max_db | -10 dB or less | <= -10 | -10.8 | -7.016 | ss/85C | -2.984 | FAIL  |
| s22 | s22_max_db | -10 dB or less | <= -10 | -10.53 | -9.339 | ss/85C | -0.6614 | FAIL  |
| s12 | s12_max_db | -25 dB or less | <= -25 | -25.59 | -27.47 | ff/-40C | 2.474 | PASS  |
| nf50 | nf50_max_db | 4.5 dB or less | <= 4.5 | 4.38 | 5.111 | ss/85C | -0.611 | FAIL  |
| k | k_min | above 1 | > 1 | 1.067 | 1.217 | ff/-40C | 0.2169 | PASS  |
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.1818 | 0.06877 | ss/85C | 4.931 | PASS  |

## Pre- and post-layout curves (tt/27C)

![pre- and post-layout sp](signoff_sp.svg)

![pre- and post-layout noise](signoff_noise.svg)

## Layout loss budget of uwb_lna (s21_min_db at tt/27C, short form)

After extraction s21_min_db is 10.16. Each row: the change of s21_min_db when that net's wiring R is set to
1 mohm, or its parasitic C (to ground and coupling) is taken out, all else as extracted.

| Net | R to 1 mohm | C out |
|---|---|---|
| all nets | +2.18 | +2.80 |
| GND | +0.33 | +1.18 |
| G2 | +0.08 | +0.95 |
| D2 | +0.09 | +0.76 |
| D1 | +0.05 | +0.74 |
| G2R | +0.18 | +0.29 |
| VDD | +0.27 | +0.05 |
| IN | +0.14 | +0.26 |
| G1 | +0.22 | +0.26 |
| ISNS | +0.21 | +0.00 |
| S1 | +0.18 | +0.13 |
| OUT | +0.15 | +0.12 |
| G2A | +0.01 | +0.14 |
| S2 | +0.10 | +0.13 |
| G1A | +0.02 | +0.10 |
| VBS | +0.09 | -0.05 |

The GND row's C is every net's capacitance to the substrate. Nets whose change is below 0.05 dB both ways
are left out; the rows do not add up (they interact).

## Parasitics per net of lna_bias (extracted; C in fF, R the largest between two device terminals of the net)

| Net | C total | C to GND | largest neighbours | R max (ohm) | between |
|---|---|---|---|---|---|
| ISNS | 70.9 | 42.6 | VBS 10, VDD 6 | 0.00 |  |
| VBS | 41.0 | 23.0 | ISNS 10, VG1 5 | 136.96 | VBS.t0-VBS.t1 |
| VDD | 151.5 | 111.8 | vp 7, tail 7 | 140.86 | VDD.t1-VDD.t3 |
| VG1 | 80.6 | 53.1 | inm 13, VBS 5 | 72.93 | VG1.t2-VG1.t3 |
| da | 25.2 | 11.4 | inp 6, su 3 | 73.83 | da.t0-da.t5 |
| inm | 72.4 | 11.8 | tail 43, VG1 13 | 102.72 | inm.t1-inm.t2 |
| inp | 69.7 | 15.1 | tail 43, da 6 | 100.13 | inp.t1-inp.t2 |
| k1 | 7.7 | 6.1 | k2 1, VDD 1 | 90.33 | k1.t0-k1.t1 |
| k2 | 7.7 | 6.0 | vrf 1, k1 1 | 90.33 | k2.t0-k2.t1 |
| ns | 29.6 | 11.5 | tail 6, VDD 5 | 105.43 | ns.t1-ns.t3 |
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
| su | 12.7 | 4.0 | da 3, tail 3 | 96.57 | su.t0-su.t2 |
| tail | 171.6 | 27.2 | inp 43, inm 43 | 122.07 | tail.t13-tail.t4 |
| vbt | 6.1 | 4.5 | VBS 1, VDD 1 | 111.38 | vbt.t0-vbt.t1 |
| vn | 52.8 | 20.3 | tail 14, vp 14 | 92.91 | vn.t0-vn.t4 |
| vp | 52.0 | 27.5 | vn 14, VDD 7 | 99.03 | vp.t0-vp.t8 |
| vrf | 7.7 | 6.0 | ra1 1, k2 1 | 90.33 | vrf.t0-vrf.t1 |
| xa | 110.2 | 69.3 | xb 22, tail 13 | 103.37 | xa.t0-xa.t4 |
| xb | 54.5 | 16.4 | xa 22, tail 10 | 99.12 | xb.t0-xb.t1 |

## Parasitics per net of uwb_lna_core (extracted; C in fF, R the largest between two device terminals of the net)

| Net | C total | C to GND | largest neighbours | R max (ohm) | between |
|---|---|---|---|---|---|
| D1 | 42.4 | 11.1 | S1 13, G1 10 | 14.75 | D1.t0-D1.t20 |
| D2 | 57.5 | 20.0 | S2 16, G2 15 | 6.85 | D2.t25-D2.t8 |
| FB | 9.1 | 6.5 | G1A 2, VG1 0 | 22.57 | FB.t0-FB.t1 |
| G1 | 28.0 | 9.2 | D1 10, VBS 5 | 46.76 | G1.t0-G1.t2 |
| G1A | 41.1 | 24.1 | IN 14, FB 2 | 0.35 | G1A.t0-G1A.t3 |
| G2 | 42.1 | 12.3 | D2 15, G2R 9 | 67.29 | G2.t0-G2.t2 |
| G2A | 20.6 | 14.9 | D1 5, VDD 0 | 0.32 | G2A.t0-G2A.t1 |
| G2R | 29.5 | 19.7 | G2 9, VDD 0 | 4.08 | G2R.t0-G2R.t1 |
| IN | 83.6 | 68.3 | G1A 14, VG1 2 | 0.15 | IN.t0-IN.t1 |
| ISNS | 25.9 | 20.4 | VDD 5 | 1.43 | ISNS.t0-ISNS.t1 |
| OUT | 43.8 | 38.6 | D2 5, G2R 0 | 0.00 |  |
| S1 | 32.8 | 10.9 | D1 13, VBS 5 | 7.36 | S1.t10-S1.t19 |
| S2 | 61.4 | 38.3 | D2 16, G2 5 | 4.12 | S2.t23-S2.t3 |
| VBS | 45.2 | 28.9 | G1 5, S1 5 | 57.44 | VBS.t0-VBS.t38 |
| VDD | 132.8 | 116.5 | ISNS 5, VBS 3 | 173.34 | VDD.t0-VDD.t1 |
| VG1 | 37.9 | 34.2 | IN 2, G1A 1 | 119.77 | VG1.t0-VG1.t1 |
| a_57715_7660 | 0.0 | 0.0 |  | 137.38 | a_57715_7660.t0-a_57715_7660.t1 |
| a_62580_22520 | 0.0 | 0.0 |  | 87.05 | a_62580_22520.t0-a_62580_22520.t1 |
| w_45999_2160 | 0.0 | 0.0 |  | 155.15 | w_45999_2160.t55-w_45999_2160.t61 |
