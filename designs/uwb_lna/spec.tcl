# uwb_lna specification at VDD = 1.2 V: every row of the brief's table.
# -brief: the brief's figure (printed beside the limit in force); -checks: the limit in force, fixed at the first
# milestone from hand analysis (designs/uwb_lna/milestone.md); -reason: why a limit differs from the brief.
# Band 3.1-10.6 GHz; corners tt ss ff sf fs at -40, 27, 85 C unless -over says otherwise.
row pdc   -figure P_DC  -brief "6 mW or less" -brief_checks {{pdc_mw <= 6}} -checks {{pdc_mw <= 6}} -bench sp \
    -over "1.2 V supply current incl. bias block, all PVT points"
row s21   -figure S21   -brief "10 dB or more, ripple 3 dB or less" -brief_checks {{s21_min_db >= 10} {s21_ripple_db <= 3}} \
    -checks {{s21_min_db >= 10} {s21_ripple_db <= 3}} -bench sp -over "3.1-10.6 GHz, all PVT points"
row s11   -figure S11   -brief "-10 dB or less" -brief_checks {{s11_max_db <= -10}} -checks {{s11_max_db <= -10}} -bench sp -over "3.1-10.6 GHz, all PVT points"
row s22   -figure S22   -brief "-10 dB or less" -brief_checks {{s22_max_db <= -10}} -checks {{s22_max_db <= -10}} -bench sp -over "3.1-10.6 GHz, all PVT points"
row s12   -figure S12   -brief "-25 dB or less" -brief_checks {{s12_max_db <= -25}} -checks {{s12_max_db <= -25}} -bench sp -over "3.1-10.6 GHz, all PVT points"
row nf50  -figure NF50  -brief "4.5 dB or less" -brief_checks {{nf50_max_db <= 4.5}} -checks {{nf50_max_db <= 4.5}} -bench noise -over "3.1-10.6 GHz, 290 K 50 ohm source, all PVT points"
row iip3  -figure IIP3  -brief "-8 dBm or more" -brief_checks {{iip3_dbm >= -8}} -checks {{iip3_dbm >= -8}} -bench iip3 -over "two tones 6864/6874 MHz, all PVT points"
row k     -figure K     -brief "above 1" -brief_checks {{k_min > 1}} -checks {{k_min > 1}} -bench stab -over "1-20 GHz, all PVT points"
row ibody -figure "Body current at 85 C" -brief "5 uA or less" -brief_checks {{|ibody85_ua| <= 5}} -checks {{|ibody85_ua| <= 5}} -bench fbb -over "bias point at 85 C, every corner"
row bias  -figure "Bias-current spread over Monte Carlo" -brief "5 % (3 sigma) or less" -brief_checks {{id_spread_pct <= 5}} -checks {{id_spread_pct <= 5}} -bench mc -block lna_bias -over "lna_bias mismatch MC, tt 27 C (agbench mc lna_bias)"
row area  -figure "Core area without pads" -brief "0.40 mm2 or less" -brief_checks {{core_area_mm2 <= 0.40}} -checks {{core_area_mm2 <= 0.40}} -bench tile -over "uwb_lna with lna_bias, bounding box without pads"
