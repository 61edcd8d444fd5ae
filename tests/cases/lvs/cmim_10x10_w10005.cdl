* cmim_10x10 with w one 5 nm step wide (10.005u): must mismatch
.subckt cmim_10x10 PLUS MINUS
CC1 PLUS MINUS cap_cmim w=10.005u l=10u m=1
.ends
