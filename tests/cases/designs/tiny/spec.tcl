row vout -figure Vout -brief "0.55 V or more" -brief_checks {{vout_v >= 0.55}} -checks {{vout_v >= 0.55}} -bench op -over "1.2 V"
row rtot -figure "Divider resistance" -brief "2.8 kohm or less" -brief_checks {{rtot_kohm <= 2.8}} -checks {{rtot_kohm <= 2.8}} -bench op -over "1.2 V"
row crash -figure "Crash row" -brief "1 or more" -brief_checks {{x >= 1}} -checks {{x >= 1}} -bench crash
row nofig -figure "Missing figure" -brief "1 or more" -brief_checks {{never_printed >= 1}} -checks {{never_printed >= 1}} -bench nofig
