* tiny: an rppd divider, the smallest block that exercises agbench's bench path with kit models
.subckt tiny VDD GND OUT
XR1 VDD OUT GND rppd w=2u l=10u b=0 m=1
XR2 OUT GND GND rppd w=2u l=10u b=0 m=1
.ends tiny
