* oct3_turn_removed: the ORIGINAL oct3 netlist; the layout has one turn fewer, LVS must FAIL
.subckt oct3_turn_removed A B
L1 A B sub inductor w=6u s=2u d=60u nr_r=3
.ends
