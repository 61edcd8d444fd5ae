top @BLOCK@
pdk @PDK@
uses {}
benches {sp}
