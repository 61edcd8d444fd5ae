* nmos_iso_w2p5_nf4 with the MOS width one 5 nm grid step off (10.005u for the drawn 10u): must mismatch
.subckt nmos_iso_w2p5_nf4 D G S B
MM1 D G S B sg13_lv_nmos w=10.005u l=130n ng=4 m=1
.ends
