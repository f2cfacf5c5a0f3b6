bugle-mdac cmp_t bench
* ------------------------------------------------------------------------------------------
* cmp_t.sp
* Comparator thresholds, delay and validity on the ladder
* ------------------------------------------------------------------------------------------

.param tper=100n
.param odh=0 odl=0
.param vslew=120e6 vrest=0.25 trel=0.5n
.param seq=0
.param thr_only=0
.csparam thr_only={thr_only}

* Supply, ladder and phases
* TRK (P1E) is high from 0.5 to 49.6 ns of each 100 ns cycle, and STROBE rises at 50 ns.
Vdd    vdd    0 {vdd}
Vrlp   rlp_s  0 0.84
Vrln   rln_s  0 0.24
Rrlp   rlp_s  vrlp 50
Rrln   rln_s  vrln 50
Xlad   vrlp vrln vth_hi vth_lo 0 ladder

Vstb   stb    0 pulse(0 {vdd} 49.95n 100p 100p 49.9n {tper})
Vtrk   trk    0 pulse(0 {vdd} 0.45n 100p 100p 49.05n {tper})
Vtrkb  trkb   0 pulse({vdd} 0 0.45n 100p 100p 49.05n {tper})

* Input levels by cycle
* seq = 0 is the bisection (threshold + overdrive). seq = 1: dummy, +5 mV, -5 mV, +0.1 mV,
* -0.1 mV about the measured thresholds, then 0.84 and 0.24 V.
Bk    kc   0 V={floor(time/tper)}
Btc   tcyc 0 V={(time - tper*floor(time/tper))*1e9}
Blh   lvh  0 V={seq < 0.5 ? 0.615 + odh : (v(kc) < 0.5 ? 0.565 + odh : v(kc) < 1.5 ? 0.620 + odh : v(kc) < 2.5 ? 0.610 + odh : v(kc) < 3.5 ? 0.6151 + odh : v(kc) < 4.5 ? 0.6149 + odh : v(kc) < 5.5 ? 0.84 : 0.24)}
Bll   lvl  0 V={seq < 0.5 ? 0.465 + odl : (v(kc) < 0.5 ? 0.415 + odl : v(kc) < 1.5 ? 0.470 + odl : v(kc) < 2.5 ? 0.460 + odl : v(kc) < 3.5 ? 0.4651 + odl : v(kc) < 4.5 ? 0.4649 + odl : v(kc) < 5.5 ? 0.84 : 0.24)}

* Preceding stage
* Slews from 0.25 V at 120 V/us in P1, and back 0.5 ns after the strobe edge.
Bvh   vinh_s 0 V={vrest + (v(lvh) - vrest)*(v(tcyc) < 50 + trel*1e9 ? min(1, vslew*1e-9*v(tcyc)/max(1e-6, abs(v(lvh) - vrest))) : 1 - min(1, vslew*1e-9*(v(tcyc) - 50 - trel*1e9)/max(1e-6, abs(v(lvh) - vrest))))}
Bvl   vinl_s 0 V={vrest + (v(lvl) - vrest)*(v(tcyc) < 50 + trel*1e9 ? min(1, vslew*1e-9*v(tcyc)/max(1e-6, abs(v(lvl) - vrest))) : 1 - min(1, vslew*1e-9*(v(tcyc) - 50 - trel*1e9)/max(1e-6, abs(v(lvl) - vrest))))}
Rvh   vinh_s vinh 50
Rvl   vinl_s vinl 50

* Comparators
Xch   vinh vth_hi stb trk trkb qh doneh vdd 0 cmp_n
Xcl   vinl vth_lo stb trk trkb ql donel vdd 0 cmp_p

.control
set num_threads=1
let vddv = 0

* Thresholds by bisection, 14 steps over +-80 mV
let lo_h = -0.08
let hi_h = 0.08
let lo_l = -0.08
let hi_l = 0.08
let n = 0
while n < 14
  let mh = (lo_h + hi_h)/2
  let ml = (lo_l + hi_l)/2
  alterparam odh = $&mh
  alterparam odl = $&ml
  reset
  save v(qh) v(ql) v(vdd)
  tran 20p 56n
  let last = length(v(qh)) - 1
  if time[last] lt 55.9n
    echo "cmp_t: a bisection run stopped early, no figure"
    quit 1
  end
  let vh = v(vdd)[last]/2
  if v(qh)[last] gt vh
    let hi_h = mh
  else
    let lo_h = mh
  end
  if v(ql)[last] gt vh
    let hi_l = ml
  else
    let lo_l = ml
  end
  let n = n + 1
end
let thh = (lo_h + hi_h)/2
let thl = (lo_l + hi_l)/2
let thr_hi_err_mv = thh*1e3
let thr_lo_err_mv = thl*1e3
if max(abs(thh), abs(thl)) gt 79m
  echo "cmp_t: a threshold lies outside the bisection range, no figure"
  quit 1
end
print thr_hi_err_mv thr_lo_err_mv

* Thresholds alone
* The model bench sets thr_only: it needs the thresholds and nothing after them.
if thr_only > 0.5
  quit 0
end


* Seven cycles about the measured thresholds
set thhv = $&thh
set thlv = $&thl
alterparam odh = $&thh
alterparam odl = $&thl
alterparam seq = 1
reset
save v(qh) v(ql) v(doneh) v(donel) v(vdd) v(vth_hi) v(vth_lo) v(stb) v(trk) i(vdd)
tran 10p 700n
if time[length(time) - 1] lt 699.9n
  echo "cmp_t: the seven-cycle run stopped early, no figure"
  quit 1
