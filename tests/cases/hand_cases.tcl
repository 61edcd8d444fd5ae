# hand-computed cases for lib/hand.tcl: {proc args expected} (worked on paper, see comments)
# w02: (1 + 100f/400f) / (2n * 100f) = 6.25e21 -> sqrt = 7.90569e10 rad/s
hand::w02 {2e-9 100e-15 400e-15} 7.90569e10
# series notch: 1 / (2 pi sqrt(1n * 1p)) = 5.03292e9 Hz
hand::notch {1e-9 1e-12} 5.03292e9
# wT = 20 mS / 100 fF = 2e11 rad/s
hand::wT {20e-3 100e-15} 2e11
# current gain 2e11 / 7.90569e10 = 2.52982
hand::current_gain {2e11 7.90569e10} 2.52982
# S21 = 40 mS * 2.5 * (200 || 50 = 40 ohm) = 4 (12.0412 dB)
hand::s21 {40e-3 2.5 200} 4.0
# Rin = (500 + 200) / (1 + 40m * 200) = 700 / 9 = 77.7778 ohm
hand::rin_fb {500 40e-3 200} 77.7778
# F = 1 + 50/500 + 1/(40m*50) + 5/50 = 1.7 -> 2.30449 dB
hand::nf50 {40e-3 500 5} 2.30449
# A^2 = 4/3 * |0.04/0.04| = 1.33333 V^2; P = 1.33333/100 W = 13.3333 mW -> 11.2494 dBm
hand::iip3_dbm {0.04 -0.04} 11.2494
# rppd 2u x 10u: 260 * 5 + 2 * 35e-6 / 2e-6 = 1335 ohm (the notes measured 1332 ohm)
hand::rppd {2e-6 10e-6} 1335.0
# cap_cmim 10u x 10u: 1.5e-3 * 1e-10 + 40e-12 * 4e-5 = 151.6 fF
hand::cmim {10e-6 10e-6} 151.6e-15
# Taylor of Id = Vgs^3 about 0 with h = 0.1: g1 = h^2 (central-difference bias), g3 = 1
hand::taylor {-0.008 -0.001 0 0.001 0.008 0.1} {0.01 0.0 1.0}
# cascade: A1^2 = 4, A2^2 = 1, Av = 1: A^2 = 1/(1/4 + 1) = 0.8 V^2 -> 0.8/100 W = 8 mW -> 9.0309 dBm
hand::iip3_cascade_dbm {4.0 1.0 1.0} 9.0309
# A^2 of one device: 4/3 * |0.03/-0.01| = 4
hand::a2_iip3 {0.03 -0.01} 4.0
