* lna_bias op: operating point, supply-ramp start-up (1 us and 1 ms), body current at 85 C
* Stand-alone: the M1 copy below is netlisted here (not the LNA core), biased as in the LNA.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include lna_bias.spice
.temp 27
.csparam short=0
* ramp time of the supply for the start-up transient (changed with alterparam)
.param tramp=1u
* dead-state test: supply already at v0 at t=0 with the reference forced off (vp at vpic, vn at 0)
.param v0=0 vpic=0
* M1 of the LNA: w (total), l, ng, and its drain voltage in the LNA (current-reuse node)
.param vds_m1=0.6
VDD vdd 0 dc 1.2 pwl(0 {v0} {tramp} 1.2)
.ic v(xbias.vp)={vpic} v(xbias.vn)=0
XBIAS vdd 0 vg1 vbs lna_bias
* LNA-side gate resistor: no DC current, kept so the gate node is the LNA's
XRg1 vg1 g1 0 rppd w=0.5u l=20u b=0
XM1 d1 g1 0 b1 sg13_lv_nmos w=60u l=0.13u ng=30
VD1 d1 0 {vds_m1}
* zero-volt probe: current into the M1-copy body (forward-biased p-well)
VB1 vbs b1 0
* keep the reference-transistor current in transient results
.save all @n.xbias.xmn1.nsg13_lv_nmos[ids]
* copy of the two replica fingers, drain/gate at VG1-level, to log their body current
XMrc1 drc drc 0 brc sg13_lv_nmos w=2u l=0.13u ng=1
XMrc2 drc drc 0 brc sg13_lv_nmos w=2u l=0.13u ng=1
VDRC drc 0 0.62
VBRC vbs brc 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=6
op
let iref = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let vg1 = v(vg1)
let vbs = v(vbs)
let idl = -i(VD1)
let pdc = -i(VDD)*1.2
let iref_ua = iref*1e6
let id_lna_ma = idl*1e3
let pdc_bias_mw = pdc*1e3
echo "AGB iref_ua $&iref_ua"
echo "AGB vg1_v $&vg1"
echo "AGB vbs_v $&vbs"
echo "AGB id_lna_ma $&id_lna_ma"
echo "AGB pdc_bias_mw $&pdc_bias_mw"
set s_iref = "$&iref_ua"
set s_vg1 = "$&vg1"
set s_vbs = "$&vbs"
set s_id = "$&id_lna_ma"
set s_pdc = "$&pdc_bias_mw"
set s_irefa = "$&iref"

* start-up: supply ramps from 0 V (all-zero state) in 1 us and in 1 ms, then a dead-state
* release at full supply; each must end within 5 % of the op reference current
alterparam tramp=1u
reset
tran 10n 21u
let itr = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let dev = 100*abs(itr[length(itr)-1]/$s_irefa - 1)
set s_dfast = "$&dev"
alterparam tramp=1m
reset
tran 2u 1.05m
let itr = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let dev = 100*abs(itr[length(itr)-1]/$s_irefa - 1)
set s_dslow = "$&dev"
alterparam v0=1.2
alterparam vpic=1.2
alterparam tramp=1u
reset
tran 10n 21u
let itr = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let dev = 100*abs(itr[length(itr)-1]/$s_irefa - 1)
set s_ddead = "$&dev"
let ith = 0.95*$s_irefa
* without the start-up devices the model still leaks itself awake after ~15 us: require < 1 us
let t_dead = 1
meas tran t_dead when itr=$&ith cross=1
set s_tdead = "$&t_dead"
alterparam v0=0
alterparam vpic=0
reset
let startup_ok = ($s_dfast lt 5) * ($s_dslow lt 5) * ($s_ddead lt 5) * ($s_tdead lt 1e-6)
set s_su = "$&startup_ok"
echo "AGB-INFO startup_dev_pct fast_1us $s_dfast slow_1ms $s_dslow dead_state $s_ddead ; dead-state release reaches 95 % at $s_tdead s"
echo "AGB startup_ok $&startup_ok"
* body current at 85 C: M1 copy + replica copy (current into the p-well)
option temp=85
op
let ib1 = i(VB1)
let ibr = i(VBRC)
let ibody85_ua = (ib1 + ibr)*1e6
let ibody85_m1_ua = ib1*1e6
let ibody85_rep_ua = ibr*1e6
echo "AGB-INFO ibody85_m1_ua $&ibody85_m1_ua ibody85_rep_ua $&ibody85_rep_ua"
echo "AGB ibody85_ua $&ibody85_ua"
set s_ib = "$&ibody85_ua"
setplot new
let iref_ua = $s_iref
let vg1_v = $s_vg1
let vbs_v = $s_vbs
let id_lna_ma = $s_id
let pdc_bias_mw = $s_pdc
let startup_ok = $s_su
let ibody85_ua = $s_ib
wrdata op.csv iref_ua vg1_v vbs_v id_lna_ma pdc_bias_mw startup_ok ibody85_ua
.endc
.end
