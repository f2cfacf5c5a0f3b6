bugle-mdac threshold_edge bench
* ------------------------------------------------------------------------------------------
* threshold_edge.sp
* Decisions and residue within 0.1 mV of a threshold
* ------------------------------------------------------------------------------------------

.include fixtures/stage.sp
.include ../cells/mdac.sp
.param t0=15u

* Held input levels
* seq = 0 is the bisection: 0.615 V + odh in cycle 0, 0.465 V + odl after it. seq = 1 is a
* dummy cycle, then 0.6149, 0.6151, 0.4649 and 0.4651 V, and 0.05 mV either side of each
* measured threshold, where the comparators decide slowest.
.param seq=0 odh=0 odl=0 thh=0 thl=0
Bkc kc 0 V={floor((time - t0)/tper)}
Bvk vk 0 V={seq < 0.5 ? (v(kc) < 0.5 ? 0.615 + odh : 0.465 + odl) : (v(kc) < 1.5 ? 0.6149 : v(kc) < 2.5 ? 0.6151 : v(kc) < 3.5 ? 0.4649 : v(kc) < 4.5 ? 0.4651 : v(kc) < 5.5 ? 0.615 + thh - 50u : v(kc) < 6.5 ? 0.615 + thh + 50u : v(kc) < 7.5 ? 0.465 + thl - 50u : 0.465 + thl + 50u)}

.control
let retries = 0
option reltol=1e-5

* Every run powers up from 0 V with supply and bias ramped (DR12): 15 us for the bisection, whose
* decisions need only the comparators and the ladder, and 150 us, the keeper's settling, for the
* eight points. The step is capped at 1 us, and a stopped power-up runs again at 5 ns, as in
* the residue bench.

* Thresholds in the stage by bisection, 8 steps over +-10 mV
* cmp_n decides in cycle 0 and cmp_p in cycle 1, each read 8 ns into its P2.
let lo_h = -0.01
let hi_h = 0.01
let lo_l = -0.01
let hi_l = 0.01
let n = 0
while n < 8
  let mh = (lo_h + hi_h)/2
  let ml = (lo_l + hi_l)/2
  alterparam odh = $&mh
  alterparam odl = $&ml
  reset
  save v(dh) v(dl) v(vdd)
  tran 0.1n 15.158u 15u 1u uic
  let ok = 0
  if time[length(time) - 1] ge 15.1579u
    let ok = 1
  end
  if ok eq 0
    let retries = retries + 1
    reset
    tran 0.1n 15.158u 15u 5n uic
  end
  if time[length(time) - 1] lt 15.1579u
    echo "threshold_edge: a bisection run stopped early, no figure"
    quit 1
  end
  let dhv = -1
  let dlv = -1
  meas tran dhv find v(dh) at=15.058u
  meas tran dlv find v(dl) at=15.158u
  if min(dhv, dlv) lt -0.5
    echo "threshold_edge: no decision read in a bisection run, no figure"
    quit 1
  end
  let vh = v(vdd)[0]/2
  if dhv gt vh
    let hi_h = mh
  else
    let lo_h = mh
  end
  if dlv gt vh
    let hi_l = ml
  else
    let lo_l = ml
  end
  let n = n + 1
end
let thh = (lo_h + hi_h)/2
let thl = (lo_l + hi_l)/2
if max(abs(thh), abs(thl)) gt 9.9m
  echo "threshold_edge: a threshold lies outside the bisection range, no figure"
  quit 1
end
let thr_hi_mv = thh*1e3
let thr_lo_mv = thl*1e3
echo "thresholds in the stage from 0.615 and 0.465 V: $&thr_hi_mv mV, $&thr_lo_mv mV"

* Eight points
alterparam thh = $&thh
alterparam thl = $&thl
alterparam seq = 1
alterparam t0 = 150u
reset
save v(vres) v(dh) v(dl) v(vk) v(vdd) v(xdut.doneh) v(xdut.donel) v(xdut.xdac.gt) v(xdut.p2)
+ v(xdut.xdac.gpb) v(xdut.xdac.gm) v(xdut.xdac.gn)
tran 0.1n 150.9u 150u 1u uic
let ok = 0
if time[length(time) - 1] ge 150.8999u
  let ok = 1
