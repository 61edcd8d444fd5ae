* nmos_iso_w2p5_nf4 with gate and drain nets swapped on the device: must mismatch
.subckt nmos_iso_w2p5_nf4 D G S B
MM1 G D S B sg13_lv_nmos w=10u l=130n ng=4 m=1
.ends
