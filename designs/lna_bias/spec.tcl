# lna_bias specification at VDD = 1.2 V. The brief's own row is `bias` (and the body-current row it shares with
# uwb_lna); the other rows are derived from the LNA's needs and say so in -brief.
row bias    -figure "Bias-current spread over Monte Carlo" -brief "5 % (3 sigma) or less" -brief_checks {{id_spread_pct <= 5}} \
    -checks {{id_spread_pct <= 5}} -bench mc -over "mismatch MC (mos/res/cap *_mismatch), tt 27 C: the LNA drain current held by the servo, real uwb_lna_core in the loop"
row ibody   -figure "Body current at 85 C" -brief "5 uA or less" -brief_checks {{|ibody85_ua| <= 5}} -checks {{|ibody85_ua| <= 5}} \
    -bench op -over "LNA bodies on VBS at 85 C, every corner"
# start-up: each end-of-ramp current within 5 % of its op value, the reference awake within 1 us of a dead state
row startup -figure "Start-up" -brief "(derived) starts at every corner and supply ramp" \
    -brief_checks {{startup_dev_pct < 5} {startup_wake_us < 1}} -checks {{startup_dev_pct < 5} {startup_wake_us < 1}} \
    -bench op -over "1 us and 1 ms ramps, dead-state release, all PVT points"
row pbias   -figure "Bias-block power" -brief "(derived) part of P_DC 6 mW" -brief_checks {{pdc_bias_mw <= 0.5}} \
    -checks {{pdc_bias_mw <= 0.5}} -bench op -over "1.2 V, all PVT points"
row vbs     -figure "VBS (forward body bias)" -brief "(derived) 0.5-0.6 V as the paper's FBB" -brief_checks {{vbs_v >= 0.45} {vbs_v <= 0.6}} \
    -checks {{vbs_v >= 0.45} {vbs_v <= 0.6}} -bench op -over "all PVT points"
row pm      -figure "Servo loop phase margin" -brief "(derived) stable bias loop" -brief_checks {{pm_deg >= 45}} \
    -checks {{pm_deg >= 45}} -bench op -over "loop broken at ISNS with the LNA's Rb1/Cvg1, all PVT points"