end
linearize v(qh) v(ql) v(doneh) v(donel) v(vdd) v(vth_hi) v(vth_lo) v(stb) v(trk) i(vdd)
let vddv = v(vdd)[100]
let vh = vddv/2

* Decision delay at 5 mV
* STROBE edge to DONE at VDD/2 in cycles 1 and 2, searched over 5 ns. The output latch is
* cleared in P1, so Q moves only on a high decision, and DONE rises on either.
let tdh1 = 99
let tdh2 = 99
let tdl1 = 99
let tdl2 = 99
let k = 1
while k < 3
  let i0 = k*10000 + 5000
  let i1 = i0 + 500
  let j = i0
  let th = 99
  let tl = 99
  while j < i1
    if th > 98
      if (v(doneh)[j] - vh)*(v(doneh)[j+1] - vh) <= 0
        let th = (j - i0)*0.01
      end
    end
    if tl > 98
      if (v(donel)[j] - vh)*(v(donel)[j+1] - vh) <= 0
        let tl = (j - i0)*0.01
      end
    end
    let j = j + 1
  end
  if k = 1
    let tdh1 = th
    let tdl1 = tl
  else
    let tdh2 = th
    let tdl2 = tl
  end
  let k = k + 1
end
if max(max(tdh1, tdh2), max(tdl1, tdl2)) gt 98
  echo "cmp_t: a comparator did not switch within 5 ns of the strobe, no figure"
  quit 1
end
let tdec_hi_ns = max(tdh1, tdh2)
let tdec_lo_ns = max(tdl1, tdl2)
echo "cmp_n delay +5 mV $&tdh1 ns, -5 mV $&tdh2 ns; cmp_p delay +5 mV $&tdl1 ns, -5 mV $&tdl2 ns"

* Valid levels 4 ns after P1 falls
* Below 10 % or above 90 % of VDD at the strobe edge + 4 ns, with DONE high: a cleared latch
* reads low before it has decided.
let q_invalid = 0
let k = 0
while k < 7
  let i4 = k*10000 + 5400
  let qhv = v(qh)[i4]/vddv
  let qlv = v(ql)[i4]/vddv
  echo "cycle $&k Q(cmp_n)/VDD $&qhv Q(cmp_p)/VDD $&qlv"
  if v(doneh)[i4] < vh
    let qhv = 0.5
  end
  if v(donel)[i4] < vh
    let qlv = 0.5
  end
  if qhv > 0.1
    if qhv < 0.9
      let q_invalid = q_invalid + 1
    end
  end
  if qlv > 0.1
    if qlv < 0.9
      let q_invalid = q_invalid + 1
    end
  end
  let k = k + 1
end

* Wrong decisions
compose wantv values 0 1 0 1 0 1 0
let q_wrong = 0
let k = 0
while k < 7
  let i4 = k*10000 + 5400
  let want = wantv[k]
  let gh = v(qh)[i4] gt vh
  let gl = v(ql)[i4] gt vh
  let q_wrong = q_wrong + abs(gh - want) + abs(gl - want)
  let k = k + 1
end

* Taps
* Errors at TRK falling in cycle 2, then each cycle's largest disturbance and its settling to
* 0.1 mV. tap_settle_ns counts from the inputs' arrival, since the pair couples their 120 V/us
* slew onto the taps; tap_settle_trk_ns counts from TRK rising.
let ih = 2*10000 + 4960
let vth_hi_err_mv = abs(v(vth_hi)[ih] - 0.615)*1e3
let vth_lo_err_mv = abs(v(vth_lo)[ih] - 0.465)*1e3
compose levh values 0.565 0.620 0.610 0.6151 0.6149 0.84 0.24
compose levl values 0.415 0.470 0.460 0.4651 0.4649 0.84 0.24
let tap_kick_mv = 0
let tap_settle_ns = 0
let tap_settle_trk_ns = 0
let k = 1
while k < 7
  let i0 = k*10000
  let iend = i0 + 4960
  let fh = v(vth_hi)[iend]
  let fl = v(vth_lo)[iend]
  let lh = levh[k]
  let ll = levl[k]
  if k < 5
    let lh = lh + $thhv
    let ll = ll + $thlv
  end
  let tarr = abs(lh - 0.25)/0.12
  let tal = abs(ll - 0.25)/0.12
  if tal > tarr
    let tarr = tal
  end
  if tarr < 0.5
    let tarr = 0.5
  end
  let j = i0
  while j < iend
    let dh = abs(v(vth_hi)[j] - fh)*1e3
    let dl = abs(v(vth_lo)[j] - fl)*1e3
    let d = max(dh, dl)
    if d > tap_kick_mv
      let tap_kick_mv = d
    end
    if d > 0.1
      let ts = (j - i0)*0.01 - tarr
      if ts > tap_settle_ns
        let tap_settle_ns = ts
      end
      let ts = (j - i0)*0.01 - 0.5
      if ts > tap_settle_trk_ns
        let tap_settle_trk_ns = ts
      end
    end
    let j = j + 10
  end
  let k = k + 1
end

* Supply current, cycles 1 to 6
let icmp_ua = -mean(i(vdd)[10000,69999])*1e6
print tdec_hi_ns tdec_lo_ns q_invalid q_wrong vth_hi_err_mv vth_lo_err_mv tap_kick_mv tap_settle_ns tap_settle_trk_ns icmp_ua
.endc
.end
