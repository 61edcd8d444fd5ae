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

.include uwb_lna_top.spice
.include uwb_lna.spice
.include lna_bias.spice
.include spirals.spice

VDD vdd 0 1.2
* the block carries its own bias (lna_bias current servo); the bench holds only supply, ports and stimuli

Vs src 0 dc 0 ac 1
Rs src p1 50 noisy=0
RL p2 0 50 noisy=0
X1 p1 p2 vdd 0 uwb_lna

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
