* sp.cir -- S-parameters, band figures and DC power of uwb_lna (agbench bench, runnable by hand)
* Run by hand: copy uwb_lna.spice spirals.spice and the kit .spiceinit beside it, then ngspice -b sp.cir
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0

.include uwb_lna_top.spice
.include uwb_lna.spice
.include lna_bias.spice
.include spirals.spice

* supplies (bench side)
VDD vdd 0 1.2
* the block carries its own bias (lna_bias current servo); the bench holds only supply, ports and stimuli

* 50 ohm ports
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
X1 p1 p2 vdd 0 uwb_lna

.control
op
let pdc_mw = -i(VDD)*1.2*1e3
let vg1_v = v(x1.vg1)
* a supply current flowing back into VDD is a broken operating point, not a low power: leave the figure out
* (agbench reports a missing figure as FAIL)
if pdc_mw > 0
  echo "AGB pdc_mw $&pdc_mw"
else
  echo "AGB-INFO broken operating point: supply current $&pdc_mw mW flows back into VDD; pdc_mw not reported"
end
echo "AGB-INFO vg1_v $&vg1_v"
let vrd_v = v(vdd) - v(x1.isns)
echo "AGB-INFO vdrop_rd_v $&vrd_v"
* one grid for both forms: 0.1 GHz puts the band edges 3.1 and 10.6 GHz on it (the short form's 0.2 GHz grid
* started at 3.2 GHz and missed S11 at the lower edge: -10.15 dB against -9.67 dB at 3.1 GHz, ss/85)
sp lin 191 1G 20G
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
wrdata sp.csv s11 s21 s12 s22
* Touchstone data lines (freq, S11, S21, S12, S22 as re im pairs, RI 50 ohm)
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s12r = real(S_1_2)
let s12i = imag(S_1_2)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
unset wr_vecnames
wrdata uwb_lna.s2p.dat s11r s11i s21r s21i s12r s12i s22r s22i
* Touchstone body only: ngspice treats '>' in control lines as its own redirection, so the option line
* "# Hz S RI R 50" is prepended outside ngspice: (echo '# Hz S RI R 50'; cat uwb_lna.s2p.dat) > uwb_lna.s2p
.endc
.end
