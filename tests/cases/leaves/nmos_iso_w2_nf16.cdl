* nmos_iso w=2 l=0.13 nf=16: one isolated NMOS, body B its own net
.subckt nmos_iso_w2_nf16 D G S B
MM1 D G S B sg13_lv_nmos w=32u l=130n ng=16 m=1
.ends
