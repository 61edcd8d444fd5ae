# Spec checks that the design does NOT meet today, measured, never waived: the limits stay as fixed at the
# first milestone. The CI tests hold every other check to PASS and fail on any change to this list (a new
# failure, or a listed check that starts to pass and must be taken off). Each entry: block stage check reason.
uwb_lna post s21_min_db  "post-layout: the hand-floorplanned core still costs 1.5-1.6 dB of S21 (8.53 dB at ss/85 against 10.02 pre-layout; mostly the M1/M2 finger arrays' G-D/D-S coupling, substrate C of the MIM bottom plates, and ~4.5 % less current through the sense loop's contact ohms) against 0.02 dB of schematic margin, which IIP3 keeps from growing (design_notes.md, Post-layout, session 5)"
uwb_lna post s21_ripple_db "post-layout: 3.02 dB at ss/85, the band tilts with the lost gain; see s21_min_db"
uwb_lna post s11_max_db  "post-layout: -7.0 dB at ss/85: less stage-1 loop gain raises the resistive-feedback input resistance; IN/G1A substrate C (Cin bottom plates) and the G1 feed ohms"
uwb_lna post s22_max_db  "post-layout: -9.3 dB at ss/85, output node C (D2, OUT bottom plate) at the upper band edge"
uwb_lna post nf50_max_db "post-layout: 5.11 dB at ss/85 (4.38 pre-layout): G1 feed and source-return ohms, input-node C, lower gain"
