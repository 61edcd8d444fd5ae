* stab.cir -- Rollett K and Edwards-Sinsky mu of uwb_lna from 1 to 20 GHz (unconditional: K > 1 and mu > 1)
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

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
X1 p1 p2 vdd 0 uwb_lna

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
