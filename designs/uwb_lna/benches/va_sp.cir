* va_sp.cir -- the Verilog-A model of uwb_lna (uwb_lna.osdi from `agbench views uwb_lna`) in the ports and
* analyses of sp.cir and noise.cir: S-parameters 1-20 GHz and NF50 over 3.1-10.6 GHz against a 290 K source.
* Run by hand: put uwb_lna.osdi and the kit .spiceinit beside it, then ngspice -b va_sp.cir
* The model has no process corner; the corner lines stay so agbench's bench runner accepts the deck.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0

.model lna_va uwb_lna_va

* S-parameters: 50 ohm ports as in sp.cir
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
NLNA1 p1 p2 0 lna_va

* NF50: noiseless 50 ohm source and load as in noise.cir (the 290 K source term is added by hand below)
Vs src 0 dc 0 ac 1
Rs src q1 50 noisy=0
RL q2 0 50 noisy=0
NLNA2 q1 q2 0 lna_va

.control
pre_osdi uwb_lna.osdi
op
if short = 1
  sp lin 39 1G 20G
else
  sp lin 191 1G 20G
end
let s11 = db(S_1_1)
let s21 = db(S_2_1)
let s12 = db(S_1_2)
let s22 = db(S_2_2)
meas sp s21min min s21 from=3.1e9 to=10.6e9
meas sp s21max max s21 from=3.1e9 to=10.6e9
meas sp s11max max s11 from=3.1e9 to=10.6e9
meas sp s22max max s22 from=3.1e9 to=10.6e9
meas sp s12max max s12 from=3.1e9 to=10.6e9
let ripple = s21max - s21min
echo "AGB s21_min_db $&s21min"
echo "AGB s21_max_db $&s21max"
echo "AGB s21_ripple_db $&ripple"
echo "AGB s11_max_db $&s11max"
echo "AGB s22_max_db $&s22max"
echo "AGB s12_max_db $&s12max"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata va_sp.csv s11 s21 s12 s22
if short = 1
  noise v(q2) Vs lin 16 3.1G 10.6G
else
  noise v(q2) Vs lin 76 3.1G 10.6G
end
setplot noise1
let t0 = 290
let fmin = 4*1.380649e-23*t0*50
let nf50 = 10*log10(1 + inoise_spectrum^2/fmin)
let nfmax = vecmax(nf50)
let nfmin = vecmin(nf50)
echo "AGB nf50_max_db $&nfmax"
echo "AGB nf50_min_db $&nfmin"
wrdata va_noise.csv nf50
.endc
.end
