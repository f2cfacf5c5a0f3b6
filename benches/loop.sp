* loop: the amplify-phase loop gain (DR8): ota, capdac and bias held in P2, loop cut at OUT
* The capdac is held in P2 (P1 = P1E = 0, P2 = 1, complements driven), DH and DL set D = -1, 0, +1
* and OUT is servoed to 0.24, 0.54, 0.84 V respectively by a DC-only servo into SUM (a behavioural
* source through a 1 TH choke: SUM has no other DC path in P2). References and VIN through 50 ohms;
* VSUM (INP) 0.25 V through 50 ohms. Load: the next stage's 3 pF (cap_cmim) through a closed CMOS
* switch to its own ideal 0.25 V source. The loop is cut between the ota's output (oa) and OUT by
* a Middlebrook double injection (Vpr: series voltage, Ipr: shunt current, one AC run each):
*   Tv = -V(oa)/V(out),  Ti = -Ix/(Ix + Ipr),  T = (Tv Ti - 1)/(Tv + Ti + 2).
* Figures: pm_deg (worst of the three), crossover_mhz (lowest of the three).
Vdd    vdd  0 {vdd}
Ibias  0 ibias 10u
Xbias  ibias vbp vbnc vdd 0 bias
Xota   vsum sum oa vbp vbnc vdd 0 ota
Vpr    out oa dc 0 ac 1
Ipr    0 out dc 0 ac 0
Xdac   vin sum out vrefp vcm vrefn p1 p1b p1e p1eb p2 p2b dh dl vdd 0 capdac
* P2 held: P1 = P1E = 0, P2 = 1
Vp1    p1   0 0
Vp1b   p1b  0 {vdd}
Vp1e   p1e  0 0
Vp1eb  p1eb 0 {vdd}
Vp2    p2   0 {vdd}
Vp2b   p2b  0 0
Vdhs   dhs  0 0
Vdls   dls  0 0
Bdh    dh   0 v = v(dhs)*v(vdd)
Bdl    dl   0 v = v(dls)*v(vdd)
* references, VIN and VSUM through 50 ohms
Vrefp  refp_s 0 0.84
Vcm    vcm_s  0 0.54
Vrefn  refn_s 0 0.24
Vin    vin_s  0 0.54
Vsum   vsum_s 0 0.25
Rrefp  refp_s vrefp 50
Rcm    vcm_s  vcm   50
Rrefn  refn_s vrefn 50
Rvin   vin_s  vin   50
Rsum   vsum_s vsum  50
* DC servo holding OUT at vtgt
Vtgt   tgt 0 0.54
Bsrv   srv 0 v = 0.25 + max(-0.2, min(0.2, v(out) - v(tgt)))
Lsrv   srv sum 1T
* next stage's load: CMOS switch (closed) and 3 pF to its own 0.25 V
Vnsum  nsum 0 0.25
XMs2n  out vdd bp 0 sg13_lv_nmos w=8u l=0.5u ng=4
XMs2p  out 0 bp vdd sg13_lv_pmos w=16u l=0.5u ng=8
XCa    nsum bp cap_cmim w=31.6u l=31.6u
XCb    nsum bp cap_cmim w=31.6u l=31.6u

.control
compose vt_list values 0.24 0.54 0.84
compose dh_list values 0 0 1
compose dl_list values 0 1 1
let pms = vt_list*0
let fcs = vt_list*0
let k = 0
while k < 3
  let vt_k = vt_list[k]
  let dh_k = dh_list[k]
  let dl_k = dl_list[k]
  alter vtgt dc = $&vt_k
  alter vdhs dc = $&dh_k
  alter vdls dc = $&dl_k
  alter vpr acmag = 1
  alter ipr acmag = 0
  ac dec 40 1k 2G
  let tv = -v(oa)/v(out)
  set pv = $curplot
  alter vpr acmag = 0
  alter ipr acmag = 1
  ac dec 40 1k 2G
  let ix = -i(vpr)
  let ti = -ix/(ix + 1)
  let tvv = {$pv}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pms[k] = 180 + phc
  let fcs[k] = fc/1e6
  let k = k + 1
end
let pm_deg = vecmin(pms)
let crossover_mhz = vecmin(fcs)
print pms fcs
print pm_deg crossover_mhz
.endc
.end
