* uwb_lna.spice -- two-stage resistive-feedback / current-reuse UWB LNA (Guo & Lin topology)
* ISNS = node DR (VDD side of Ld2): lna_bias senses the drop across XRd and servoes VG1 (ID = k*VDD/Rd)
.subckt uwb_lna_core IN OUT VDD GND VG1 VBS ISNS
XCin IN G1A cap_cmim w=44.72u l=44.72u
XLg1 G1A G1 GND spiral_Lg1
* M1 gate bias from VG1 through a high-ohmic rppd; cap_cmim on VG1 filters bias-source noise
XCvg1 VG1 GND cap_cmim w=36.51u l=36.51u
XRb1 VG1 G1 GND rppd w=0.5u l=18.96u b=0 m=1
XM1_1 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_2 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_3 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_4 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_5 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_6 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_7 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_8 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_9 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_10 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_11 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_12 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_13 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_14 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_15 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_16 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_17 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_18 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_19 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_20 D1 G1 S1 VBS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XLs1 S1 GND GND spiral_Ls1
XRfb D1 FB GND rppd w=2u l=2.46u b=0 m=1
XCfb FB G1A cap_cmim w=44.72u l=44.72u
XLd1 S2 D1 GND spiral_Ld1
XCbyp S2 GND cap_cmim w=57.74u l=57.74u
XCg2 D1 G2A cap_cmim w=40.82u l=40.82u
XLg2 G2A G2 GND spiral_Lg2
XRb2 VDD G2 GND rppd w=0.5u l=1.77u b=0 m=1
XRb3 G2 GND GND rppd w=0.5u l=22.81u b=0 m=1
XM2_1 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM2_2 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM2_3 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM2_4 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM2_5 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM2_6 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM2_7 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM2_8 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM2_9 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM2_10 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XRb4 VDD B2 GND rppd w=0.5u l=7.42u b=0 m=1
XRb5 B2 GND GND rppd w=0.5u l=30.50u b=0 m=1
XRd VDD ISNS GND rppd w=4u l=0.35u b=0 m=1
XLd2 ISNS D2 GND spiral_Ld2
XCout D2 OUT cap_cmim w=36.51u l=36.51u
.ends uwb_lna_core
