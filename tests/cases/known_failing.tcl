# Spec checks that the design does NOT meet today, measured, never waived: the limits stay as fixed at the
# first milestone. The CI tests hold every other check to PASS and fail on any change to this list (a new
# failure, or a listed check that starts to pass and must be taken off). Each entry: block stage check reason.
uwb_lna post s21_min_db  "post-layout: 9.34 dB at ss/85 (10.50 pre-layout): the hand-floorplanned core still costs ~1.2 dB of S21 (M1/M2 finger-array G-D/D-S coupling, MIM bottom plates to substrate, and ~9 % less current: with Rd at 15.5 ohm the VDD strap and Rd head contacts inside the servo sense loop weigh 2.6x more); the schematic margin is 0.5 dB, IIP3 keeps it from growing (design_notes.md, session 5)"
uwb_lna post s11_max_db  "post-layout: -7.4 dB at ss/85 (-12.0 pre-layout): less stage-1 loop gain raises the resistive-feedback input resistance over the whole band; IN/G1A substrate C (Cin bottom plates), G1 feed ohms"
uwb_lna post s22_max_db  "post-layout: -9.3 dB at ss/85 (-10.7 pre-layout), output node C (D2, Cout bottom plate on OUT) at the upper band edge"
uwb_lna post nf50_max_db "post-layout: 4.76 dB at ss/85 (4.02 pre-layout): G1 feed and source-return ohms, input-node C, lower gain and current"
