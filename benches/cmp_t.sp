bugle-mdac cmp_t bench
* ------------------------------------------------------------------------------------------
* cmp_t.sp
* Comparator thresholds, delay and validity on the ladder
* ------------------------------------------------------------------------------------------

.param tper=100n
.param odh=0 odl=0
.param vslew=120e6 vrest=0.25
.param seq=0
.param thr_only=0
.csparam thr_only={thr_only}

* Supply, clock, phases and ladder
* CLK is high for the first 50 ns of each 100 ns cycle (P1) and falls at 50 ns, through 50 ohms
* with 100 ps edges as in the stage. STROBE and the track phases come from the phase generator,
* wired as in the stage. NMOS Mtl is the capdac's top-plate switch on P1E. The phase generator
* has its own supply, so that i(vdd) is the comparators' and the ladder's.
Vdd    vdd    0 {vdd}
Vddp   vddp   0 {vdd}
Vclk   clk_s  0 pulse({vdd} 0 50n 100p 100p 49.9n {tper})
Rclk   clk_s  clk 50
Cw_clk clk    0 10f
Xpg    clk p1 p1b p1e p1eb p2 p2b stb vddp 0 phasegen
Vsum   vsum   0 0.25
XMtl   vsum p1e vsum 0 sg13_lv_nmos w=6u l=0.13u ng=2
Cw_p1e p1e    0 2f

Vrlp   rlp_s  0 0.84
Vrln   rln_s  0 0.24
Rrlp   rlp_s  vrlp 50
Rrln   rln_s  vrln 50
Xlad   vrlp vrln vth_hi vth_lo 0 ladder

* Input levels by cycle
* seq = 0 is the bisection (threshold + overdrive). seq = 1: dummy, +5 mV, -5 mV, +0.1 mV,
* -0.1 mV about the measured thresholds, then 0.84 and 0.24 V.
Bk    kc   0 V={floor(time/tper)}
Blh   lvh  0 V={seq < 0.5 ? 0.615 + odh : (v(kc) < 0.5 ? 0.565 + odh : v(kc) < 1.5 ? 0.620 + odh : v(kc) < 2.5 ? 0.610 + odh : v(kc) < 3.5 ? 0.6151 + odh : v(kc) < 4.5 ? 0.6149 + odh : v(kc) < 5.5 ? 0.84 : 0.24)}
Bll   lvl  0 V={seq < 0.5 ? 0.465 + odl : (v(kc) < 0.5 ? 0.415 + odl : v(kc) < 1.5 ? 0.470 + odl : v(kc) < 2.5 ? 0.460 + odl : v(kc) < 3.5 ? 0.4651 + odl : v(kc) < 4.5 ? 0.4649 + odl : v(kc) < 5.5 ? 0.84 : 0.24)}

* Preceding stage
* Heads for the level in P1 from 0.25 V at 120 V/us, and 0.5 ns after P1 falls back towards
* 0.25 V, as the stage fixture does.
Brel  rel    0 V={(v(p1) < vdd/2) && (v(clk_s) < vdd/2) ? 1 : 0}
Rrel  rel    relrc 1k
Crel  relrc  0 0.72p
Btgh  tgh    0 V={v(relrc) > 0.5 ? vrest : v(lvh)}
Btgl  tgl    0 V={v(relrc) > 0.5 ? vrest : v(lvl)}
Bfh   0 vfh  I={1p*max(-vslew, min(vslew, (v(tgh) - v(vfh))/0.1n))}
Bfl   0 vfl  I={1p*max(-vslew, min(vslew, (v(tgl) - v(vfl))/0.1n))}
Cfh   vfh    0 1p
Cfl   vfl    0 1p
Bvh   vinh_s 0 V={v(vfh)}
Bvl   vinl_s 0 V={v(vfl)}
Rvh   vinh_s vinh 50
Rvl   vinl_s vinl 50

