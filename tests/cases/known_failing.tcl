# Spec checks that the design does NOT meet today, measured, never waived: the limits stay as fixed at the
# first milestone. The CI tests hold every other check to PASS and fail on any change to this list (a new
# failure, or a listed check that starts to pass and must be taken off). Each entry: block stage check reason.
uwb_lna post s21_min_db  "post-layout: the channel-routed layout costs about 8 dB of S21 (wiring R about 4 dB, wiring C about 4 dB; design_notes.md, Post-layout)"
uwb_lna post s21_ripple_db "post-layout: see s21_min_db"
uwb_lna post s11_max_db  "post-layout: input node parasitics (G1A, IN) detune the match"
uwb_lna post s22_max_db  "post-layout: output node parasitics"
uwb_lna post nf50_max_db "post-layout: ground and source wiring resistance"
