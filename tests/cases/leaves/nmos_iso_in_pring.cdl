* nmos_iso w=2.5 l=0.13 nf=4 inside a p+ substrate ring: body B must stay apart from SUB
.subckt nmos_iso_in_pring D G S B SUB
MM1 D G S B sg13_lv_nmos w=10u l=130n ng=4 m=1
.ends
