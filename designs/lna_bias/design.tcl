top lna_bias
pdk ihp-sg13g2
uses {uwb_lna}
benches {op mc mc_stat}
