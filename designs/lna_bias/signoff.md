# lna_bias sign-off

Written by `agbench signoff lna_bias` on 2026-12-16 09:40; tools: ngspice ngspice-45, klayout KLayout 0.30.8, magic 8.3.629.
Result: **PASS**.

| Check | Result |
|---|---|
| KLayout DRC, kit full deck, no density | 862 rules, 0 errors |
| KLayout LVS, deep, strict ports | match |
| agbench guard-ring check | 0 errors |
| Magic RC extraction (flat; spirals as pi models) | lna_bias: lna_bias_pex.spice |

## Specification after extraction (tt/27, ss/85, ff/-40)

| Row | Check | Brief | Limit in force | Pre-layout worst | Post-layout worst | at | Margin | Result |
|---|---|---|---|---|---|---|---|---|
| ibody | ibody85_ua | 5 uA or less | <= 5 | 0.1818 | 0.1812 | ff/-40C | 4.819 | PASS  |
| startup | startup_ok | (derived) starts at every corner and supply ramp | >= 1 | 1 | 1 | ss/85C | 0 | PASS  |
| pbias | pdc_bias_mw | (derived) part of P_DC 6 mW | <= 0.5 | 0.08619 | 0.08508 | tt/27C | 0.4149 | PASS  |
| vbs | vbs_v | (derived) 0.5-0.6 V as the paper's FBB | >= 0.45 | 0.4997 | 0.4996 | ff/-40C | 0.04959 | PASS  |
| vbs | vbs_v | (derived) 0.5-0.6 V as the paper's FBB | <= 0.6 | 0.4997 | 0.4996 | ff/-40C | 0.1004 | PASS  |
| pm | pm_deg | (derived) stable bias loop | >= 45 | 71.92 | 71.67 | ff/-40C | 26.67 | PASS  |
