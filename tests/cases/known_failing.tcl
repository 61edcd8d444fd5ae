# Spec checks that the design does NOT meet today, measured, never waived: the limits stay as fixed at the
# first milestone. The CI tests hold every other check to PASS and fail on any change to this list (a new
# failure, or a listed check that starts to pass and must be taken off). Each entry: block stage check reason.
uwb_lna post s21_min_db  "post-layout: the layout costs 2.9-4.5 dB of S21 across the band (vias, thin metal, device-array and wiring C) against 0.02 dB of schematic margin, which IIP3 keeps from growing (design_notes.md, Post-layout, session 4)"
uwb_lna post s21_ripple_db "post-layout: see s21_min_db"
uwb_lna post s11_max_db  "post-layout: input node parasitics (G1, G1A, IN) and the lower stage-1 gain detune the resistive-feedback match"
uwb_lna post s22_max_db  "post-layout: output node parasitics"
uwb_lna post nf50_max_db "post-layout: wiring and via resistance at the input and M1 source, lower gain"
