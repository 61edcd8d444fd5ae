* oct2: expected KLayout LVS netlist of the agbench spiral test geometry (octagon, 2 turns)
.subckt oct2 A B
L1 A B sub inductor w=6u s=2u d=60u nr_r=2
.ends
