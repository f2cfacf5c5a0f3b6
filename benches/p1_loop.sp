bugle-mdac p1_loop bench
* ------------------------------------------------------------------------------------------
* p1_loop.sp
* Sample-phase loop gain, unity feedback
* ------------------------------------------------------------------------------------------

.include ../cells/mdac.sp

* Op-amp and array in P1
* The top-plate switch ties OUT to SUM, and Cs + Cf hang from SUM to VIN. The loop is cut
* between the op-amp's output (oa) and OUT by a double injection.
Vdd    vdd  0 {vdd}
Ibias  0 ibias 10u
Xbias  ibias vbp vbpc vbo vbnc vdd 0 bias
Xota   vsum sum oa vbp vbpc vbo vbnc vdd 0 ota
Vpr    out oa dc 0 ac 1
Ipr    0 out dc 0 ac 0
Xdac   vin sum out vrefp vcm vrefn p1 p1b p1e p1eb p2 p2b dh dl doneh donel vdd 0 capdac
Xw     vin out sum vsum vrefp vcm vrefn 0 0 0 0 0 dh dl doneh donel vbp vbpc vbo vbnc 0 mdac_wires

* P1 held, comparators in reset, D = 0
Vp1    p1    0 {vdd}
Vp1b   p1b   0 0
Vp1e   p1e   0 {vdd}
Vp1eb  p1eb  0 0
Vp2    p2    0 0
Vp2b   p2b   0 {vdd}
Vdh    dh    0 0
Vdl    dl    0 {vdd}
Vdoneh doneh 0 0
Vdonel donel 0 0

* References, VIN and VSUM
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

* Next stage's load, its switch open and its plate parked
Vnsum  nsum  0 0.25
Vnpark npark 0 0.54
XMs2n  out 0 bp 0 sg13_lv_nmos w=8u l=0.5u ng=4
XMs2p  out vdd bp vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMs1n  npark vdd bp 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMs1p  npark 0 bp vdd sg13_lv_pmos w=8u l=0.5u ng=4
XCa    nsum bp cap_cmim w=31.6u l=31.6u
XCb    nsum bp cap_cmim w=31.6u l=31.6u

.control
* VIN at 0.24, 0.54 and 0.84 V: the sampling switches, in series with Cs + Cf, are weakest at
* mid-range, and their lead falls towards either end.
compose vin_list values 0.24 0.54 0.84
let pms = vector(3)*0 - 1000
let fcs = vector(3)*0 - 1
let k = 0
while k < 3
  let vin_k = vin_list[k]
  alter vin dc = $&vin_k

* Voltage injection
* Each run starts from a fresh plot, so a failed run leaves no frequency vector behind.
  alter vpr acmag = 1
  alter ipr acmag = 0
  setplot new
  ac dec 40 1k 3G
  let ran = 0
  if real(frequency[length(frequency) - 1]) ge 2.97e9
    let ran = 1
  end
  if ran eq 0
    echo "p1_loop: AC run at VIN = $&vin_k V failed, no figure"
    quit 1
  end
  let tv = -v(oa)/v(out)
  set pv = $curplot

* Current injection
  alter vpr acmag = 0
  alter ipr acmag = 1
  setplot new
  ac dec 40 1k 3G
  let ran = 0
  if real(frequency[length(frequency) - 1]) ge 2.97e9
    let ran = 1
  end
  if ran eq 0
    echo "p1_loop: AC run at VIN = $&vin_k V failed, no figure"
    quit 1
  end

* Loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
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

* Worst of the three
* A crossover that was not found leaves its entry negative, and then no figure is printed.
if (vecmin(fcs) gt 0) and (vecmin(pms) gt -1000)
  let p1_pm_deg = vecmin(pms)
  let p1_crossover_mhz = vecmax(fcs)
  print pms fcs
  print p1_pm_deg p1_crossover_mhz
else
  echo "p1_loop: no crossover at every VIN, no figure"
  quit 1
end
.endc
.end
