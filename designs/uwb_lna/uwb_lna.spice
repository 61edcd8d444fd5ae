* uwb_lna.spice -- two-stage resistive-feedback / current-reuse UWB LNA (Guo & Lin topology)
* ISNS = node DR (VDD side of Ld2): lna_bias senses the drop across XRd and servoes VG1 (ID = k*VDD/Rd)
.subckt uwb_lna_core IN OUT VDD GND VG1 VBS ISNS
* Cin as two MIM units: one MIM device may not exceed 5625 um2 (MIM.g)
XCin_1 G1A IN cap_cmim w=54.44u l=54.44u
XCin_2 G1A IN cap_cmim w=54.44u l=54.44u
XLg1 G1A G1 GND spiral_Lg1
* M1 gate bias from VG1 through a high-ohmic rppd; cap_cmim on VG1 filters bias-source noise
XCvg1 VG1 GND cap_cmim w=36.51u l=36.51u
XRb1 VG1 G1 GND rppd w=0.5u l=18.96u b=0 m=1
* M1: m parallel units of w/ng (one unit per gate contact: the per-unit rgo stays, scaled by m)
XM1 D1 G1 S1 VBS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=39 rfmode=1
XLs1 GND S1 GND spiral_Ls1
XRfb D1 FB GND rppd w=2u l=3.23u b=0 m=1
XCfb FB G1A cap_cmim w=10.51u l=10.51u
XLd1 D1 S2 GND spiral_Ld1
XCbyp S2 GND cap_cmim w=70.60u l=70.60u
XCg2 D1 G2A cap_cmim w=25.69u l=25.69u
XLg2 G2A G2R GND spiral_Lg2
XRg2 G2R G2 GND rppd w=29.00u l=0.5u b=0 m=1
XRb2 VDD G2 GND rppd w=0.5u l=3.11u b=0 m=1
* Rb3 as three series units: one 192 um body would set the height of the whole device row
XRb3a G2 RB3A GND rppd w=0.5u l=64.01u b=0 m=1
XRb3b RB3A RB3B GND rppd w=0.5u l=64.01u b=0 m=1
XRb3c RB3B GND GND rppd w=0.5u l=64.01u b=0 m=1
XM2 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 m=12 rfmode=1
XRb4 VDD B2 GND rppd w=0.5u l=17.71u b=0 m=1
XRb5 B2 GND GND rppd w=0.5u l=71.66u b=0 m=1
* Rd: the kit's minimum rppd length is 0.5 um (Rppd.a); 8.5u x 1.055u keeps ~40 ohm (1.055 not 1.05: the
* 0.5 % less current keeps P_DC within 6 mW at ff/85, measured 6.004 mW with 1.05u)
XRd VDD ISNS GND rppd w=8.5u l=1.055u b=0 m=1
XLd2 D2 ISNS GND spiral_Ld2
XCout D2 OUT cap_cmim w=50.00u l=50.00u
.ends uwb_lna_core
