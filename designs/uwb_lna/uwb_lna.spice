* uwb_lna.spice -- two-stage resistive-feedback / current-reuse UWB LNA (Guo & Lin topology)
* ISNS = node DR (VDD side of Ld2): lna_bias senses the drop across XRd and servoes VG1 (ID = k*VDD/Rd)
.subckt uwb_lna_core IN OUT VDD GND VG1 VBS ISNS
XCin IN G1A cap_cmim w=63.25u l=63.25u
XLg1 G1A G1 GND spiral_Lg1
* M1 gate bias from VG1 through a high-ohmic rppd; cap_cmim on VG1 filters bias-source noise
XCvg1 VG1 GND cap_cmim w=36.51u l=36.51u
XRb1 VG1 G1 GND rppd w=0.5u l=18.96u b=0 m=1
* M1: m parallel units of w/ng (one unit per gate contact: the per-unit rgo stays, scaled by m)
XM1 D1 G1 S1 VBS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=39 rfmode=1
XLs1 S1 GND GND spiral_Ls1
XRfb D1 FB GND rppd w=2u l=3.39u b=0 m=1
XCfb FB G1A cap_cmim w=22.83u l=22.83u
XLd1 S2 D1 GND spiral_Ld1
XCbyp S2 GND cap_cmim w=69.50u l=69.50u
XCg2 D1 G2A cap_cmim w=48.81u l=48.81u
XLg2 G2A G2 GND spiral_Lg2
XRb2 VDD G2 GND rppd w=0.5u l=1.64u b=0 m=1
XRb3 G2 GND GND rppd w=0.5u l=76.65u b=0 m=1
XM2 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 m=11 rfmode=1
XRb4 VDD B2 GND rppd w=0.5u l=20.27u b=0 m=1
XRb5 B2 GND GND rppd w=0.5u l=81.88u b=0 m=1
XRd VDD ISNS GND rppd w=4u l=0.35u b=0 m=1
XLd2 ISNS D2 GND spiral_Ld2
XCout D2 OUT cap_cmim w=33.39u l=33.39u
.ends uwb_lna_core
