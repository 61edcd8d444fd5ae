* noise.cir -- NF50 of uwb_lna over 3.1-10.6 GHz, referenced to a 290 K source
* NF = 1 + Sv_added/(4 k T0 Rs) with T0 = 290 K. ngspice would give the 50 ohm source resistor the
* circuit temperature, so Rs is made noiseless (noisy=0): the input-referred noise inoise_spectrum is then
* the amplifier's added noise alone, and the 290 K source term 4kT0Rs is added by hand below.
* The output load is noiseless too (it belongs to the next stage, not to this two-port).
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

Vs src 0 dc 0 ac 1
Rs src p1 50 noisy=0
RL p2 0 50 noisy=0
X1 p1 p2 vdd 0 vg1 vbs isns uwb_lna_core

.control
if short = 1
  noise v(p2) Vs lin 16 3.1G 10.6G
else
  noise v(p2) Vs lin 76 3.1G 10.6G
end
setplot noise1
let t0 = 290
let fmin = 4*1.380649e-23*t0*50
let nf50 = 10*log10(1 + inoise_spectrum^2/fmin)
let nfmax = vecmax(nf50)
let nfmin = vecmin(nf50)
echo "AGB nf50_max_db $&nfmax"
echo "AGB nf50_min_db $&nfmin"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise.csv nf50
.endc
.end
