* fbb.cir -- forward body bias of uwb_lna: sweep VBS 0..0.6 V, log supply (drain) current and the current
* drawn from the VBS pin (= body-junction current of M1, plus M2 if it shares VBS), at run temperature and at 85 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0
.param vbsbias=0.5

* uwb_lna_core directly until the lead's uwb_lna_top.spice (uwb_lna with lna_bias inside) lands
.include uwb_lna.spice
.include spirals.spice

VDD vdd 0 1.2
* VBS is the swept/bias source; i(VBS) is the LNA's body current alone (the bench servo draws nothing)
VBS vbs 0 {vbsbias}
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

RIN in 0 50
ROUT out 0 50
X1 in out vdd 0 vg1 vbs isns uwb_lna_core

.control
* sweep VBS at run temperature; the servo re-sets VG1 at each step, so ID stays at kservo*VDD/Rd
* and the body-bias benefit shows as a lower VG1 (AGB-INFO vg1 lines), not as a current change
let nstep = 7
if short = 0
  let nstep = 31
end
let vb = vector(nstep)*0.6/(nstep-1)
let idd = vector(nstep)
let ib = vector(nstep)
let k = 0
dowhile k < nstep
  let vv = vb[k]
  alter VBS dc = $&vv
  op
  set ids = "$&i(VDD)"
  set ibs = "$&i(VBS)"
  echo "AGB-INFO vbs $&vv vg1 $&v(vg1)"
  set oplot = $curplot
  setplot const
  let idd[k] = -1e3*$ids
  let ib[k] = -1e6*$ibs
  destroy $oplot
  let k = k + 1
end
let id_vbs0 = idd[0]
let id_vbs06 = idd[nstep-1]
echo "AGB id_ma_vbs0 $&id_vbs0"
echo "AGB id_ma_vbs06 $&id_vbs06"
* at the bias point, run temperature
alter VBS dc = 0.5
op
let ibody = -1e6*i(VBS)
echo "AGB ibody_ua $&ibody"
* at the bias point, 85 C
option temp=85
op
let ibody85 = -1e6*i(VBS)
echo "AGB ibody85_ua $&ibody85"
setplot const
* vb is a plain vector here (no analysis scale), so no wr_singlescale
set wr_vecnames
wrdata fbb.csv vb idd ib
.endc
.end
