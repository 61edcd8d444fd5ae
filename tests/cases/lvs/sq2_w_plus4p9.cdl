* sq2 (drawn w=10u) with the inductor width 4.9 % high (10.49u): inside the deck's 5 %, must match
.subckt sq2 A B
L1 A B sub inductor w=10.49u s=2.1u d=30u nr_r=2
.ends
