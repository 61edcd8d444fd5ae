# uwb_lna sign-off

Written by `agbench signoff uwb_lna` on 2026-12-16 22:39; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629.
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
| pdc | pdc_mw | 6 mW or less | <= 6 | 5.738 | 5.517 | ff/-40C | 0.4829 | PASS  |
| s21 | s21_min_db | 10 dB or more, ripple 3 dB or less | >= 10 | 10.37 | 10.06 | ss/85C | 0.0581 | PASS  |
| s21 | s21_ripple_db | 10 dB or more, ripple 3 dB or less | <= 3 | 2.137 | 2.251 | ss/85C | 0.749 | PASS  |
| s11 | s11_max_db | -10 dB or less | <= -10 | -11.34 | -7.573 | ss/85C | -2.427 | FAIL  |
| s22 | s22_max_db | -10 dB or less | <= -10 | -10.26 | -10.05 | ss/85C | 0.0496 | PASS  |
| s12 | s12_max_db | -25 dB or less | <= -25 | -25.08 | -27.11 | ff/-40C | 2.112 | PASS  |
| nf50 | nf50_max_db | 4.5 dB or less | <= 4.5 | 4.086 | 4.442 | ss/85C | 0.058 | PASS  |
| iip3 | iip3_dbm | -8 dBm or more | >= -8 | -6.91 | -6.908 | ff/-40C | 1.092 | PASS  |
| k | k_min | above 1 | > 1 | 1.248 | 1.267 | ff/-40C | 0.2673 | PASS  |
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.1912 | 0.07828 | ss/85C | 4.922 | PASS  |

## Pre- and post-layout curves (tt/27C)

![pre- and post-layout sp](signoff_sp.svg)

![pre- and post-layout noise](signoff_noise.svg)

## Layout loss budget of uwb_lna (s21_min_db at tt/27C, short form)

After extraction s21_min_db is 11.46. Each row: the change of s21_min_db when that net's wiring R is set to
1 mohm, or its parasitic C (to ground and coupling) is taken out, all else as extracted.

| Net | R to 1 mohm | C out |
|---|---|---|
| all nets | +1.32 | +2.33 |
| GND | +0.24 | +0.99 |
| D1 | +0.07 | +0.88 |
| G2 | +0.12 | +0.74 |
| D2 | +0.10 | +0.47 |
| G1 | +0.21 | +0.37 |
| G2R | +0.15 | +0.30 |
| VDD | +0.29 | +0.03 |
| ISNS | +0.26 | +0.00 |
| S1 | +0.13 | +0.15 |
| S2 | +0.10 | +0.10 |
| IN | +0.06 | +0.10 |
| G2A | +0.01 | +0.09 |
| OUT | +0.06 | +0.06 |

The GND row's C is every net's capacitance to the substrate. Nets whose change is below 0.05 dB both ways
are left out; the rows do not add up (they interact).

## Parasitics per net of lna_bias (extracted; C in fF, R the largest between two device terminals of the net)

