* @BLOCK@ -- block netlist (kit devices only: sg13_lv_nmos rfmode=1, rppd, cap_cmim, spiral_* pi models)
.subckt @BLOCK@ IN OUT VDD GND
* add devices here; no ideal L, C, R or source may stay in a signed-off block
.ends @BLOCK@
