* sq2 (drawn w=10u) with the inductor width 5.15 % high (10.515u): one 5 nm step past the deck's upper limit 10.5128u, must mismatch
.subckt sq2 A B
L1 A B sub inductor w=10.515u s=2.1u d=30u nr_r=2
.ends
