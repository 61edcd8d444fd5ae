* fbb.cir -- forward body bias of uwb_lna: sweep VBS 0..0.6 V, log supply (drain) current and the current
* drawn from the VBS pin (= body-junction current of M1, plus M2 if it shares VBS), at run temperature and at 85 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0
.param vbsbias=0.5

.include uwb_lna.spice
.include spirals.spice

VDD vdd 0 1.2
* VBS is the swept/bias source; the bias replica's body is fed separately so only the LNA's body current is read
VBS vbs 0 {vbsbias}
VBR vbr 0 {vbsbias}
* provisional VG1 (see sp.cir): constant current into a diode-connected kit replica of one M1 finger
IREF vdd vg1 130u
XMB vg1 vg1 0 vbr sg13_lv_nmos w=2.5u l=0.13u ng=1

RIN in 0 50
ROUT out 0 50
X1 in out vdd 0 vg1 vbs uwb_lna

.control
* sweep VBS at run temperature; the replica body follows VBS as lna_bias would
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
  alter VBR dc = $&vv
  op
  set ids = "$&i(VDD)"
  set ibs = "$&i(VBS)"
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
alter VBR dc = 0.5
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
