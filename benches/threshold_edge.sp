bugle-mdac threshold_edge bench
* ------------------------------------------------------------------------------------------
* threshold_edge.sp
* Decisions and residue within 0.1 mV of a threshold
* ------------------------------------------------------------------------------------------

.include fixtures/stage.sp
.include ../cells/mdac.sp
.param t0=150u

* Held input levels
* In cycles 0 to 23 the bench searches both thresholds by bisection, 12 steps over +-10 mV each,
* cmp_n in the even cycles (0.615 V + LH mV) and cmp_p in the odd ones (0.465 V + LL mV), so
* that every trial near one threshold follows a cycle near the other. Cycles 24 to 31 are the
* points, in the same alternation: 0.6149, 0.4649, 0.6151 and 0.4651 V, then 0.05 mV below each
* found threshold and 0.05 mV above it, where the comparators decide slowest. The power-up holds
* the first trial's level.
* The control block stops the run 20 ns into each trial's P2, reads the decision and sets LH or
* LL for the next trial, so that the search and the points share one power-up and history.
.param nsearch=12 range=10m offset=50u
.param npoint={2*nsearch}
.csparam nsearch={nsearch}
.csparam range={range}
Vlh lh 0 dc 0
Vll ll 0 dc 0
Bkc kc 0 V={floor((time - t0)/tper)}
Bvk vk 0 V={v(kc) < 0.5 ? 0.615 + v(lh)*1e-3 : v(kc) < npoint - 0.5 ? (v(kc) - 2*floor(v(kc)/2) < 0.5 ? 0.615 + v(lh)*1e-3 : 0.465 + v(ll)*1e-3) : v(kc) < npoint + 0.5 ? 0.6149 : v(kc) < npoint + 1.5 ? 0.4649 : v(kc) < npoint + 2.5 ? 0.6151 : v(kc) < npoint + 3.5 ? 0.4651 : v(kc) < npoint + 4.5 ? 0.615 + v(lh)*1e-3 - offset : v(kc) < npoint + 5.5 ? 0.465 + v(ll)*1e-3 - offset : v(kc) < npoint + 6.5 ? 0.615 + v(lh)*1e-3 + offset : 0.465 + v(ll)*1e-3 + offset}

.control
let retries = 0
option reltol=1e-5

* One run: power-up, search and points
* The run powers up from 0 V with supply and bias ramped (DR12), and holds P1 for 150 us, the
* keeper's settling. The step is capped at 1 us, and a stopped power-up runs again at 5 ns, as
* in the residue bench.
let range_mv = range*1e3
let npoint = 2*nsearch
let tend = 150e-6 + (npoint + 8)*100e-9
save v(vres) v(dh) v(dl) v(vk) v(vdd) v(xdut.doneh) v(xdut.donel) v(xdut.xdac.gt) v(xdut.p2)
+ v(xdut.xdac.gpb) v(xdut.xdac.gm) v(xdut.xdac.gn)
let attempt = 0
let ran = 0
while attempt lt 2
  if ran eq 0
    if attempt gt 0
      let retries = retries + 1
      reset
    end
    delete all
    alter vlh dc = 0
    alter vll dc = 0
    let esth = 0
    let estl = 0
    let cyc = 0
    let tstop = 150e-6 + cyc*100e-9 + 70e-9
    stop when time ge $&tstop
    if attempt eq 0
      tran 0.1n $&tend 150u 1u uic
    else
      tran 0.1n $&tend 150u 5n uic
    end

* Search
* Each stop is a trial: its comparator must be done, and its decision moves that search's
* level by half the last step, down for a high decision. A stop stays armed until deleted, so
* each trial deletes it before it arms the next.
    let stopped = 1
    while cyc lt npoint
      let tnow = 0
      if length(time) gt 1
        let tnow = time[length(time) - 1]
      end
      if (tnow lt tstop - 1n) or (tnow gt tstop + 20n)
        let stopped = 0
        break
      end
      let last = length(time) - 1
      let j = floor(cyc/2)
      let step = range_mv/2^(j + 1)
      if cyc - 2*floor(cyc/2) lt 0.5
        if v(xdut.doneh)[last] lt v(vdd)[last]/2
          echo "threshold_edge: cmp_n was not done in trial $&j, no figure"
          quit 1
        end
        if v(dh)[last] gt v(vdd)[last]/2
          let esth = esth - step
        else
          let esth = esth + step
        end
        alter vlh dc = $&esth
      else
        if v(xdut.donel)[last] lt v(vdd)[last]/2
          echo "threshold_edge: cmp_p was not done in trial $&j, no figure"
          quit 1
        end
        if v(dl)[last] gt v(vdd)[last]/2
          let estl = estl - step
        else
          let estl = estl + step
        end
        alter vll dc = $&estl
      end
      let cyc = cyc + 1
      delete all
      if cyc lt npoint
        let tstop = 150e-6 + cyc*100e-9 + 70e-9
        stop when time ge $&tstop
      end
      resume
    end
    if stopped eq 1
      if length(time) gt 1
        if time[length(time) - 1] ge tend - 0.1n
          let ran = 1
        end
      end
    end
  end
  let attempt = attempt + 1
end

* No figure unless the run reached its end
if ran eq 0
  echo "threshold_edge: the transient stopped early, no figure"
  quit 1
