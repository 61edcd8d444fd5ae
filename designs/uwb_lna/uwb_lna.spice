* uwb_lna.spice -- two-stage resistive-feedback / current-reuse UWB LNA (Guo & Lin topology)
* ISNS = node DR (VDD side of Ld2): lna_bias senses the drop across XRd and servoes VG1 (ID = k*VDD/Rd)
.subckt uwb_lna_core IN OUT VDD GND VG1 VBS ISNS
* Cin as two MIM units: one MIM device may not exceed 5625 um2 (MIM.g)
XCin_1 G1A IN cap_cmim w=55.24u l=55.24u
XCin_2 G1A IN cap_cmim w=55.24u l=55.24u
XLg1 G1A G1 GND spiral_Lg1
* M1 gate bias from VG1 through a high-ohmic rppd; cap_cmim on VG1 filters bias-source noise
XCvg1 VG1 GND cap_cmim w=36.51u l=36.51u
XRb1 VG1 G1 GND rppd w=0.5u l=18.96u b=0 m=1
* M1: m parallel units of w/ng (one unit per gate contact: the per-unit rgo stays, scaled by m)
XM1 D1 G1 S1 VBS sg13_lv_nmos w=2.5u l=0.13u ng=1 m=42 rfmode=1
* M1's body decoupled beside it: the VBS wire from lna_bias (whose Cvbs is ~400 um away) is ~150 ohm of thin metal, and
* its noise on the body reached the drain through gmb (NF50 +0.17 dB at ss/85 after extraction, measured)
XCvbs1 VBS GND cap_cmim w=40u l=14u
XLs1 GND S1 GND spiral_Ls1
* Rfb in salicided poly (rsil, +3100 ppm/K, ~450 ohm at 27 C): 21 % less at -40 C (less gain where IIP3 binds, ss/-40)
* and 18 % more at 85 C (less feedback noise where NF binds, ss/85); against the rppd of the same value: IIP3 ss/-40
* +0.22 dB, NF50 ss/85 after extraction -0.12 dB, measured (design_notes.md, session 6)
XRfb D1 FB GND rsil w=0.5u l=30.98u b=0 m=1
XCfb FB G1A cap_cmim w=13.52u l=13.52u
XLd1 D1 S2 GND spiral_Ld1
XCbyp S2 GND cap_cmim w=75u l=75u
XCg2 D1 G2A cap_cmim w=22.49u l=22.49u
XLg2 G2A G2R GND spiral_Lg2
XRg2 G2R G2 GND rppd w=35.02u l=0.5u b=0 m=1
XRb2 VDD G2 GND rppd w=0.5u l=4.38u b=0 m=1
* Rb3 as three series units: one 234 um body would set the height of the whole device row
XRb3a G2 RB3A GND rppd w=0.5u l=78.08u b=0 m=1
XRb3b RB3A RB3B GND rppd w=0.5u l=78.08u b=0 m=1
XRb3c RB3B GND GND rppd w=0.5u l=78.08u b=0 m=1
XM2 D2 G2 S2 B2 sg13_lv_nmos w=10u l=0.13u ng=5 m=13 rfmode=1
XRb4 VDD B2 GND rppd w=0.5u l=28.34u b=0 m=1
XRb5 B2 GND GND rppd w=0.5u l=96u b=0 m=1
* Rd: ~15.5 ohm at the kit's minimum rppd length 0.5 um (Rppd.a); lna_bias holds k*VDD = VDD/18 (67 mV) across it.
* The 40 ohm Rd of session 4 (k = 3/20, 180 mV) took 113 mV of the stack's headroom from M1/M2: with it back, S21 min
* at ss/85 +0.9 dB and IIP3 +0.2..0.8 dB before re-tuning (design_notes.md, session 5). Its width trims P_DC at ff/85.
XRd VDD ISNS GND rppd w=13.36u l=0.5u b=0 m=1
XLd2 D2 ISNS GND spiral_Ld2
XCout D2 OUT cap_cmim w=47.78u l=47.78u
.ends uwb_lna_core
