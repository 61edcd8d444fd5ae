* sq2 (drawn w=10u) with the inductor width 5.1 % high (10.51u): matches, as the deck takes 5 % of the mean of both values (limit 10.5128u)
.subckt sq2 A B
L1 A B sub inductor w=10.51u s=2.1u d=30u nr_r=2
.ends
