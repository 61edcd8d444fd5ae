top @BLOCK@
pdk @PDK@
uses {}
benches {op}
