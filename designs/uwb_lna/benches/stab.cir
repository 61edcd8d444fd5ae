* stab.cir -- Rollett K and Edwards-Sinsky mu of uwb_lna from 1 to 20 GHz (unconditional: K > 1 and mu > 1)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0

* uwb_lna_core directly until the lead's uwb_lna_top.spice (uwb_lna with lna_bias inside) lands
.include uwb_lna.spice
.include spirals.spice

VDD vdd 0 1.2
VBS vbs 0 0.5
* ---- PROVISIONAL: ideal bench-side servo standing in for lna_bias (goes when uwb_lna_top.spice lands) ----
* lna_bias holds the drop across the LNA's supply resistor XRd at V(VDD)-V(ISNS) = kservo*VDD, kservo being
* an rppd divider ratio (corner-independent), so ID = kservo*VDD/Rd moves only with the rppd corner of XRd.
* High-gain VCVS (900 V/V, tanh-limited to VG1 = 0.2..1.0 V) behind a 1 Mohm / 1 uF filter (1 s): it sets
* the DC point in .op and is a plain AC ground at RF, so .sp/.noise linearise around it and .tran
* (initialised from the .op point) sees a static VG1.
.param kservo=0.1425
Eservo vg1x 0 vol={0.6 + 0.4*tanh(2250*(kservo*V(vdd) - (V(vdd) - V(isns))))}
Rservo vg1x vg1 1meg
Cservo vg1 0 1u
.nodeset v(vg1)=0.62 v(vg1x)=0.62

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
X1 p1 p2 vdd 0 vg1 vbs isns uwb_lna_core

.control
if short = 1
  sp lin 77 1G 20G
else
  sp lin 381 1G 20G
end
let dlt = S_1_1*S_2_2 - S_1_2*S_2_1
let K   = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dlt)^2)/(2*mag(S_1_2*S_2_1))
let mu  = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*dlt) + mag(S_1_2*S_2_1))
let deltamag = mag(dlt)
meas sp kmin min K
meas sp mumin min mu
echo "AGB k_min $&kmin"
echo "AGB mu_min $&mumin"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stab.csv K mu deltamag
.endc
.end
