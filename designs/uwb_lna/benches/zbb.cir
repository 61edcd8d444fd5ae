* zbb.cir -- ZBB vs FBB of uwb_lna at equal S21 and NF: the DC power each needs (comparison only, never a pass mark)
* Checks the paper's claim that zero body bias needs more power than forward body bias for the same S21 and NF.
* BENCH-SIDE BIAS SOURCES (allowed here for this comparison only): besides the signed-off block XA (uwb_lna with
* its own lna_bias, used only to read the bias point lna_bias sets), the deck instantiates uwb_lna_core twice with
* ideal bench sources on its VG1 and VBS pins:
*   XF  FBB reference: VG1F = v(xa.vg1), VBSF = v(xa.vbs) copied from the block's operating point, so both
*       cores see the same (noiseless) bias network and only the body bias and gate voltage differ;
*   XZ  ZBB: VBSZ = 0 V, VG1Z raised until S21 min (3.1-10.6 GHz) >= the FBB figure and NF50 max <= the FBB figure.
* VBS reaches M1's body only; M2's body divider (XRb4/XRb5) is inside uwb_lna_core and is the same in both runs.
* S21 = 2 v(out)/v(src) with a 50 ohm source and load (AC analysis); NF50 as in noise.cir: Rs and RL noiseless,
* 290 K source term added by hand. P_DC of the cores = 1.2 V x supply current (lna_bias's own power excluded
* on both sides; the block's total is printed as AGB-INFO).
* Figures: pdc_fbb_mw s21_fbb_db nf_fbb_db (FBB reference), pdc_zbb_mw s21_zbb_db nf_zbb_db vg1_zbb_v (ZBB at the
* lowest VG1 meeting both), zbb_met (1 if found in the sweep range), pdc_ratio (ZBB/FBB).
* Curve: zbb.csv, the ZBB sweep: vg1_v zbb_pdc_mw zbb_s21_min_db zbb_nf50_max_db.
* Run by hand: copy uwb_lna.spice uwb_lna_top.spice lna_bias.spice spirals.spice and the kit .spiceinit beside it,
* then ngspice -b zbb.cir (PDK_ROOT and PDK=ihp-sg13g2 set); agbench: agbench run zbb uwb_lna ?-short 1?
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0

.include uwb_lna_top.spice
.include uwb_lna.spice
.include lna_bias.spice
.include spirals.spice

* the signed-off block: its bias point (VG1, VBS, current) and its own S21/NF for information
VDDA vdda 0 1.2
VsA srca 0 dc 0 ac 1
RsA srca pa1 50 noisy=0
RLA pa2 0 50 noisy=0
XA pa1 pa2 vdda 0 uwb_lna

* FBB reference core: bench VG1/VBS at the block's own bias point (set in the control block)
VDDF vddf 0 1.2
VG1F vg1f 0 0.6
VBSF vbsf 0 0.5
VsF srcf 0 dc 0 ac 1
RsF srcf pf1 50 noisy=0
RLF pf2 0 50 noisy=0
XF pf1 pf2 vddf 0 vg1f vbsf isnsf uwb_lna_core

* ZBB core: body at 0 V, VG1 swept
VDDZ vddz 0 1.2
VG1Z vg1z 0 0.6
VBSZ vbsz 0 0
VsZ srcz 0 dc 0 ac 1
RsZ srcz pz1 50 noisy=0
RLZ pz2 0 50 noisy=0
XZ pz1 pz2 vddz 0 vg1z vbsz isnsz uwb_lna_core

.control
* values that must outlive an analysis plot are kept in the const plot (a new analysis makes a new current plot):
* each is read into a string variable in its analysis plot, then set with "setplot const"
setplot const
let nf0 = 4*1.380649e-23*290*50
let nfreq = 76
let nsweep = 21
let nbis = 12
if short = 1
  let nfreq = 16
  let nsweep = 9
  let nbis = 8
end
* ---- the block's bias point
op
set vg1a = "$&v(xa.vg1)"
set vbsa = "$&v(xa.vbs)"
alter VG1F dc = $vg1a
alter VBSF dc = $vbsa
* ---- FBB reference (and the block itself for information)
op
set pdcf = "$&i(VDDF)"
set pdca = "$&i(VDDA)"
ac lin $&nfreq 3.1G 10.6G
let t_s21f = vecmin(db(2*v(pf2)))
set s21f = "$&t_s21f"
let t_s21a = vecmin(db(2*v(pa2)))
set s21a = "$&t_s21a"
noise v(pf2) VsF lin $&nfreq 3.1G 10.6G
setplot previous
let t_nff = vecmax(10*log10(1 + inoise_spectrum^2/nf0))
set nff = "$&t_nff"
noise v(pa2) VsA lin $&nfreq 3.1G 10.6G
setplot previous
let t_nfa = vecmax(10*log10(1 + inoise_spectrum^2/nf0))
set nfa = "$&t_nfa"
setplot const
let vg1a = $vg1a
let pdcf = -1.2e3*$pdcf
let pdca = -1.2e3*$pdca
let s21f = $s21f
let nff = $nff
echo "AGB-INFO block (lna_bias inside): vg1_v $vg1a vbs_v $vbsa pdc_mw $&pdca s21_min_db $s21a nf50_max_db $nfa"
echo "AGB pdc_fbb_mw $&pdcf"
echo "AGB s21_fbb_db $&s21f"
echo "AGB nf_fbb_db $&nff"
echo "AGB vg1_fbb_v $vg1a"
echo "AGB vbs_fbb_v $vbsa"
* ---- ZBB sweep of VG1 from the FBB gate voltage up by 0.3 V (the curve)
let vlo = vg1a
let vhi = vg1a + 0.3
let vg1 = vector(nsweep)*(vhi-vlo)/(nsweep-1) + vlo
let pdc_mw = vector(nsweep)
let s21_min_db = vector(nsweep)
let nf50_max_db = vector(nsweep)
let kfirst = -1
let k = 0
dowhile k < nsweep
  let vv = vg1[k]
  alter VG1Z dc = $&vv
  op
  set pz = "$&i(VDDZ)"
  ac lin $&nfreq 3.1G 10.6G
  let t_sz = vecmin(db(2*v(pz2)))
  set sz = "$&t_sz"
  noise v(pz2) VsZ lin $&nfreq 3.1G 10.6G
  setplot previous
  let t_nz = vecmax(10*log10(1 + inoise_spectrum^2/nf0))
  set nz = "$&t_nz"
  setplot const
  let pdc_mw[k] = -1.2e3*$pz
  let s21_min_db[k] = $sz
  let nf50_max_db[k] = $nz
  if kfirst < 0
    if $sz >= s21f
      if $nz <= nff
        let kfirst = k
      end
    end
  end
  let pk = pdc_mw[k]
  echo "AGB-INFO zbb vg1 $&vv pdc_mw $&pk s21_min_db $sz nf50_max_db $nz"
  echo "AGB-PROGRESS $&k $&nsweep"
  let k = k + 1
end
* ---- bisection of VG1 between the last sweep point that fails and the first that meets both conditions
let met = 0
if kfirst = 0
* already met at the FBB gate voltage: report that point
  let met = 1
  let vz = vg1[0]
end
if kfirst > 0
  let met = 1
  let a = vg1[kfirst-1]
  let b = vg1[kfirst]
  let j = 0
  dowhile j < nbis
    let vm = (a + b)/2
    alter VG1Z dc = $&vm
    op
    ac lin $&nfreq 3.1G 10.6G
    let t_sz = vecmin(db(2*v(pz2)))
    set sz = "$&t_sz"
    noise v(pz2) VsZ lin $&nfreq 3.1G 10.6G
    setplot previous
    let t_nz = vecmax(10*log10(1 + inoise_spectrum^2/nf0))
    set nz = "$&t_nz"
    setplot const
    let ok = 0
    if $sz >= s21f
      if $nz <= nff
        let ok = 1
      end
    end
    if ok = 1
      let b = vm
    else
      let a = vm
    end
    let j = j + 1
  end
  let vz = b
end
if met = 1
  alter VG1Z dc = $&vz
  op
  set pz = "$&i(VDDZ)"
  ac lin $&nfreq 3.1G 10.6G
  let t_sz = vecmin(db(2*v(pz2)))
  set sz = "$&t_sz"
  noise v(pz2) VsZ lin $&nfreq 3.1G 10.6G
  setplot previous
  let t_nz = vecmax(10*log10(1 + inoise_spectrum^2/nf0))
  set nz = "$&t_nz"
  setplot const
  let pz = -1.2e3*$pz
  let ratio = pz/pdcf
  echo "AGB pdc_zbb_mw $&pz"
  echo "AGB s21_zbb_db $sz"
  echo "AGB nf_zbb_db $nz"
  echo "AGB vg1_zbb_v $&vz"
  echo "AGB pdc_ratio $&ratio"
end
echo "AGB zbb_met $&met"
* the curve in a plot of its own with vg1 as scale (the const plot's scale is not the sweep)
setplot new
let vg1_v = const.vg1
let zbb_pdc_mw = const.pdc_mw
let zbb_s21_min_db = const.s21_min_db
let zbb_nf50_max_db = const.nf50_max_db
setscale vg1_v
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata zbb.csv zbb_pdc_mw zbb_s21_min_db zbb_nf50_max_db
.endc
.end
