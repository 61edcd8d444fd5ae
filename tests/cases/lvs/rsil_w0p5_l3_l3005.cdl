* rsil_w0p5_l3 with l one 5 nm step long (3.005u): must mismatch
.subckt rsil_w0p5_l3 A B SUB
RR1 A B SUB rsil w=0.5u l=3.005u m=1 b=0
.ends
