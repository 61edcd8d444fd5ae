* cap_cmim 10 x 10 unit: PLUS = TopMetal1 plate, MINUS = Metal5 plate
.subckt cmim_10x10 PLUS MINUS
CC1 PLUS MINUS cap_cmim w=10u l=10u m=1
.ends
