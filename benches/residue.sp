bugle-mdac residue bench
* ------------------------------------------------------------------------------------------
* residue.sp
* Residue error over 26 held inputs
* ------------------------------------------------------------------------------------------

.include fixtures/stage.sp
.include ../cells/mdac.sp
.param t0=150u

* Held input levels
* Cycle 0 is a dummy from the power-up state. Cycles 1 to 26 step VIN from 0.240 to 0.840 V by
* 24 mV, so that no point lies within 9 mV of a threshold (0.465, 0.615 V).
Bvk vk 0 V={0.24 + 0.024*max(0, floor((time - t0)/tper) - 1)}

.control
let retries = 0
save v(vres) v(dh) v(dl) v(vk) i(vrefp) i(vcm) i(vrefn) i(vsum) v(vdd)

* Power-up, then 27 cycles
* The stage starts from 0 V with its supply and bias ramped, as it does on the chip: ngspice's
* operating-point search fails on the whole stage at several corners (DR12). CLK holds P1 for
* the 150 us that the op-amp's keeper needs; only the cycles are kept. RELTOL 1e-3 blurs VRES at
* 0.84 V by about 0.8 mV, so the run uses 1e-5.
* The step is capped at 1 us: the fixture guides it through the supply ramp, and in the cycles
* the clock's edges set it. Against the 5 ns cap used before, the residue at ss_hot moved by
* 0.7 uV. A few power-ups stop in ngspice (timestep too small, as the logic resolves near
* VDD = 0.45 V: two of about 350 in the CI run of 4c72c22); a stopped one runs once more at a
* 5 ns cap, and the deck prints how many did.
option reltol=1e-5
tran 0.1n 152.7u 150u 1u uic
let ok = 0
if time[length(time) - 1] ge 152.6999u
  let ok = 1
end
if ok eq 0
  let retries = retries + 1
  reset
  tran 0.1n 152.7u 150u 5n uic
end
let ran = 0
if time[length(time) - 1] ge 152.6999u
  let ran = 1
end

* No figure unless the run reached its end
if ran eq 0
  echo "residue: the transient stopped before 2700 ns, no figure"
  quit 1
end

* Residue, 0.3 ns before CLK rises
* VRES_ideal = VCM + 2 (VIN - VCM) - D VREF, with D read from DH and DL in the middle of P2.
linearize v(vres) v(dh) v(dl) v(vk) i(vrefp) i(vcm) i(vrefn) i(vsum) v(vdd)
let t_first = time[0]
let t_count = length(time)
print t_first t_count
let vh = v(vdd)[10]/2
* Every entry starts at -1, so an entry left unwritten stops the deck below.
let errs = vector(26)*0 - 1
let serrs = errs
let dvs = errs
let vins = errs
let derr = errs
let wrong = errs
let irefp = errs
let icm = errs
let irefn = errs
let isum = errs
let k = 1
while k lt 27
  let iend = (k + 1)*1000 - 3
  let imid = k*1000 + 800
  let vinv = v(vk)[iend]
  let dv = (v(dh)[imid] gt vh) + (v(dl)[imid] gt vh) - 1
  let dideal = (vinv gt 0.615) + (vinv gt 0.465) - 1
  let vr = v(vres)[iend]
  let serr = (vr - (0.54 + 2*(vinv - 0.54) - dv*0.3))*1e3
  let errv = abs(serr)
  echo "point $&k vin $&vinv d $&dv vres $&vr err_mv $&errv"
  let errs[k - 1] = errv
  let serrs[k - 1] = serr
  let dvs[k - 1] = dv
  let vins[k - 1] = vinv
  let derr[k - 1] = errv*(dv ne 0)
  let wrong[k - 1] = dv ne dideal

* Reference feeds, last 2 ns of P2
* The switching charge has settled by then, so what is left is DC drawn from the pin.
  let i0 = iend - 20
  let irefp[k - 1] = abs(mean(i(vrefp)[i0,iend]))*1e6
  let icm[k - 1] = abs(mean(i(vcm)[i0,iend]))*1e6
  let irefn[k - 1] = abs(mean(i(vrefn)[i0,iend]))*1e6
  let isum[k - 1] = abs(mean(i(vsum)[i0,iend]))*1e6
  let k = k + 1
end

let written = vecmin(errs) ge 0
let written = written and (vecmin(derr) ge 0) and (vecmin(wrong) ge 0)
let written = written and (vecmin(irefp) ge 0) and (vecmin(icm) ge 0)
let written = written and (vecmin(irefn) ge 0) and (vecmin(isum) ge 0)
if written eq 0
  echo "residue: a point was not evaluated, no figure"
  quit 1
end

let err_max_mv = vecmax(errs)

* Offset
* The signed error at zero step (VIN = VCM), interpolated between the points at 0.528 and
* 0.552 V, both decided D = 0: mostly the top-plate switch's charge. It is printed only, and left
* out, with a message, when those points are not there.
let offset_ok = 0
if (vins[12] lt 0.54) and (vins[13] gt 0.54)
  if abs(dvs[12]) + abs(dvs[13]) eq 0
    let offset_ok = 1
  end
end
if offset_ok eq 1
  let offset_mv = serrs[12] + (serrs[13] - serrs[12])*(0.54 - vins[12])/(vins[13] - vins[12])
  print offset_mv
else
  echo "residue: the points either side of VCM are missing or not D = 0, no offset figure"
end
let err_d1_mv = vecmax(derr)
let d_wrong = mean(wrong)*26
let ifeed_refp_ua = vecmax(irefp)
let ifeed_cm_ua = vecmax(icm)
let ifeed_refn_ua = vecmax(irefn)
let ifeed_sum_ua = vecmax(isum)
print err_max_mv err_d1_mv d_wrong
print ifeed_refp_ua ifeed_cm_ua ifeed_refn_ua ifeed_sum_ua
let power_up_retries = retries
print power_up_retries
.endc
.end
