* rppd_w2_l10 with l one 5 nm step long (10.005u): the kit deck compares R w and l exactly, must mismatch
.subckt rppd_w2_l10 A B SUB
RR1 A B SUB rppd w=2u l=10.005u m=1 b=0
.ends
