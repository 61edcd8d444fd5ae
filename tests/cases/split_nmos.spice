* three parallel instances of M1, as the LNA splits its input device (rgo per instance)
.subckt split IN OUT GND B
XM1_1 OUT IN GND B sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
XM1_2 OUT IN GND B sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
XM1_3 OUT IN GND B sg13_lv_nmos
+ w=12u l=0.13u ng=6 rfmode=1
XR1 IN OUT GND rppd w=2u l=10u
.ends split
