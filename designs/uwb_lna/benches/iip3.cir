* iip3.cir -- two-tone IIP3 of uwb_lna at 6864 / 6874 MHz (IM3 read at 2f1-f2 = 6854 MHz)
* Tone powers by single-bin DFT over a 200 ns Hann window after 5 ns settling; short form: 2 input powers,
* full form: 4 powers. Timings and accuracy of every setting below are in docs/benchmark.md.
* Why 200 ns Hann and not the coherent 500 ns: tones and IM3 sit 10/20 MHz apart = 2/4 bins of 5 MHz, where the
* Hann response is zero, so leakage does not limit it; at tt/27 it gives the 500 ns window's IIP3 within 0.1 dB
* at 40 % of the time (100 ns, 1 bin of 10 MHz, lands on the Hann main lobe and fails).
* Fitted lines: output fundamental (slope ~1) and IM3 (slope ~3) against Pin; IIP3 from the fitted lines
* where they cross (least-squares with the ideal slopes 1 and 3, the fitted slopes are printed as a check).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.csparam short=0
.param pin=-40

.include uwb_lna_top.spice
.include uwb_lna.spice
.include lna_bias.spice
.include spirals.spice

VDD vdd 0 1.2
* the block carries its own bias (lna_bias current servo); the bench holds only supply, ports and stimuli

* two tones, each of available power pin (dBm) from 50 ohm: va = sqrt(8*50*P)
.param va='sqrt(8*50*10**((pin-30)/10))'
Vs src 0 dc 0 sin(0 {va} 6864e6) 
Vs2 src2 src dc 0 sin(0 {va} 6874e6)
Rs src2 p1 50
RL p2 0 50
X1 p1 p2 vdd 0 uwb_lna

* trapezoidal rule (ngspice's default, written out): gear damps the 6.9 GHz tones, at 10 ps steps it moved IIP3 by 1 dB
.options method=trap
.control
* one thread per ngspice: agbench runs one deck per core; a 2nd OpenMP thread for ~40 devices only adds
* synchronisation, and with more threads than cores the spin-waits made a run several times slower
set num_threads=1
if short = 1
  let pins = vector(2)
  let pins[0] = -35
  let pins[1] = -30
  let tw = 200e-9
else
  let pins = vector(4)
  let pins[0] = -40
  let pins[1] = -35
  let pins[2] = -30
  let pins[3] = -25
  let tw = 200e-9
end
let np = length(pins)
let p1v = unitvec(np)
let p3v = unitvec(np)
let k = 0
dowhile k < np
  let pk = pins[k]
  alterparam pin = $&pk
  reset
  let tstop = tw + 5e-9
* max step 10 ps = 14.6 points per period of 6.864 GHz: IIP3 within 0.1 dB of 5 ps at tt/27, at half the time
* (20 ps moved pout by 0.5 dB and the IM3 slope to 2.7: rejected)
  tran 10p $&tstop 5n 10p
  linearize v(p2)
  let t = time - 5e-9
  let v = v(p2) - mean(v(p2))
  let w = 1 - (0.5 + 0.5*cos(2*pi*t/tw))
  let c1 = 2*mean(v*w*cos(2*pi*6864e6*t))/mean(w)
  let s1 = 2*mean(v*w*sin(2*pi*6864e6*t))/mean(w)
  let c3 = 2*mean(v*w*cos(2*pi*6854e6*t))/mean(w)
  let s3 = 2*mean(v*w*sin(2*pi*6854e6*t))/mean(w)
  let p1 = 10*log10((c1^2+s1^2)/100)+30
  let p3 = 10*log10((c3^2+s3^2)/100)+30
  set p1s = "$&p1"
  set p3s = "$&p3"
  set tplot = $curplot
  setplot const
  let p1v[k] = $p1s
  let p3v[k] = $p3s
  let ppin = pins[k]
  let pp1 = p1v[k]
  let pp3 = p3v[k]
  echo "AGB-PROGRESS $&k $&np"
  echo "AGB-INFO pin $&ppin pout1 $&pp1 pim3 $&pp3"
  destroy $tplot
  let k = k + 1
end
* least-squares slopes (checks) and intercepts with ideal slopes 1 and 3
let mx = mean(pins)
let sxx = mean((pins-mx)^2)
let slope1 = mean((pins-mx)*(p1v-mean(p1v)))/sxx
let slope3 = mean((pins-mx)*(p3v-mean(p3v)))/sxx
let b1 = mean(p1v) - mx
let b3 = mean(p3v) - 3*mx
let iip3 = (b1 - b3)/2
echo "AGB slope1 $&slope1"
echo "AGB slope3 $&slope3"
echo "AGB iip3_dbm $&iip3"
* plain vectors in the const plot: no wr_singlescale
set wr_vecnames
* the const plot has no scale of its own: without setscale wrdata writes one row
setscale pins
wrdata iip3.csv pins p1v p3v
.endc
.end
