* sq2 (drawn w=10u) with the inductor width 4.9 % low (9.51u): one 5 nm step past the deck's lower limit 9.5122u, must mismatch
.subckt sq2 A B
L1 A B sub inductor w=9.51u s=2.1u d=30u nr_r=2
.ends
