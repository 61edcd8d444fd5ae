top uwb_lna
pdk ihp-sg13g2
uses {lna_bias}
benches {sp noise iip3 stab fbb}
budget {sp s21_min_db}
