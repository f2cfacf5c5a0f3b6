* p1_loop: the sample-phase (P1) loop gain of the op-amp, beta = 1
* The capdac is held in P1 (P1 = P1E = 1, P2 = 0, complements driven): OUT is tied to SUM by the
* top-plate switch, and Cs + Cf (3 pF) hang from SUM to VIN (50 ohms from 0.54 V). VSUM (INP)
* 0.25 V through 50 ohms; references through 50 ohms. The next stage's load is disconnected in this
* phase (its switch open, its plate parked at 0.54 V by its own closed switch).
* The loop is cut between the ota's output (oa) and OUT by a Middlebrook double injection:
*   Tv = -V(oa)/V(out),  Ti = -Ix/(Ix + Ipr),  T = (Tv Ti - 1)/(Tv + Ti + 2).
* Figures: p1_pm_deg, p1_crossover_mhz.
Vdd    vdd  0 {vdd}
Ibias  0 ibias 10u
Xbias  ibias vbp vbnc vdd 0 bias
Xota   vsum sum oa vbp vbnc vdd 0 ota
Vpr    out oa dc 0 ac 1
Ipr    0 out dc 0 ac 0
Xdac   vin sum out vrefp vcm vrefn p1 p1b p1e p1eb p2 p2b dh dl vdd 0 capdac
* P1 held: P1 = P1E = 1, P2 = 0; D = 0 (DL = 1)
Vp1    p1   0 {vdd}
Vp1b   p1b  0 0
Vp1e   p1e  0 {vdd}
Vp1eb  p1eb 0 0
Vp2    p2   0 0
Vp2b   p2b  0 {vdd}
Vdh    dh   0 0
Vdl    dl   0 {vdd}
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
* next stage's load in this phase: sampling switch open, plate parked at 0.54 V
Vnsum  nsum  0 0.25
Vnpark npark 0 0.54
XMs2n  out 0 bp 0 sg13_lv_nmos w=8u l=0.5u ng=4
XMs2p  out vdd bp vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMs1n  npark vdd bp 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMs1p  npark 0 bp vdd sg13_lv_pmos w=8u l=0.5u ng=4
XCa    nsum bp cap_cmim w=31.6u l=31.6u
XCb    nsum bp cap_cmim w=31.6u l=31.6u

.control
alter vpr acmag = 1
alter ipr acmag = 0
ac dec 40 1k 3G
let tv = -v(oa)/v(out)
set pv = $curplot
alter vpr acmag = 0
alter ipr acmag = 1
ac dec 40 1k 3G
let ix = -i(vpr)
let ti = -ix/(ix + 1)
let tvv = {$pv}.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let p1_pm_deg = 180 + phc
let p1_crossover_mhz = fc/1e6
print p1_pm_deg p1_crossover_mhz
.endc
.end
