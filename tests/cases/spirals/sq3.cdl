* sq3: expected KLayout LVS netlist of the agbench spiral test geometry (square, 3 turns)
.subckt sq3 A B
L1 A B sub inductor w=10u s=2.1u d=30u nr_r=3
.ends
