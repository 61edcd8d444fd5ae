# Spec checks that the design does NOT meet today, measured, never waived: the limits stay as fixed at the
# first milestone. The CI tests hold every other check to PASS and fail on any change to this list (a new
# failure, or a listed check that starts to pass and must be taken off). Each entry: block stage check reason.
uwb_lna post s11_max_db  "post-layout: -7.6 dB at ss/85 (-11.5 pre-layout there, -11.2 worst of the 15 points): the layout adds ~110 fF of substrate C at IN and G1A (Cin bottom plates) and C/R on D1, G1, G2 that lower stage-1 loop gain; all substrate C out gives -10.2 dB; a re-tune spent the schematic's S11 margin on S21, S22 and NF instead (design_notes.md, session 6)"
