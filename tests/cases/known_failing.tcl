# Spec checks that the design does NOT meet today, measured, never waived: the limits stay as fixed at the
# first milestone. The CI tests hold every other check to PASS and fail on any change to this list (a new
# failure, or a listed check that starts to pass and must be taken off). Each entry: block stage check reason.
uwb_lna pre  s21_min_db  "9.91 dB at ss/85 (-0.09 dB): ID falls 10 % with res_wcs while ff/85 is already at the 6 mW P_DC limit"
uwb_lna pre  iip3_dbm    "-10.5 dBm at ff/-40, -9.5 at tt/27: output IP3 is about +3 dBm, so IIP3 follows the 11-14 dB gain"
uwb_lna post s21_min_db  "post-layout: wiring R (about 9.5 dB) and C (about 5.7 dB) of the channel-routed layout"
uwb_lna post s21_ripple_db "post-layout: see s21_min_db"
uwb_lna post s11_max_db  "post-layout: input node parasitics (G1A, IN) detune the match"
uwb_lna post s22_max_db  "post-layout: output node parasitics"
uwb_lna post nf50_max_db "post-layout: ground and source wiring resistance"
uwb_lna post iip3_dbm    "post-layout: ngspice aborts the two-tone transient on the extracted netlist (timestep too small); reported as a crash, never a pass"
