* nmos_iso w=2.5 l=0.13 nf=4: one isolated NMOS, body B its own net
.subckt nmos_iso_w2p5_nf4 D G S B
MM1 D G S B sg13_lv_nmos w=10u l=130n ng=4 m=1
.ends
