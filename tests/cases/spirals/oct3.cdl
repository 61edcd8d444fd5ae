* oct3: expected KLayout LVS netlist of the agbench spiral test geometry (octagon, 3 turns)
.subckt oct3 A B
L1 A B sub inductor w=6u s=2u d=60u nr_r=3
.ends