end
linearize v(vres) v(dh) v(dl) v(vk) v(vdd) v(xdut.doneh) v(xdut.donel) v(xdut.xdac.gt) v(xdut.p2)
+ v(xdut.xdac.gpb) v(xdut.xdac.gm) v(xdut.xdac.gn)

let vdv = v(vdd)[10]
let vh = vdv/2

* Thresholds
* The trials' levels and decisions are read back from the run and the bisection is redone:
* a level or a final state that differs from it by over 0.1 uV stops the deck, and so does a
* state at the end of its range.
let j = 0
let chk_h = 0
let chk_l = 0
while j lt nsearch
  let ih = 2*j*1000 + 400
  let il = (2*j + 1)*1000 + 400
  let dvh = (v(dh)[ih + 300] gt vh)
  let dvl = (v(dl)[il + 300] gt vh)
  let step = range_mv/2^(j + 1)
  let lvh = (v(vk)[ih] - 0.615)*1e3
  let lvl = (v(vk)[il] - 0.465)*1e3
  if max(abs(lvh - chk_h), abs(lvl - chk_l)) gt 1e-4
    echo "threshold_edge: trial $&j ran at another level than its search, no figure"
    quit 1
  end
  let chk_h = chk_h + step*(1 - 2*dvh)
  let chk_l = chk_l + step*(1 - 2*dvl)
  let j = j + 1
end
if max(abs(chk_h - esth), abs(chk_l - estl)) gt 1e-4
  echo "threshold_edge: the search's state differs from its decisions, no figure"
  quit 1
end
if max(abs(esth), abs(estl)) gt range_mv - 2*range_mv/2^nsearch
  echo "threshold_edge: a threshold lies at the end of the search range, no figure"
  quit 1
end
let thr_hi_mv = esth
let thr_lo_mv = estl
let thr_bracket_uv = 2*range_mv/2^nsearch*1e3
print thr_hi_mv thr_lo_mv thr_bracket_uv

* Decisions and residue
* DH and DL must be valid 4 ns after CLK falls: within 0.3 VDD of a rail, with the comparator's
* own DONE high, since a slow comparator still shows the last cycle's level there. The residue
* is held to the ideal of whichever D was decided, since either is right this close.
let errs = vector(8)*0 - 1
let invalid = errs
let k = 1
while k lt 9
  let cyc = npoint + k - 1
  let iend = (cyc + 1)*1000 - 3
  let imid = cyc*1000 + 800
  let idac = cyc*1000 + 540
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

* Overdrive at the threshold points
* The distance from each point's level to the threshold found above, the smaller of its two
* points. A point decided on the wrong side of the found threshold is counted: its overdrive
* is then not known.
let ih1 = (npoint + 4)*1000 + 400
let ih2 = (npoint + 6)*1000 + 400
let il1 = (npoint + 5)*1000 + 400
let il2 = (npoint + 7)*1000 + 400
let thv_hi = 0.615 + esth*1e-3
let thv_lo = 0.465 + estl*1e-3
let overdrive_hi_uv = min(abs(v(vk)[ih1] - thv_hi), abs(v(vk)[ih2] - thv_hi))*1e6
let overdrive_lo_uv = min(abs(v(vk)[il1] - thv_lo), abs(v(vk)[il2] - thv_lo))*1e6
let ic1 = (npoint + 4)*1000 + 800
let ic2 = (npoint + 6)*1000 + 800
let ic3 = (npoint + 5)*1000 + 800
let ic4 = (npoint + 7)*1000 + 800
let edge_side_wrong = (v(dh)[ic1] gt vh) + (v(dh)[ic2] lt vh) + (v(dl)[ic3] gt vh) + (v(dl)[ic4] lt vh)
print overdrive_hi_uv overdrive_lo_uv edge_side_wrong

* Leg timing, completion and fallback grants, printed only
* P2 to the gate of the decided leg at VDD/2, as phasegen_t measures it, and the start of the
* CLK edge to each comparator's DONE at VDD/2.
let edge_tdec_ns = 0
let edge_fallbacks = 0
let edge_done_hi_ns = 0
let edge_done_lo_ns = 0
let k = 1
while k lt 9
  let tk = 150e-6 + (npoint + k - 1)*100e-9
  let ta = tk + 45e-9
  let tb = tk + 99e-9
  let tm = tk + 80e-9
  let gtmax = -1
  let tr2 = -1
  let ton = -1
  let tdoneh = -1
  let tdonel = -1
  let tclk = tk + 50e-9
  meas tran tdoneh when v(xdut.doneh)=$&vh rise=1 td=$&tclk
  meas tran tdonel when v(xdut.donel)=$&vh rise=1 td=$&tclk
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
  if min(min(gtmax + 0.5, min(tr2, ton)), min(tdoneh, tdonel)) lt 0
    echo "threshold_edge: leg timing not read at point $&k, no figure"
    quit 1
  end
  let edge_done_hi_ns = max(edge_done_hi_ns, (tdoneh - tclk)*1e9)
  let edge_done_lo_ns = max(edge_done_lo_ns, (tdonel - tclk)*1e9)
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
print edge_err_max_mv edge_invalid edge_tdec_ns edge_fallbacks edge_done_hi_ns edge_done_lo_ns
let power_up_retries = retries
print power_up_retries
.endc
.end
