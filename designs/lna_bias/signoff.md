# lna_bias sign-off

Written by `agbench signoff lna_bias` on 2026-12-16 18:32; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629.
Result: **PASS**.

| Check | Result |
|---|---|
| KLayout DRC, kit full deck, no density | 862 rules, 0 errors |
| KLayout LVS, deep, strict ports | match |
| agbench guard-ring check | 0 errors |
| Magic RC extraction (flat; spirals as pi models) | lna_bias: lna_bias_pex.spice |

## Specification after extraction (tt/27, ss/85, ff/-40, short-form benches)

| Row | Check | Brief | Limit in force | Pre-layout worst | Post-layout worst | at | Margin | Result |
|---|---|---|---|---|---|---|---|---|
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.1912 | 0.1907 | ff/-40C | 4.809 | PASS  |
| startup | startup_ok | (derived) starts at every corner and supply ramp | >= 1 | 1 | 1 | ss/85C | 0 | PASS  |
| pbias | pdc_bias_mw | (derived) part of P_DC 6 mW | <= 0.5 | 0.08927 | 0.08812 | tt/27C | 0.4119 | PASS  |
| vbs | vbs_v | (derived) 0.5-0.6 V as the paper's FBB | >= 0.45 | 0.4997 | 0.4996 | ff/-40C | 0.04959 | PASS  |
| vbs | vbs_v | (derived) 0.5-0.6 V as the paper's FBB | <= 0.6 | 0.4997 | 0.4996 | ff/-40C | 0.1004 | PASS  |
| pm | pm_deg | (derived) stable bias loop | >= 45 | 84.44 | 84.35 | ff/-40C | 39.35 | PASS  |

## Parasitics per net of lna_bias (extracted; C in fF, R the largest between two device terminals of the net)

| Net | C total | C to GND | largest neighbours | R max (ohm) | between |
|---|---|---|---|---|---|
| ISNS | 68.7 | 41.1 | VBS 10, VDD 6 | 0.00 |  |
| VBS | 41.0 | 23.0 | ISNS 10, VG1 5 | 136.96 | VBS.t0-VBS.t1 |
| VDD | 151.5 | 111.8 | vp 7, tail 7 | 140.86 | VDD.t0-VDD.t12 |
| VG1 | 80.9 | 53.0 | inm 13, VBS 5 | 72.68 | VG1.t0-VG1.t3 |
| da | 25.3 | 11.4 | inp 6, su 3 | 73.83 | da.t0-da.t5 |
| inm | 73.3 | 12.2 | tail 43, VG1 13 | 103.38 | inm.t0-inm.t2 |
| inp | 68.5 | 14.2 | tail 43, da 6 | 99.47 | inp.t1-inp.t2 |
| ns | 29.6 | 11.4 | tail 6, VDD 5 | 105.30 | ns.t0-ns.t2 |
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
| tail | 171.6 | 27.2 | inp 43, inm 43 | 122.07 | tail.t11-tail.t7 |
| vbt | 6.1 | 4.5 | VBS 1, VDD 1 | 111.38 | vbt.t0-vbt.t1 |
| vn | 53.0 | 20.4 | tail 14, vp 14 | 92.91 | vn.t2-vn.t4 |
| vp | 52.0 | 27.5 | vn 14, VDD 7 | 98.95 | vp.t5-vp.t8 |
| vrf | 7.7 | 6.1 | ra1 1, VDD 1 | 90.33 | vrf.t0-vrf.t1 |
| xa | 110.3 | 69.4 | xb 22, tail 13 | 102.95 | xa.t0-xa.t4 |
| xb | 54.6 | 16.4 | xa 22, tail 10 | 98.41 | xb.t0-xb.t1 |
