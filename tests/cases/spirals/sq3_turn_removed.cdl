* sq3_turn_removed: the ORIGINAL sq3 netlist; the layout has one turn fewer, LVS must FAIL
.subckt sq3_turn_removed A B
L1 A B sub inductor w=10u s=2.1u d=30u nr_r=3
.ends
