# uwb_lna sign-off

Written by `agbench signoff uwb_lna` on 2026-12-16 02:50; tools: ngspice ?, klayout ?, magic ?.
Result: **FAIL**.

| Check | Result |
|---|---|
| KLayout DRC, kit full deck, no density | 862 rules, 4 errors |
| KLayout LVS, deep, strict ports | match |
| agbench guard-ring check | 0 errors |
| Magic RC extraction (flat; spirals as pi models) | lna_bias: lna_bias_pex.spice; uwb_lna_core: uwb_lna_core_pex.spice |

DRC errors (first):
```
DRC uwb_lna: 862 rules checked, 4 errors
  MIM.g: 1
  Rppd.a: 1
  Rppd.e: 1
  Sal.a: 1
child process exited abnormally
```

## Specification after extraction (tt/27, ss/85, ff/-40, short-form benches)

| Row | Check | Brief | Limit in force | Pre-layout worst | Post-layout worst | at | Margin | Result |
|---|---|---|---|---|---|---|---|---|
| pdc | pdc_mw | 6 mW or less | <= 6 | 5.421 | 5.057 | ff/-40C | 0.9433 | PASS  |
| s21 | s21_min_db | 10 dB or more, ripple 3 dB or less | >= 10 | 9.988 | -3.048 | ss/85C | -13.05 | FAIL  |
| s21 | s21_ripple_db | 10 dB or more, ripple 3 dB or less | <= 3 | 2.587 | 5.441 | ss/85C | -2.441 | FAIL  |
| s11 | s11_max_db | -10 dB or less | <= -10 | -11.34 | -4.298 | ss/85C | -5.702 | FAIL  |
| s22 | s22_max_db | -10 dB or less | <= -10 | -9.847 | -8.309 | ff/-40C | -1.691 | FAIL  |
| s12 | s12_max_db | -25 dB or less | <= -25 | -26.57 | -30.28 | ff/-40C | 5.279 | PASS  |
| nf50 | nf50_max_db | 4.5 dB or less | <= 4.5 | 4.457 | 11.33 | ss/85C | -6.83 | FAIL  |
| iip3 | iip3_dbm | -8 dBm or more | >= -8 | -10.08 | -0.3493 | ss/85C | 7.651 | PASS  |
| k | k_min | above 1 | > 1 | 1.276 | 12.4 | ff/-40C | 11.4 | PASS  |
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.2313 | 0.0249 | ss/85C | 4.975 | PASS  |