| Net | C total | C to GND | largest neighbours | R max (ohm) | between |
|---|---|---|---|---|---|
| ISNS | 68.7 | 41.1 | VBS 10, VDD 6 | 0.00 |  |
| VBS | 41.0 | 23.0 | ISNS 10, VG1 5 | 136.96 | VBS.t0-VBS.t1 |
| VDD | 151.5 | 111.8 | vp 7, tail 7 | 140.86 | VDD.t0-VDD.t3 |
| VG1 | 80.9 | 53.0 | inm 13, VBS 5 | 72.93 | VG1.t0-VG1.t1 |
| da | 25.2 | 11.4 | inp 6, su 3 | 73.83 | da.t0-da.t5 |
| inm | 73.3 | 12.2 | tail 43, VG1 13 | 103.38 | inm.t1-inm.t2 |
| inp | 68.5 | 14.2 | tail 43, da 6 | 99.47 | inp.t1-inp.t2 |
| ns | 29.6 | 11.5 | tail 6, VDD 5 | 105.43 | ns.t1-ns.t3 |
| ra1 | 7.7 | 6.0 | vrf 1, ra2 1 | 90.33 | ra1.t0-ra1.t1 |
| ra2 | 7.7 | 6.0 | ra3 1, ra1 1 | 90.33 | ra2.t0-ra2.t1 |
| ra3 | 7.7 | 6.0 | ra4 1, ra2 1 | 90.33 | ra3.t0-ra3.t1 |
| ra4 | 7.7 | 6.0 | ra5 1, ra3 1 | 90.33 | ra4.t0-ra4.t1 |
| ra5 | 7.7 | 6.0 | ra6 1, ra4 1 | 90.33 | ra5.t0-ra5.t1 |
| ra6 | 7.7 | 6.0 | ra7 1, ra5 1 | 90.33 | ra6.t0-ra6.t1 |
| ra7 | 7.7 | 6.0 | ra8 1, ra6 1 | 90.33 | ra7.t0-ra7.t1 |
| ra8 | 7.7 | 6.1 | ra7 1, inm 1 | 90.33 | ra8.t0-ra8.t1 |
| rb1 | 7.7 | 6.0 | inm 1, rb2 1 | 90.33 | rb1.t0-rb1.t1 |
| rb2 | 7.7 | 6.0 | rb3 1, rb1 1 | 90.33 | rb2.t0-rb2.t1 |
| rb3 | 7.7 | 6.0 | rb4 1, rb2 1 | 90.33 | rb3.t0-rb3.t1 |
| rb4 | 7.7 | 6.0 | rb5 1, rb3 1 | 90.33 | rb4.t0-rb4.t1 |
| rb5 | 7.7 | 6.0 | rb6 1, rb4 1 | 90.33 | rb5.t0-rb5.t1 |
| rb6 | 7.7 | 6.0 | rb7 1, rb5 1 | 90.33 | rb6.t0-rb6.t1 |
| rb7 | 7.5 | 6.1 | ISNS 1, rb6 1 | 90.33 | rb7.t0-rb7.t1 |
| sa1 | 7.2 | 6.0 | sa2 1, ISNS 1 | 90.33 | sa1.t0-sa1.t1 |
| sa2 | 7.3 | 5.9 | sa3 1, sa1 1 | 90.33 | sa2.t0-sa2.t1 |
| sa3 | 7.3 | 5.9 | sa4 1, sa2 1 | 90.33 | sa3.t0-sa3.t1 |
| sa4 | 7.3 | 5.9 | sa5 1, sa3 1 | 90.33 | sa4.t0-sa4.t1 |
| sa5 | 7.3 | 5.9 | sa6 1, sa4 1 | 90.33 | sa5.t0-sa5.t1 |
| sa6 | 7.3 | 5.9 | sa7 1, sa5 1 | 90.33 | sa6.t0-sa6.t1 |
| sa7 | 7.3 | 5.9 | sa8 1, sa6 1 | 90.33 | sa7.t0-sa7.t1 |
| sa8 | 7.3 | 6.0 | inp 1, sa7 1 | 90.33 | sa8.t0-sa8.t1 |
| sb1 | 7.2 | 6.0 | sb2 1, inp 1 | 90.33 | sb1.t0-sb1.t1 |
| sb2 | 7.2 | 6.0 | sb3 1, sb1 1 | 90.33 | sb2.t0-sb2.t1 |
| sb3 | 7.2 | 6.0 | sb4 1, sb2 1 | 90.33 | sb3.t0-sb3.t1 |
| sb4 | 7.2 | 6.0 | sb5 1, sb3 1 | 90.33 | sb4.t0-sb4.t1 |
| sb5 | 7.2 | 6.0 | sb6 1, sb4 1 | 90.33 | sb5.t0-sb5.t1 |
| sb6 | 7.2 | 6.0 | sb7 1, sb5 1 | 90.33 | sb6.t0-sb6.t1 |
| sb7 | 7.1 | 6.5 | sb6 1 | 90.33 | sb7.t0-sb7.t1 |
| su | 12.7 | 4.0 | da 3, tail 3 | 96.57 | su.t1-su.t2 |
| tail | 171.6 | 27.2 | inp 43, inm 43 | 122.07 | tail.t0-tail.t11 |
| vbt | 6.1 | 4.5 | VBS 1, VDD 1 | 111.38 | vbt.t0-vbt.t1 |
| vn | 52.8 | 20.3 | tail 14, vp 14 | 92.91 | vn.t0-vn.t4 |
| vp | 52.0 | 27.5 | vn 14, VDD 7 | 99.03 | vp.t2-vp.t8 |
| vrf | 7.7 | 6.1 | ra1 1, VDD 1 | 90.33 | vrf.t0-vrf.t1 |
| xa | 110.2 | 69.3 | xb 22, tail 13 | 103.37 | xa.t0-xa.t4 |
| xb | 54.5 | 16.4 | xa 22, tail 10 | 99.12 | xb.t0-xb.t1 |

## Parasitics per net of uwb_lna_core (extracted; C in fF, R the largest between two device terminals of the net)

| Net | C total | C to GND | largest neighbours | R max (ohm) | between |
|---|---|---|---|---|---|
| D1 | 42.7 | 10.8 | S1 14, G1 11 | 49.35 | D1.t0-D1.t21 |
| D2 | 55.8 | 20.8 | S2 18, G2 10 | 6.85 | D2.t3-D2.t4 |
| FB | 11.3 | 6.2 | G1A 3, VBS 1 | 56.33 | FB.t0-FB.t1 |
| G1 | 37.0 | 15.9 | D1 11, VBS 7 | 46.45 | G1.t0-G1.t2 |
| G1A | 42.7 | 26.9 | IN 11, FB 3 | 0.26 | G1A.t0-G1A.t1 |
| G2 | 41.5 | 14.3 | G2R 11, D2 10 | 67.20 | G2.t1-G2.t2 |
| G2A | 17.6 | 12.8 | D1 5, VDD 0 | 0.34 | G2A.t0-G2A.t1 |
| G2R | 33.0 | 21.6 | G2 11, D2 0 | 3.59 | G2R.t0-G2R.t1 |
| IN | 85.0 | 72.9 | G1A 11, VG1 1 | 0.14 | IN.t0-IN.t1 |
| ISNS | 51.9 | 45.0 | VDD 7 | 0.98 | ISNS.t0-ISNS.t1 |
| OUT | 48.7 | 43.4 | D2 5, G2R 0 | 0.00 |  |
| S1 | 37.3 | 14.3 | D1 14, VBS 5 | 7.40 | S1.t15-S1.t19 |
| S2 | 65.1 | 41.0 | D2 18, G2 5 | 4.20 | S2.t28-S2.t3 |
| VBS | 56.7 | 37.7 | G1 7, S1 5 | 46.65 | VBS.t0-VBS.t42 |
| VDD | 100.3 | 83.7 | ISNS 7, VBS 3 | 225.13 | VDD.t0-VDD.t1 |
| VG1 | 40.2 | 35.9 | G1A 2, FB 1 | 124.21 | VG1.t0-VG1.t1 |
| a_64844_8864 | 0.0 | 0.0 |  | 146.24 | a_64844_8864.t0-a_64844_8864.t1 |
| a_69158_23400 | 0.0 | 0.0 |  | 87.05 | a_69158_23400.t0-a_69158_23400.t1 |
| w_50314_2160 | 0.0 | 0.0 |  | 157.43 | w_50314_2160.t0-w_50314_2160.t61 |
