* fbb.cir -- forward body bias of uwb_lna: sweep VBS 0..0.6 V, log supply current and the body-junction current
* drawn by the LNA's bodies, at run temperature; the body current at the block's own bias point (lna_bias drives
* VBS) at run temperature and at 85 C. The bench composes the top (uwb_lna_top.spice: Xcore + Xbias) itself so an
* ammeter (VIB, 0 V) can sit in the VBS net between the bias block and the core; a bench switch forces VBS for the
* sweep and is open (1e12 ohm) at the bias point.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0

.include uwb_lna.spice
.include lna_bias.spice
.include spirals.spice

VDD vdd 0 1.2
RIN in 0 50
ROUT out 0 50
* the top's two blocks, VBS net split by the ammeter: lna_bias drives vbs, the core's bodies sit on vbsc
Xcore in out vdd 0 vg1 vbsc isns uwb_lna_core
Xbias vdd 0 vg1 vbs isns lna_bias
VIB vbs vbsc 0
* sweep forcing: VSW through switch SF (closed while ctl = 1)
VSW vsw 0 0.5
VCTL ctl 0 1
SF vsw vbs ctl 0 swforce
.model swforce sw vt=0.5 vh=0.01 ron=1e-3 roff=1e12

.control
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
  alter VSW dc = $&vv
  op
  set ids = "$&i(VDD)"
  set ibs = "$&i(VIB)"
  echo "AGB-INFO vbs $&vv vg1 $&v(vg1)"
  set oplot = $curplot
  setplot const
  let idd[k] = -1e3*$ids
  let ib[k] = 1e6*$ibs
  destroy $oplot
  let k = k + 1
end
let id_vbs0 = idd[0]
let id_vbs06 = idd[nstep-1]
echo "AGB id_ma_vbs0 $&id_vbs0"
echo "AGB id_ma_vbs06 $&id_vbs06"
* the block's own bias point: switch open, lna_bias drives VBS; current into the bodies through VIB
alter VCTL dc = 0
op
let vbs_v = v(vbsc)
echo "AGB-INFO vbs_bias_v $&vbs_v"
let ibody = 1e6*i(VIB)
echo "AGB ibody_ua $&ibody"
option temp=85
op
let ibody85 = 1e6*i(VIB)
echo "AGB ibody85_ua $&ibody85"
setplot const
* the const plot has no scale of its own: without setscale wrdata writes one row
setscale vb
set wr_vecnames
wrdata fbb.csv vb idd ib
.endc
.end
