# spec table of @BLOCK@: the brief's rows; fill -checks from your own hand analysis, once, with -reason if revised
row pdc  -figure P_DC -brief "6 mW or less" -brief_checks {{pdc_mw <= 6}} -checks {{pdc_mw <= 6}} -bench sp -over "1.2 V, all corners"
row s21  -figure S21 -brief "10 dB or more, ripple 3 dB or less" -brief_checks {{s21_min_db >= 10} {s21_ripple_db <= 3}} -checks {{s21_min_db >= 10} {s21_ripple_db <= 3}} -bench sp -over "3.1-10.6 GHz"
row s11  -figure S11 -brief "-10 dB or less" -brief_checks {{s11_max_db <= -10}} -checks {{s11_max_db <= -10}} -bench sp -over "3.1-10.6 GHz"
