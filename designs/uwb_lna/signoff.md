# uwb_lna sign-off

Written by `agbench signoff uwb_lna` on 2026-12-16 09:16; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629.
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
| pdc | pdc_mw | 6 mW or less | <= 6 | 5.884 | 5.668 | ff/-40C | 0.3316 | PASS  |
| s21 | s21_min_db | 10 dB or more, ripple 3 dB or less | >= 10 | 10.01 | 2.336 | ss/85C | -7.664 | FAIL  |
| s21 | s21_ripple_db | 10 dB or more, ripple 3 dB or less | <= 3 | 2.678 | 4.636 | ss/85C | -1.636 | FAIL  |
| s11 | s11_max_db | -10 dB or less | <= -10 | -10.33 | -5.025 | ss/85C | -4.975 | FAIL  |
| s22 | s22_max_db | -10 dB or less | <= -10 | -10.16 | -9.136 | ff/-40C | -0.8636 | FAIL  |
| s12 | s12_max_db | -25 dB or less | <= -25 | -27.06 | -30.13 | ff/-40C | 5.134 | PASS  |
| nf50 | nf50_max_db | 4.5 dB or less | <= 4.5 | 4.417 | 8.893 | ss/85C | -4.393 | FAIL  |
| iip3 | iip3_dbm | -8 dBm or more | >= -8 | -10.52 | -3.069 | ff/-40C | 4.931 | PASS  |
| k | k_min | above 1 | > 1 | 1.196 | 5.017 | ff/-40C | 4.017 | PASS  |
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.1818 | 0.05277 | ss/85C | 4.947 | PASS  |
