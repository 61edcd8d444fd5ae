* sq2 (drawn w=10u) with the inductor width 4.85 % low (9.515u): inside the deck's lower limit 9.5122u, must match
.subckt sq2 A B
L1 A B sub inductor w=9.515u s=2.1u d=30u nr_r=2
.ends
