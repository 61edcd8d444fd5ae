* ext_top.spice -- schematic of the extraction test top (tests/cases/extract/make_top.py)
.subckt ext_top VDD G OUT GND VB
XL1 VDD X GND spiral_Lg2
XR1 X D GND rppd w=2u l=10u b=0 m=1
XM1 D G GND VB sg13_lv_nmos w=10u l=0.13u ng=4 rfmode=1
XC1 D OUT cap_cmim w=10u l=10u
.ends ext_top
