* ------------------------------------------------------------------------------------------
* phasegen_t.sp
* Phases, comparator completion and DAC leg timing
* ------------------------------------------------------------------------------------------

.param tper=100n
.param odh=0 odl=0 seq=0 fb=0
.param vslew=120e6 vrest=0.25

* Clock, references and OUT
Vdd  vdd   0 {vdd}
Vclk clk_s 0 pulse({vdd} 0 50n 100p 100p 49.9n {tper})
Rclk clk_s clk 50
Vrp  rp_s  0 0.84
Rrp  rp_s  vrefp 50
Vcm  cm_s  0 0.54
Rcm  cm_s  vcm 50
Vrn  rn_s  0 0.24
Rrn  rn_s  vrefn 50
Vrlp rlp_s 0 0.84
Rrlp rlp_s vrlp 50
Vrln rln_s 0 0.24
Rrln rln_s vrln 50
Vout out_s 0 0.54
Rout out_s out 100
Rsum sum 0 1e9

* Input levels by cycle
* seq = 0 is one cycle at each threshold plus odh, odl (bisection). seq = 1: 0.54 V, 5 mV either
* side of each threshold, both ends, 0.1 mV either side of each measured threshold, 0.54 V.
* seq = 2: 0.54, 0.84, 0.24, 0.54 V.
Bk   kc  0 V={floor(time/tper)}
Blv  lv  0 V={seq < 0.5 ? 0 : seq > 1.5 ? (v(kc) < 0.5 ? 0.54 : v(kc) < 1.5 ? 0.84 : v(kc) < 2.5 ? 0.24 : 0.54) : (v(kc) < 0.5 ? 0.54 : v(kc) < 1.5 ? 0.620 : v(kc) < 2.5 ? 0.610 : v(kc) < 3.5 ? 0.470 : v(kc) < 4.5 ? 0.460 : v(kc) < 5.5 ? 0.84 : v(kc) < 6.5 ? 0.24 : v(kc) < 7.5 ? 0.6151 + odh : v(kc) < 8.5 ? 0.6149 + odh : v(kc) < 9.5 ? 0.4651 + odl : v(kc) < 10.5 ? 0.4649 + odl : 0.54)}
Blh  lvh 0 V={seq < 0.5 ? 0.615 + odh : v(lv)}
Bll  lvl 0 V={seq < 0.5 ? 0.465 + odl : v(lv)}

* Preceding stage
* Heads for the level in P1, and 0.5 ns after P1 falls back towards 0.25 V at 120 V/us.
Brel rel   0 V={(v(p1) < vdd/2) && (v(clk_s) < vdd/2) ? 1 : 0}
Rrel rel   relrc 1k
Crel relrc 0 0.72p
Btgh tgh   0 V={v(relrc) > 0.5 ? vrest : v(lvh)}
Btgl tgl   0 V={v(relrc) > 0.5 ? vrest : v(lvl)}
Bfh  0 vfh I={1p*max(-vslew, min(vslew, (v(tgh) - v(vfh))/0.1n))}
Bfl  0 vfl I={1p*max(-vslew, min(vslew, (v(tgl) - v(vfl))/0.1n))}
Cfh  vfh   0 1p
Cfl  vfl   0 1p
Bvh  vinh_s 0 V={v(vfh)}
Bvl  vinl_s 0 V={v(vfl)}
Rvh  vinh_s vinh 50
Rvl  vinl_s vinl 50

* Stage
* fb = 1 holds cmp_n's completion low: a comparator that never finishes.
Xpg  clk p1 p1b p1e p1eb p2 p2b strobe vdd 0 phasegen
Xlad vrlp vrln vth_hi vth_lo 0 ladder
Xch  vinh vth_hi strobe p1e strobe dh doneh_c vdd 0 cmp_n
Xcl  vinl vth_lo strobe p1e strobe dl donel vdd 0 cmp_p
Rdh  doneh_c doneh {fb > 0.5 ? 1e12 : 1m}
Rdhg doneh   0     {fb > 0.5 ? 1 : 1e12}
Xdac vinh sum out vrefp vcm vrefn p1 p1b p1e p1eb p2 p2b dh dl doneh donel vdd 0 capdac

* Stage wire loads on the decisions
Cw_dh    dh    0 15f
Cw_dl    dl    0 15f
Cw_doneh doneh 0 8f
Cw_donel donel 0 8f

.control
set num_threads=1
option rshunt=1e12

* Every run starts from 0 V (uic): the operating-point search of this set of blocks fails at some
* corners (DR12). The first cycle settles the logic, the ladder and the hold capacitors.

