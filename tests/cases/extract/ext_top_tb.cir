* ext_top_tb.cir -- op + sp of the extraction test top; dut.spice is the schematic or the post-layout
* netlist (same .subckt ext_top VDD G OUT GND VB), spirals.spice holds spiral_Lg2 (lib/spiral.tcl).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include dut.spice
.include spirals.spice
VVDD vdd 0 1.2
VVB vb 0 0.3
* port 1 drives the gate with its 0.6 V bias (no gate current), port 2 sits behind the output cmim
V1 g 0 dc 0.6 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
X1 vdd g out 0 vb ext_top
.control
op
let id_ua = -i(vvdd)*1e6
let ib_na = -i(vvb)*1e9
echo "AGB id_ua $&id_ua"
echo "AGB ib_na $&ib_na"
sp lin 5 2G 10G
let s21 = db(S_2_1)
let s11 = db(S_1_1)
let s22 = db(S_2_2)
meas sp s21_2g find s21 at=2e9
meas sp s21_6g find s21 at=6e9
meas sp s21_10g find s21 at=10e9
meas sp s11_6g find s11 at=6e9
meas sp s22_6g find s22 at=6e9
echo "AGB s21_2g_db $&s21_2g"
echo "AGB s21_6g_db $&s21_6g"
echo "AGB s21_10g_db $&s21_10g"
echo "AGB s11_6g_db $&s11_6g"
echo "AGB s22_6g_db $&s22_6g"
.endc
.end
