* lna_bias op: operating point with the real LNA core in the loop, start-up (supply ramps 1 us and 1 ms,
* dead-state release), loop gain / phase margin of the current servo, body current at 85 C
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include lna_bias.spice
.include uwb_lna.spice
.include spirals.spice
.temp 27
* short form (CI) = full form: this deck has nothing to thin out (the switch stays for agbench)
.csparam short=0
* ramp time of the supply for the start-up transient (changed with alterparam)
.param tramp=1u
* dead-state test: supply already at v0 at t=0 with the reference forced off (vp at vpic, vn at 0) and VG1 at 0
.param v0=0 vpic=0
VDD vdd 0 dc 1.2 pwl(0 {v0} {tramp} 1.2)
.ic v(xbias.vp)={vpic} v(xbias.vn)=0 v(vg1)=0
* zero-volt probe: supply current of the bias block alone
VDDB vdd vddb 0
XBIAS vddb 0 vg1 vbsb isnsb lna_bias
* loop-gain probe: voltage injection between the LNA sense node (40 ohm source) and the bias sense
* input (~90 kohm string): T = -v(isns)/v(isnsb); dc 0 so it does not move the operating point
VINJ isnsb isns dc 0 ac 1
* zero-volt probe: body current drawn by the LNA from VBS
VBSP vbsb vbs 0
XLNA in out vdd 0 vg1 vbs isns uwb_lna_core
RIN in 0 50
ROUT out 0 50
* keep the reference-transistor current and the LNA drain current (Ld2 spiral branch) in transient results
.save all @n.xbias.xmn1.nsg13_lv_nmos[ids] l.xlna.xld2.l1#branch
.control
set wr_singlescale
set wr_vecnames
option numdgt=6
op
let iref = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let vg1 = v(vg1)
let vbs = v(vbs)
* LNA drain current = current through the Ld2 spiral into the M2 drains
let idl = -l.xlna.xld2.l1#branch
* bias power: its own supply pin plus the sense string it hangs on ISNS (fed from VDD through Rd)
let pdc = 1.2*(i(VDDB) - i(VINJ))
let iref_ua = iref*1e6
let id_lna_ma = idl*1e3
let pdc_bias_mw = pdc*1e3
let vrd_mv = 1e3*(v(vdd)-v(isns))
echo "AGB iref_ua $&iref_ua"
echo "AGB vg1_v $&vg1"
echo "AGB vbs_v $&vbs"
echo "AGB id_lna_ma $&id_lna_ma"
echo "AGB pdc_bias_mw $&pdc_bias_mw"
echo "AGB-INFO vrd_mv $&vrd_mv (drop across Rd, target k*VDD)"
set s_iref = "$&iref_ua"
set s_vg1 = "$&vg1"
set s_vbs = "$&vbs"
set s_id = "$&id_lna_ma"
set s_pdc = "$&pdc_bias_mw"
set s_irefa = "$&iref"
set s_ida = "$&idl"

* loop gain of the servo (loop broken at ISNS by VINJ), phase margin at the unity-gain frequency
ac dec 40 1k 1g
let tloop = -v(isns)/v(isnsb)
let tdb = db(tloop)
let tph = 180/PI*cph(tloop)
let t0_db = tdb[0]
let fu_hz = 0
let pm_deg = -999
meas ac fu_hz when tdb=0 fall=1
meas ac phu find tph at=fu_hz
let pm_deg = 180 + phu
echo "AGB-INFO loop_t0_db $&t0_db loop_fu_hz $&fu_hz"
echo "AGB pm_deg $&pm_deg"
set s_pm = "$&pm_deg"

* start-up: supply ramps from 0 V (all-zero state) in 1 us and in 1 ms, then a dead-state release at full
* supply; each must end within 5 % of the op reference current and of the op LNA current
alterparam tramp=1u
reset
tran 10n 41u
let itr = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let idt = -l.xlna.xld2.l1#branch
let dev = 100*abs(itr[length(itr)-1]/$s_irefa - 1)
let devl = 100*abs(idt[length(idt)-1]/$s_ida - 1)
set s_dfast = "$&dev"
set s_lfast = "$&devl"
* the 1 ms ramp runs in the short form too (CI): fewer points, never fewer checks (about 5 s)
alterparam tramp=1m
reset
tran 2u 1.05m
let itr = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let idt = -l.xlna.xld2.l1#branch
let dev = 100*abs(itr[length(itr)-1]/$s_irefa - 1)
let devl = 100*abs(idt[length(idt)-1]/$s_ida - 1)
set s_dslow = "$&dev"
set s_lslow = "$&devl"
alterparam v0=1.2
alterparam vpic=1.2
alterparam tramp=1u
reset
tran 10n 41u
let itr = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let idt = -l.xlna.xld2.l1#branch
let dev = 100*abs(itr[length(itr)-1]/$s_irefa - 1)
let devl = 100*abs(idt[length(idt)-1]/$s_ida - 1)
set s_ddead = "$&dev"
set s_ldead = "$&devl"
let ith = 0.95*$s_irefa
* the reference must wake within 1 us (without the start-up devices it leaks awake only after ~15 us)
let t_dead = 1
meas tran t_dead when itr=$&ith cross=1
set s_tdead = "$&t_dead"
alterparam v0=0
alterparam vpic=0
reset
* start-up figures: the largest end-of-ramp deviation of the reference and LNA currents from their op values
* over the three cases (limit 5 %), and the time the reference takes to wake from the dead state (limit 1 us)
let devs = vector(6)
let devs[0] = $s_dfast
let devs[1] = $s_dslow
let devs[2] = $s_ddead
let devs[3] = $s_lfast
let devs[4] = $s_lslow
let devs[5] = $s_ldead
let startup_dev_pct = vecmax(devs)
let startup_wake_us = $s_tdead*1e6
set s_sud = "$&startup_dev_pct"
set s_suw = "$&startup_wake_us"
echo "AGB-INFO startup_dev_pct iref: fast_1us $s_dfast slow_1ms $s_dslow dead $s_ddead ; id_lna: fast $s_lfast slow $s_lslow dead $s_ldead ; reference at 95 % after $s_tdead s"
echo "AGB startup_dev_pct $&startup_dev_pct"
echo "AGB startup_wake_us $&startup_wake_us"
* body current at 85 C: everything the LNA draws from VBS (M1 p-well), current into the wells
option temp=85
op
* signed (current into the bodies is positive); the spec row holds its magnitude
let ibody85_ua = i(VBSP)*1e6
echo "AGB ibody85_ua $&ibody85_ua"
set s_ib = "$&ibody85_ua"
setplot new
let iref_ua = $s_iref
let vg1_v = $s_vg1
let vbs_v = $s_vbs
let id_lna_ma = $s_id
let pdc_bias_mw = $s_pdc
let startup_dev_pct = $s_sud
let startup_wake_us = $s_suw
let ibody85_ua = $s_ib
let pm_deg = $s_pm
wrdata op.csv iref_ua vg1_v vbs_v id_lna_ma pdc_bias_mw startup_dev_pct startup_wake_us ibody85_ua pm_deg
.endc
.end