* Thresholds by bisection, 10 steps over +-10 mV
let lo_h = -0.01
let hi_h = 0.01
let lo_l = -0.01
let hi_l = 0.01
let n = 0
while n < 10
  let mh = (lo_h + hi_h)/2
  let ml = (lo_l + hi_l)/2
  alterparam odh = $&mh
  alterparam odl = $&ml
  reset
  save v(dh) v(dl) v(vdd)
  tran 50p 58n uic
  let last = length(v(dh)) - 1
  if time[last] lt 57.9n
    echo "phasegen_t: a bisection run stopped early, no figure"
    quit 1
  end
  let vh = v(vdd)[last]/2
  if v(dh)[last] gt vh
    let hi_h = mh
  else
    let lo_h = mh
  end
  if v(dl)[last] gt vh
    let hi_l = ml
  else
    let lo_l = ml
  end
  let n = n + 1
end
let thh = (lo_h + hi_h)/2
let thl = (lo_l + hi_l)/2
let thr_hi_mv = thh*1e3
let thr_lo_mv = thl*1e3
echo "thresholds from 0.615 and 0.465 V: $&thr_hi_mv mV, $&thr_lo_mv mV"
if max(abs(thh), abs(thl)) gt 9.9m
  echo "phasegen_t: a threshold lies outside the bisection range, no figure"
  quit 1
end

* Twelve cycles
alterparam odh = $&thh
alterparam odl = $&thl
alterparam seq = 1
reset
save p1 p1e p2 strobe dh dl vdd xdac.gpb xdac.gm xdac.gn
tran 50p 1210n uic
if time[length(time) - 1] lt 1209.9n
  echo "phasegen_t: the twelve-cycle run stopped early, no figure"
  quit 1
end
let vd = v(vdd)[0]
let vh = vd/2
let v1 = 0.1*vd
let v9 = 0.9*vd

* Phases, cycle 1
let t_p1f = -1
let t_p2r = -1
let t_p2f = -1
let t_p1r = -1
let t_p1ef = -1
let t_str = -1
let t_p1f1 = -1
let t_p1f9 = -1
let t_p2r1 = -1
let t_p2r9 = -1
* Each edge is the first after a time in cycle 1, since the power-up from 0 V may add crossings
* in cycle 0.
meas tran t_p1f  when v(p1)=$&vh fall=1 td=145n
meas tran t_p2r  when v(p2)=$&vh rise=1 td=145n
meas tran t_p2f  when v(p2)=$&vh fall=1 td=195n
meas tran t_p1r  when v(p1)=$&vh rise=1 td=195n
meas tran t_p1ef when v(p1e)=$&vh fall=1 td=145n
meas tran t_str  when v(strobe)=$&vh rise=1 td=145n
meas tran t_p1f1 when v(p1)=$&v9 fall=1 td=145n
meas tran t_p1f9 when v(p1)=$&v1 fall=1 td=145n
meas tran t_p2r1 when v(p2)=$&v1 rise=1 td=145n
meas tran t_p2r9 when v(p2)=$&v9 rise=1 td=145n
let t_p1e9 = -1
let t_p1e1 = -1
meas tran t_p1e9 when v(p1e)=$&v9 fall=1 td=145n
meas tran t_p1e1 when v(p1e)=$&v1 fall=1 td=145n
let t_first = min(min(min(t_p1f, t_p2r), min(t_p2f, t_p1r)), min(min(t_p1ef, t_str), min(min(t_p1f1, t_p1f9), min(t_p2r1, t_p2r9))))
let t_first = min(t_first, min(t_p1e9, t_p1e1))
if t_first lt 0
  echo "phasegen_t: a phase edge is missing in cycle 1, no figure"
  quit 1
end
let nonov12_ns = (t_p2r - t_p1f)*1e9
let nonov21_ns = (t_p1r - t_p2f)*1e9
let p1e_lead_ns = (t_p1f - t_p1ef)*1e9
let strobe_lag_ns = (t_str - t_p1ef)*1e9
let p1_edge_ns = (t_p1f9 - t_p1f1)*1e9
let p2_edge_ns = (t_p2r9 - t_p2r1)*1e9
let p1e_edge_ns = (t_p1e1 - t_p1e9)*1e9

