top lna_bias
pdk ihp-sg13g2
uses {}
benches {op mc mc_stat}
