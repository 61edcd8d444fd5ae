* rsil w=0.5 l=3 unit (salicided n+ poly) with its substrate tie ring (third terminal SUB)
.subckt rsil_w0p5_l3 A B SUB
RR1 A B SUB rsil w=0.5u l=3u m=1 b=0
.ends
