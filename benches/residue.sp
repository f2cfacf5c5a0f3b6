bugle-mdac residue bench: the whole stage, 26 held inputs over the range
* Architecture, section 7 (residue) and design review DR2, DR3, DR10.
* Cycle 0 is a dummy (the stage starts from its power-up state); cycles 1 ... 26 hold
* VIN = 0.240, 0.264, ... 0.840 V (a 24 mV grid: no point within 9 mV of 0.465 or 0.615 V).
* At the end of each amplify phase (0.3 ns before CLK rises) the residue is compared with
*   VRES_ideal = VCM + 2 (VIN - VCM) - D VREF,  VCM = 0.54 V, VREF = 0.3 V,
* with D read from DH and DL in the middle of that P2. Prints:
*   err_max_mv     largest |VRES - VRES_ideal| over the 26 inputs (the residue_error row)
*   err_d1_mv      the same over the D = -1 and D = +1 inputs only (DR2)
*   ifeed_*_ua     largest |current| in each reference feed (VREFP, VCM, VREFN, VSUM), averaged
*                  over the last 2 ns of each P2, once the switching charge has settled (DR2)
*   d_wrong        inputs whose D differs from the ideal comparator's (counted, not judged here)
* RELTOL is 1e-5 for the main run (DR10: 1e-3 blurs 0.84 V by about 0.8 mV).

.include fixtures/stage.sp
.include ../cells/mdac.sp

* The held level of each cycle.
Bvk vk 0 V={0.24 + 0.024*max(0, floor(time/tper) - 1)}

.control
* A dummy cycle and 26 held inputs.
option reltol=1e-5
save v(vres) v(dh) v(dl) v(vk) i(vrefp) i(vcm) i(vrefn) i(vsum) v(vdd)
tran 0.1n 2700n
linearize v(vres) v(dh) v(dl) v(vk) i(vrefp) i(vcm) i(vrefn) i(vsum) v(vdd)
let vh = v(vdd)[10]/2
let err_max_mv = 0
let err_d1_mv = 0
let ifeed_refp_ua = 0
let ifeed_cm_ua = 0
let ifeed_refn_ua = 0
let ifeed_sum_ua = 0
let d_wrong = 0
let k = 1
while k lt 27
  let iend = (k + 1)*1000 - 3
  let imid = k*1000 + 800
  let vinv = v(vk)[iend]
  let dv = (v(dh)[imid] gt vh) + (v(dl)[imid] gt vh) - 1
  let dideal = (vinv gt 0.615) + (vinv gt 0.465) - 1
  let ideal = 0.54 + 2*(vinv - 0.54) - dv*0.3
  let errv = abs(v(vres)[iend] - ideal)*1e3
  let vr = v(vres)[iend]
  echo "point $&k vin $&vinv d $&dv vres $&vr err_mv $&errv"
  if errv gt err_max_mv
    let err_max_mv = errv
  end
  if dv ne 0
    if errv gt err_d1_mv
      let err_d1_mv = errv
    end
  end
  if dv ne dideal
    let d_wrong = d_wrong + 1
  end
  let i0 = iend - 20
  let ia = abs(mean(i(vrefp)[i0,iend]))*1e6
  let ib = abs(mean(i(vcm)[i0,iend]))*1e6
  let ic = abs(mean(i(vrefn)[i0,iend]))*1e6
  let id = abs(mean(i(vsum)[i0,iend]))*1e6
  if ia gt ifeed_refp_ua
    let ifeed_refp_ua = ia
  end
  if ib gt ifeed_cm_ua
    let ifeed_cm_ua = ib
  end
  if ic gt ifeed_refn_ua
    let ifeed_refn_ua = ic
  end
  if id gt ifeed_sum_ua
    let ifeed_sum_ua = id
  end
  let k = k + 1
end
print err_max_mv err_d1_mv d_wrong
print ifeed_refp_ua ifeed_cm_ua ifeed_refn_ua ifeed_sum_ua
.endc
.end
