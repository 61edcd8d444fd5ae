# uwb_lna sign-off

Written by `agbench signoff uwb_lna` on 2026-12-16 04:14; tools: ngspice ?, klayout ?, magic ?.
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
| pdc | pdc_mw | 6 mW or less | <= 6 | 5.905 | 5.68 | ff/-40C | 0.3204 | PASS  |
| s21 | s21_min_db | 10 dB or more, ripple 3 dB or less | >= 10 | 9.912 | -2.078 | ss/85C | -12.08 | FAIL  |
| s21 | s21_ripple_db | 10 dB or more, ripple 3 dB or less | <= 3 | 2.417 | 4.804 | ss/85C | -1.804 | FAIL  |
| s11 | s11_max_db | -10 dB or less | <= -10 | -10.14 | -4.391 | ss/85C | -5.609 | FAIL  |
| s22 | s22_max_db | -10 dB or less | <= -10 | -10.55 | -9.63 | ff/-40C | -0.3695 | FAIL  |
| s12 | s12_max_db | -25 dB or less | <= -25 | -27.22 | -30.12 | ff/-40C | 5.12 | PASS  |
| nf50 | nf50_max_db | 4.5 dB or less | <= 4.5 | 4.459 | 10.86 | ss/85C | -6.36 | FAIL  |
| iip3 | iip3_dbm | -8 dBm or more | >= -8 | -10.51 |  |  |  | FAIL simulation crashed |
| k | k_min | above 1 | > 1 | 1.24 | 10.06 | ff/-40C | 9.059 | PASS  |
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.1817 | 0.02309 | ss/85C | 4.977 | PASS  |
