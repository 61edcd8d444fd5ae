* sq2: expected KLayout LVS netlist of the agbench spiral test geometry (square, 2 turns)
.subckt sq2 A B
L1 A B sub inductor w=10u s=2.1u d=30u nr_r=2
.ends
