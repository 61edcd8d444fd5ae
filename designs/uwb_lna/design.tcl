top uwb_lna
pdk ihp-sg13g2
uses {}
benches {sp noise iip3 stab fbb}