* Legs, cycles 1 to 11
* The decided leg is read from DH and DL at the end of P2. Its gate's crossing of VDD/2 gives
* the connection time from P2 and from P1, and its opening before the next P1. Every other
* leg's gate is watched from 5 ns into P1 to the end of P2. Each edge is cleared before it is
* measured, so that a missed one stops the deck instead of repeating the last cycle's.
compose dwant values 1 2 1 1 0 2 0 2 1 1 0 1
let tdec_ns = 0
let tdec_edge_ns = 0
let tconn_ns = 0
let tconn_min_ns = 99
let tbbm_ns = 99
let glitch_mv = 0
let early_legs = 0
let d_wrong = 0
let k = 1
while k < 12
  let tk = k*100e-9
  let ta = tk + 5e-9
  let tb = tk + 45e-9
  let te = tk + 99e-9
  let tn = tk + 100e-9
  let tf1 = -1
  let tr2 = -1
  let tr1 = -1
  let ton = -1
  let toff = -1
  meas tran tf1 when v(p1)=$&vh fall=1 td=$&tb
  meas tran tr2 when v(p2)=$&vh rise=1 td=$&tb
  meas tran tr1 when v(p1)=$&vh rise=1 td=$&te
  meas tran dhe find v(dh) at=$&te
  meas tran dle find v(dl) at=$&te
  meas tran gpmin min v(xdac.gpb) from=$&ta to=$&tn
  meas tran gmmax max v(xdac.gm) from=$&ta to=$&tn
  meas tran gnmax max v(xdac.gn) from=$&ta to=$&tn
  let dk = (dhe gt vh) + (dle gt vh) - 1
  if dk + 1 ne dwant[k]
    let d_wrong = d_wrong + 1
  end
  if dk gt 0.5
    meas tran ton when v(xdac.gpb)=$&vh fall=1 td=$&tb
    meas tran toff when v(xdac.gpb)=$&vh rise=1 td=$&te
    let gx = max(gmmax, gnmax)
  end
  if dk lt -0.5
    meas tran ton when v(xdac.gn)=$&vh rise=1 td=$&tb
    meas tran toff when v(xdac.gn)=$&vh fall=1 td=$&te
    let gx = max(vd - gpmin, gmmax)
  end
  if abs(dk) lt 0.5
    meas tran ton when v(xdac.gm)=$&vh rise=1 td=$&tb
    meas tran toff when v(xdac.gm)=$&vh fall=1 td=$&te
    let gx = max(vd - gpmin, gnmax)
  end
  if ton lt 0
    echo "phasegen_t: no leg closed in cycle $&k, no figure"
    quit 1
  end
  if min(min(tf1, tr2), min(tr1, toff)) lt 0
    echo "phasegen_t: a phase or leg edge is missing in cycle $&k, no figure"
    quit 1
  end
  if gx gt vh
    let early_legs = early_legs + 1
  end
  let glitch_mv = max(glitch_mv, gx*1e3)
  let dp2 = (ton - tr2)*1e9
  let tdec_ns = max(tdec_ns, dp2)
  if k gt 6
    if k lt 11
      let tdec_edge_ns = max(tdec_edge_ns, dp2)
    end
  end
  let dp1 = (ton - tf1)*1e9
  let tconn_ns = max(tconn_ns, dp1)
  let tconn_min_ns = min(tconn_min_ns, dp1)
  let tbbm_ns = min(tbbm_ns, (tr1 - toff)*1e9)
  echo "cycle $&k D $&dk P2 to leg $&dp2 ns, other legs up to $&gx V"
  let k = k + 1
end

echo "nonov12_ns = $&nonov12_ns"
echo "nonov21_ns = $&nonov21_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "strobe_lag_ns = $&strobe_lag_ns"
echo "p1_edge_ns = $&p1_edge_ns"
echo "p2_edge_ns = $&p2_edge_ns"
echo "p1e_edge_ns = $&p1e_edge_ns"
echo "tdec_edge_ns = $&tdec_edge_ns"
echo "tconn_ns = $&tconn_ns"
echo "tconn_min_ns = $&tconn_min_ns"
echo "tbbm_ns = $&tbbm_ns"
echo "glitch_mv = $&glitch_mv"
echo "early_legs = $&early_legs"
echo "d_wrong = $&d_wrong"
set tdec_cycles = "$&tdec_ns"

* Fallback, cmp_n never done
* Only the VCM leg may close, at the fallback delay. That is the decision in this case, so
* its time counts in tdec_ns too.
alterparam seq = 2
alterparam fb = 1
reset
save p2 vdd xdac.gpb xdac.gm xdac.gn
tran 50p 400n uic
if time[length(time) - 1] lt 399.9n
  echo "phasegen_t: the fallback run stopped early, no figure"
  quit 1
end
let vd = v(vdd)[0]
let vh = vd/2
let t_fallback_ns = 0
let fallback_wrong = 0
let k = 1
while k < 4
  let tk = k*100e-9
  let ta = tk + 5e-9
  let tb = tk + 45e-9
  let tn = tk + 100e-9
  let tr2 = -1
  let tfb = -1
  meas tran tr2 when v(p2)=$&vh rise=1 td=$&tb
  meas tran gpmin min v(xdac.gpb) from=$&ta to=$&tn
  meas tran gnmax max v(xdac.gn) from=$&ta to=$&tn
  meas tran gmmax max v(xdac.gm) from=$&ta to=$&tn
  meas tran tfb when v(xdac.gm)=$&vh rise=1 td=$&tb
  if min(tr2, tfb) lt 0
    echo "phasegen_t: fallback left every leg open in cycle $&k, no figure"
    quit 1
  end
  let t_fallback_ns = max(t_fallback_ns, (tfb - tr2)*1e9)
  if max(vd - gpmin, gnmax) gt vh
    let fallback_wrong = fallback_wrong + 1
  end
  let k = k + 1
end
let tdec_ns = max($tdec_cycles, t_fallback_ns)
echo "t_fallback_ns = $&t_fallback_ns"
echo "fallback_wrong = $&fallback_wrong"
echo "tdec_ns = $&tdec_ns"
.endc
.end
