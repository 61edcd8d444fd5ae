# uwb_lna sign-off

Written by `agbench signoff uwb_lna` on 2026-12-16 10:32; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629.
Result: **FAIL**.

| Check | Result |
|---|---|
| KLayout DRC, kit full deck, no density | 862 rules, 0 errors |
| KLayout LVS, deep, strict ports | match |
| agbench guard-ring check | 0 errors |
| Magic RC extraction (flat; spirals as pi models) | lna_bias: lna_bias_pex.spice; uwb_lna_core: uwb_lna_core_pex.spice |

## Specification after extraction (tt/27, ss/85, ff/-40, short-form benches)

| Row | Check | Brief | Limit in force | Pre-layout worst | Post-layout worst | at | Margin | Result |
|---|---|---|---|---|---|---|---|---|
| pdc | pdc_mw | 6 mW or less | <= 6 | 5.884 | 5.67 | ff/-40C | 0.3304 | PASS  |
| s21 | s21_min_db | 10 dB or more, ripple 3 dB or less | >= 10 | 10.02 | 1.674 | ss/85C | -8.326 | FAIL  |
| s21 | s21_ripple_db | 10 dB or more, ripple 3 dB or less | <= 3 | 2.664 | 5.183 | ss/85C | -2.183 | FAIL  |
| s11 | s11_max_db | -10 dB or less | <= -10 | -10.8 | -5.06 | ss/85C | -4.94 | FAIL  |
| s22 | s22_max_db | -10 dB or less | <= -10 | -10.53 | -6.668 | ss/85C | -3.332 | FAIL  |
| s12 | s12_max_db | -25 dB or less | <= -25 | -25.59 | -30.22 | ss/85C | 5.224 | PASS  |
| nf50 | nf50_max_db | 4.5 dB or less | <= 4.5 | 4.38 | 9.381 | ss/85C | -4.881 | FAIL  |
| iip3 | iip3_dbm | -8 dBm or more | >= -8 | -7.8 | -1.247 | ff/-40C | 6.753 | PASS  |
| k | k_min | above 1 | > 1 | 1.067 | 6.884 | ff/-40C | 5.884 | PASS  |
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.1818 | 0.0523 | ss/85C | 4.948 | PASS  |

## Parasitics per net of lna_bias (extracted; C in fF, R the largest between two device terminals of the net)

| Net | C total | C to GND | largest neighbours | R max (ohm) | between |
|---|---|---|---|---|---|
| ISNS | 69.4 | 41.5 | VBS 10, VDD 6 | 0.00 |  |
| VBS | 39.1 | 21.6 | ISNS 10, VG1 4 | 136.96 | VBS.t0-VBS.t1 |
| VDD | 148.0 | 109.7 | vp 7, tail 7 | 140.86 | VDD.t1-VDD.t2 |
| VG1 | 76.6 | 51.2 | inm 13, VBS 4 | 72.68 | VG1.t0-VG1.t3 |
| da | 25.3 | 11.4 | inp 6, su 3 | 73.83 | da.t3-da.t5 |
| inm | 72.4 | 11.8 | tail 43, VG1 13 | 102.72 | inm.t0-inm.t2 |
| inp | 69.7 | 15.1 | tail 43, da 6 | 100.13 | inp.t1-inp.t2 |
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
| su | 12.7 | 4.0 | da 3, tail 3 | 96.57 | su.t0-su.t2 |
| tail | 171.6 | 27.1 | inp 43, inm 43 | 122.07 | tail.t13-tail.t4 |
| vbt | 6.1 | 4.5 | VBS 1, VDD 1 | 111.38 | vbt.t0-vbt.t1 |
| vn | 52.9 | 20.4 | tail 14, vp 14 | 92.91 | vn.t0-vn.t4 |
| vp | 52.0 | 27.4 | vn 14, VDD 7 | 98.95 | vp.t0-vp.t8 |
| vrf | 7.7 | 6.0 | ra1 1, k2 1 | 90.33 | vrf.t0-vrf.t1 |
| xa | 110.3 | 69.4 | xb 22, tail 13 | 102.95 | xa.t3-xa.t4 |
| xb | 54.6 | 16.4 | xa 22, tail 10 | 98.41 | xb.t0-xb.t1 |

## Parasitics per net of uwb_lna_core (extracted; C in fF, R the largest between two device terminals of the net)

| Net | C total | C to GND | largest neighbours | R max (ohm) | between |
|---|---|---|---|---|---|
| B2 | 41.2 | 8.5 | G2 9, VDD 9 | 105.84 | B2.t0-B2.t1 |
| D1 | 129.5 | 71.4 | S1 23, G1 17 | 11.16 | D1.t0-D1.t21 |
| D2 | 131.6 | 59.7 | S2 25, G2 25 | 2.54 | D2.t19-D2.t30 |
| FB | 13.7 | 6.9 | G1A 2, D1 2 | 21.81 | FB.t0-FB.t1 |
| G1 | 72.7 | 25.6 | D1 17, S1 15 | 62.15 | G1.t0-G1.t2 |
| G1A | 88.3 | 64.9 | IN 15, G1 3 | 3.57 | G1A.t1-G1A.t3 |
| G2 | 79.8 | 18.2 | D2 25, S2 10 | 89.33 | G2.t0-G2.t2 |
| G2A | 57.4 | 45.3 | D1 5, S2 4 | 3.64 | G2A.t0-G2A.t1 |
| G2R | 44.6 | 25.3 | G2 10, S2 5 | 2.97 | G2R.t0-G2R.t1 |
| IN | 95.2 | 74.5 | G1A 15, VG1 5 | 1.55 | IN.t0-IN.t1 |
| ISNS | 31.2 | 22.1 | VDD 8, OUT 1 | 6.07 | ISNS.t0-ISNS.t1 |
| OUT | 72.5 | 53.2 | VDD 11, D2 7 | 0.00 |  |
| RB3A | 59.5 | 45.7 | VDD 5, B2 3 | 141.47 | RB3A.t0-RB3A.t1 |
| RB3B | 6.9 | 6.4 | RB3A 0, VDD 0 | 114.90 | RB3B.t0-RB3B.t1 |
| S1 | 65.0 | 18.6 | D1 23, G1 15 | 1.79 | S1.t19-S1.t20 |
| S2 | 123.0 | 62.4 | D2 25, G2 10 | 2.64 | S2.t1-S2.t32 |
| VBS | 58.6 | 23.3 | VG1 15, G1 7 | 0.00 |  |
| VDD | 159.9 | 81.0 | OUT 11, B2 9 | 90.69 | VDD.t0-VDD.t2 |
| VG1 | 61.7 | 32.2 | VBS 15, IN 5 | 55.82 | VG1.t0-VG1.t1 |
