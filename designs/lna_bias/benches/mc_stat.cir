* lna_bias Monte Carlo (global process statistics, information only): LNA drain current held by the current servo
* The real LNA core (uwb_lna_core, with its own mismatch) closes the loop through its ISNS pin.
.lib cornerMOSlv.lib mos_tt_stat
.lib cornerRES.lib res_typ_stat
.lib cornerCAP.lib cap_typ_stat
.include lna_bias.spice
.include uwb_lna.spice
.include spirals.spice
.temp 27
.csparam short=0
.csparam nruns=40
.csparam seed=11
VDD vdd 0 1.2
XBIAS vdd 0 vg1 vbs isns lna_bias
XLNA in out vdd 0 vg1 vbs isns uwb_lna_core
RIN in 0 50
ROUT out 0 50
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* short form (CI): 10 runs
let nrun = nruns
if short > 0
  let nrun = 10
end
setseed $&seed
let iref = unitvec(nrun)
let a_vg1 = unitvec(nrun)
let a_vbs = unitvec(nrun)
let id_lna = unitvec(nrun)
let a_drop = unitvec(nrun)
let k = 0
dowhile k < nrun
  mc_source
  op
  let iref[k] = @n.xbias.xmn1.nsg13_lv_nmos[ids]
  let a_vg1[k] = v(vg1)
  let a_vbs[k] = v(vbs)
* LNA drain current = current through the Ld2 spiral into the M2 drains (Rd current less the sense string)
  let id_lna[k] = -l.xlna.xld2.l1#branch
  let a_drop[k] = v(vdd) - v(isns)
  let k = k + 1
  echo "AGB-PROGRESS $&k $&nrun"
* (no "destroy all" here: with the OSDI models it corrupts the heap after a few runs)
end
* one row per run: run number as the scale
setplot new
let run = vector(nrun)
setscale run
let iref_ua = iref*1e6
let vg1_v = a_vg1
let vbs_v = a_vbs
let id_lna_ma = id_lna*1e3
let vrd_mv = a_drop*1e3
wrdata mc_stat.csv iref_ua vg1_v vbs_v id_lna_ma vrd_mv
* sample statistics (n-1)
let id_mean_ma = mean(id_lna_ma)
let id_sigma_ma = sqrt(mean((id_lna_ma-id_mean_ma)^2)*nrun/(nrun-1))
* spread relative to the magnitude of the mean: a current read with the other sign must not pass as a negative spread
let id_spread_pct = 300*id_sigma_ma/abs(id_mean_ma)
let iref_mean = mean(iref_ua)
let iref_sigma = sqrt(mean((iref_ua-iref_mean)^2)*nrun/(nrun-1))
let iref_spread_pct = 300*iref_sigma/abs(iref_mean)
let vg1_mean_v = mean(vg1_v)
let vg1_sigma_mv = 1e3*sqrt(mean((vg1_v-vg1_mean_v)^2)*nrun/(nrun-1))
let vbs_mean_v = mean(vbs_v)
let vbs_sigma_mv = 1e3*sqrt(mean((vbs_v-vbs_mean_v)^2)*nrun/(nrun-1))
let vrd_mean_mv = mean(vrd_mv)
let vrd_sigma_mv = sqrt(mean((vrd_mv-vrd_mean_mv)^2)*nrun/(nrun-1))
echo "AGB id_mean_ma $&id_mean_ma"
echo "AGB id_sigma_ma $&id_sigma_ma"
echo "AGB id_spread_pct $&id_spread_pct"
echo "AGB iref_spread_pct $&iref_spread_pct"
echo "AGB-INFO iref_mean_ua $&iref_mean iref_sigma_ua $&iref_sigma"
echo "AGB-INFO vrd_mean_mv $&vrd_mean_mv vrd_sigma_mv $&vrd_sigma_mv (drop across Rd: servo accuracy without Rd)"
echo "AGB vg1_mean_v $&vg1_mean_v"
echo "AGB vg1_sigma_mv $&vg1_sigma_mv"
echo "AGB vbs_mean_v $&vbs_mean_v"
echo "AGB vbs_sigma_mv $&vbs_sigma_mv"
.endc
.end
