# uwb_lna sign-off

Written by `agbench signoff uwb_lna` on 2026-12-16 02:32; tools: ngspice ?, klayout ?, magic ?.
Result: **FAIL**.

| Check | Result |
|---|---|
| KLayout DRC, kit full deck, no density | 862 rules, 3 errors |
| KLayout LVS, deep, strict ports | match |
| agbench guard-ring check | 0 errors |
| Magic RC extraction (flat; spirals as pi models) | lna_bias: lna_bias_pex.spice; uwb_lna_core: uwb_lna_core_pex.spice |

DRC errors (first):
```
DRC uwb_lna: 862 rules checked, 3 errors
  Rppd.a: 1
  Rppd.e: 1
  Sal.a: 1
child process exited abnormally
```

## Specification after extraction (tt/27, ss/85, ff/-40, short-form benches)

| Row | Check | Brief | Limit in force | Pre-layout worst | Post-layout worst | at | Margin | Result |
|---|---|---|---|---|---|---|---|---|
| pdc | pdc_mw | 6 mW or less | <= 6 | 5.356 | 2.947 | ff/-40C | 3.053 | PASS  |
| s21 | s21_min_db | 10 dB or more, ripple 3 dB or less | >= 10 | 10.01 | -10.89 | ss/85C | -20.89 | FAIL  |
| s21 | s21_ripple_db | 10 dB or more, ripple 3 dB or less | <= 3 | 2.398 | 8.962 | ss/85C | -5.962 | FAIL  |
| s11 | s11_max_db | -10 dB or less | <= -10 | -10.89 | -3.527 | ss/85C | -6.473 | FAIL  |
| s22 | s22_max_db | -10 dB or less | <= -10 | -10.71 | -8.212 | ff/-40C | -1.788 | FAIL  |
| s12 | s12_max_db | -25 dB or less | <= -25 | -25.87 | -35.07 | ff/-40C | 10.07 | PASS  |
| nf50 | nf50_max_db | 4.5 dB or less | <= 4.5 | 4.663 | 16.33 | ss/85C | -11.83 | FAIL  |
| iip3 | iip3_dbm | -8 dBm or more | >= -8 | -9.812 | 2.662 | ss/85C | 10.66 | PASS  |
| k | k_min | above 1 | > 1 | 1.274 | 24.61 | ff/-40C | 23.61 | PASS  |
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.2297 | 0.03379 | ss/85C | 4.966 | PASS  |
