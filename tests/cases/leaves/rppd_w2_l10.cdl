* rppd w=2 l=10 unit with its substrate tie ring (third terminal SUB)
.subckt rppd_w2_l10 A B SUB
RR1 A B SUB rppd w=2u l=10u m=1 b=0
.ends