* Comparators
Xch   vinh vth_hi stb p1e stb qh doneh vdd 0 cmp_n
Xcl   vinl vth_lo stb p1e stb ql donel vdd 0 cmp_p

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
  tran 20p 58n
  let last = length(v(qh)) - 1
  if time[last] lt 57.9n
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
save v(qh) v(ql) v(doneh) v(donel) v(vdd) v(vth_hi) v(vth_lo) v(stb) v(p1e) i(vdd)
tran 10p 700n
if time[length(time) - 1] lt 699.9n
  echo "cmp_t: the seven-cycle run stopped early, no figure"
  quit 1
end
linearize v(qh) v(ql) v(doneh) v(donel) v(vdd) v(vth_hi) v(vth_lo) v(stb) v(p1e) i(vdd)
let vddv = v(vdd)[100]
let vh = vddv/2

* Decision delay at 5 mV
* From STROBE at VDD/2 to DONE at VDD/2 in cycles 1 and 2. The output latch is cleared in P1,
* so Q moves only on a high decision, and DONE rises on either. clk_strobe_ns is the phase
* generator's delay from the start of the CLK edge.
let tdh = vector(2)*0 + 99
let tdl = tdh
let tstb = tdh
let k = 1
while k < 3
  let tk = k*100e-9 + 45e-9
  let ts = -1
  let th = -1
  let tl = -1
  meas tran ts when v(stb)=$&vh rise=1 td=$&tk
  if ts gt 0
    meas tran th when v(doneh)=$&vh rise=1 td=$&ts
    meas tran tl when v(donel)=$&vh rise=1 td=$&ts
  end
  if min(ts, min(th, tl)) gt 0
    let tstb[k - 1] = (ts - k*100e-9 - 50e-9)*1e9
    let tdh[k - 1] = (th - ts)*1e9
    let tdl[k - 1] = (tl - ts)*1e9
  end
  let k = k + 1
end
if max(vecmax(tdh), vecmax(tdl)) gt 5
  echo "cmp_t: a comparator did not switch within 5 ns of the strobe, no figure"
  quit 1
end
let tdec_hi_ns = vecmax(tdh)
let tdec_lo_ns = vecmax(tdl)
let clk_strobe_ns = vecmax(tstb)
let tdh1 = tdh[0]
let tdh2 = tdh[1]
let tdl1 = tdl[0]
let tdl2 = tdl[1]
echo "cmp_n delay +5 mV $&tdh1 ns, -5 mV $&tdh2 ns; cmp_p delay +5 mV $&tdl1 ns, -5 mV $&tdl2 ns"

* Valid levels 4 ns after CLK falls
* Below 10 % or above 90 % of VDD 4 ns after the CLK source starts to fall, as threshold_edge
* reads the stage, with DONE high: a cleared latch reads low before it has decided.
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
* Errors just before CLK falls in cycle 2, then each cycle's largest disturbance and its
* settling to 0.1 mV. tap_settle_ns counts from the inputs' arrival, since the pair couples
* their 120 V/us slew onto the taps; tap_settle_trk_ns counts from TRK (P1E) rising.
let ih = 2*10000 + 4960
let vth_hi_err_mv = abs(v(vth_hi)[ih] - 0.615)*1e3
let vth_lo_err_mv = abs(v(vth_lo)[ih] - 0.465)*1e3
compose levh values 0.565 0.620 0.610 0.6151 0.6149 0.84 0.24
compose levl values 0.415 0.470 0.460 0.4651 0.4649 0.84 0.24
let trk_rise = -1
meas tran trk_rise when v(p1e)=$&vh rise=1 td=95n
if trk_rise lt 0
  echo "cmp_t: TRK did not rise in cycle 1, no figure"
  quit 1
end
let trk_rise_ns = (trk_rise - 100e-9)*1e9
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
      let ts = (j - i0)*0.01 - trk_rise_ns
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
print tdec_hi_ns tdec_lo_ns clk_strobe_ns q_invalid q_wrong vth_hi_err_mv vth_lo_err_mv tap_kick_mv tap_settle_ns tap_settle_trk_ns icmp_ua
.endc
.end