end
if ok eq 0
  let retries = retries + 1
  reset
  tran 0.1n 150.9u 150u 5n uic
end

* No figure unless the run reached its end
let ran = 0
if time[length(time) - 1] ge 150.8999u
  let ran = 1
end
if ran eq 0
  echo "threshold_edge: the transient stopped before 900 ns, no figure"
  quit 1
end

* Decisions and residue
* DH and DL must be valid 4 ns after CLK falls: within 0.3 VDD of a rail, with the comparator's
* own DONE high, since a slow comparator still shows the last cycle's level there. The residue
* is held to the ideal of whichever D was decided, since either is right this close.
linearize v(vres) v(dh) v(dl) v(vk) v(vdd) v(xdut.doneh) v(xdut.donel) v(xdut.xdac.gt) v(xdut.p2)
+ v(xdut.xdac.gpb) v(xdut.xdac.gm) v(xdut.xdac.gn)
let vdv = v(vdd)[10]
let vh = vdv/2
let errs = vector(8)*0 - 1
let invalid = errs
let k = 1
while k lt 9
  let iend = (k + 1)*1000 - 3
  let imid = k*1000 + 800
  let idac = k*1000 + 540
  let vinv = v(vk)[iend]
  let dv = (v(dh)[imid] gt vh) + (v(dl)[imid] gt vh) - 1
  let errv = abs(v(vres)[iend] - (0.54 + 2*(vinv - 0.54) - dv*0.3))*1e3
  let errs[k - 1] = errv
  let bad_h = (abs(v(dh)[idac] - vh) lt 0.3*vdv) or (v(xdut.doneh)[idac] lt vh)
  let bad_l = (abs(v(dl)[idac] - vh) lt 0.3*vdv) or (v(xdut.donel)[idac] lt vh)
  let invalid[k - 1] = bad_h + bad_l
  let dh4 = v(dh)[idac]
  let dl4 = v(dl)[idac]
  echo "point $&k vin $&vinv d $&dv err_mv $&errv, 4 ns after CLK falls DH $&dh4 V, DL $&dl4 V, not done $&bad_h $&bad_l"
  let k = k + 1
end

* Leg timing and fallback grants, printed only
* P2 to the gate of the decided leg at VDD/2, as phasegen_t measures it.
let edge_tdec_ns = 0
let edge_fallbacks = 0
let k = 1
while k lt 9
  let ta = 150e-6 + k*100e-9 + 45e-9
  let tb = 150e-6 + k*100e-9 + 99e-9
  let tm = 150e-6 + k*100e-9 + 80e-9
  let gtmax = -1
  let tr2 = -1
  let ton = -1
  meas tran gtmax max v(xdut.xdac.gt) from=$&ta to=$&tb
  meas tran tr2 when v(xdut.p2)=$&vh rise=1 td=$&ta
  meas tran dhm find v(dh) at=$&tm
  meas tran dlm find v(dl) at=$&tm
  let dk = (dhm gt vh) + (dlm gt vh) - 1
  if dk gt 0.5
    meas tran ton when v(xdut.xdac.gpb)=$&vh fall=1 td=$&ta
  end
  if dk lt -0.5
    meas tran ton when v(xdut.xdac.gn)=$&vh rise=1 td=$&ta
  end
  if abs(dk) lt 0.5
    meas tran ton when v(xdut.xdac.gm)=$&vh rise=1 td=$&ta
  end
  if min(gtmax + 0.5, min(tr2, ton)) lt 0
    echo "threshold_edge: leg timing not read at point $&k, no figure"
    quit 1
  end
  let edge_tdec_ns = max(edge_tdec_ns, (ton - tr2)*1e9)
  let edge_fallbacks = edge_fallbacks + (gtmax gt vh)
  let k = k + 1
end

let written = (vecmin(errs) ge 0) and (vecmin(invalid) ge 0)
if written eq 0
  echo "threshold_edge: a point was not evaluated, no figure"
  quit 1
end
let edge_err_max_mv = vecmax(errs)
let edge_invalid = mean(invalid)*8
print edge_err_max_mv edge_invalid edge_tdec_ns edge_fallbacks
let power_up_retries = retries
print power_up_retries
.endc
.end
