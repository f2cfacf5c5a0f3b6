phasegen_t: phase timing of phasegen driving the capdac, and the capdac decoder's timing
* CLK as the stage bench gives it (0 ... VDD, 100 ps edges, 50 ohm; high = P1), the phases loading
* the real capdac, the comparators' clock inputs as small capacitors. DH and DL emulate latched
* comparators that decide 3 ns after P1 falls: cycle 0 D = 0, 1 D = +1, 2 D = -1, 3 D = 0.
* Figures (50 % crossings; cycle 1 or 2):
*   nonov12_ns   P1 falls -> P2 rises      nonov21_ns   P2 falls -> P1 rises     (0.5 ... 2 ns)
*   p1e_lead_ns  P1E falls -> P1 falls (>= 0.3 ns); strobe_lag_ns P1E falls -> STROBE rises (> 0)
*   p1_edge_ns, p2_edge_ns  10-90 % fall of P1, rise of P2 (< 0.2 ns)
*   tconn_ns     P1 falls -> the selected DAC leg's gate turns on (latest of D = +1, -1, 0):
*                must exceed the comparators' 3 ns; tdec_ns the same from P2 rising
*   tbbm_ns      a leg's gate is off -> P1 rises (earliest of the three: > 0, break before make)
*   glitch_mv    the largest excursion of an unselected leg's gate towards on, cycles 1 ... 3
Vdd  vdd 0 {vdd}
Vclk clk_s 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
Rclk clk_s clk 50
Xpg clk p1 p1b p1e p1eb p2 p2b strobe vdd 0 phasegen
* two comparators' STROBE, TRK and TRKB inputs (cmp_n, cmp_p drafts): about 40, 10, 15 fF
Cst strobe 0 40f
Ctr p1e 0 10f
Ctrb p1eb 0 15f
* decisions, 3 ns after each P1 fall (50, 150, 250, 350 ns), 100 ps edges
Vdh dh 0 pwl(0 0 153n 0 153.1n {vdd} 253n {vdd} 253.1n 0)
Vdl dl 0 pwl(0 {vdd} 253n {vdd} 253.1n 0 353n 0 353.1n {vdd})
* the capdac with its analog pins on sources through 50 ohm, OUT as an op-amp would hold it
Vin vin_s 0 0.54
Rin vin_s vin 50
Vrp rp_s 0 0.84
Rrp rp_s vrefp 50
Vcm cm_s 0 0.54
Rcm cm_s vcm 50
Vrn rn_s 0 0.24
Rrn rn_s vrefn 50
Vout out_s 0 0.54
Rout out_s out 100
Rsum sum 0 1e9
Xdac vin sum out vrefp vcm vrefn p1 p1b p1e p1eb p2 p2b dh dl vdd 0 capdac
.control
set num_threads=1
* rshunt: at -40 C the op point of the idle decoder returns NaN in PSP without it (1e12 ohm)
option rshunt=1e12
save p1 p1b p1e p1eb p2 p2b strobe vdd xdac.gpb xdac.gn xdac.gm
tran 10p 420n
let vd = v(vdd)[0]
let vh = vd/2
let v1 = 0.1*vd
let v9 = 0.9*vd
meas tran t_p1f  when v(p1)=vh fall=2
meas tran t_p2r  when v(p2)=vh rise=2
meas tran t_p2f  when v(p2)=vh fall=2
meas tran t_p1r  when v(p1)=vh rise=2
meas tran t_p1ef when v(p1e)=vh fall=2
meas tran t_str  when v(strobe)=vh rise=2
meas tran t_p1f1 when v(p1)=v9 fall=2
meas tran t_p1f9 when v(p1)=v1 fall=2
meas tran t_p2r1 when v(p2)=v1 rise=2
meas tran t_p2r9 when v(p2)=v9 rise=2
* decoder: cycle 1 (P2 150 ... 200 ns) D = +1, cycle 2 D = -1, cycle 3 D = 0
meas tran t_p1f_c2 when v(p1)=vh fall=3
meas tran t_p1f_c3 when v(p1)=vh fall=4
meas tran t_p2r_c2 when v(p2)=vh rise=3
meas tran t_p2r_c3 when v(p2)=vh rise=4
meas tran t_p2f_c2 when v(p2)=vh fall=3
meas tran t_p2f_c3 when v(p2)=vh fall=4
meas tran t_p1r_c3 when v(p1)=vh rise=3
meas tran t_p1r_c4 when v(p1)=vh rise=4
meas tran t_gp_on  when v(xdac.gpb)=vh fall=1
meas tran t_gp_off when v(xdac.gpb)=vh rise=1
meas tran t_gn_on  when v(xdac.gn)=vh rise=1
meas tran t_gn_off when v(xdac.gn)=vh fall=1
meas tran t_gm_on  when v(xdac.gm)=vh rise=2
meas tran t_gm_off when v(xdac.gm)=vh fall=2
* off-gate excursions in each P2 (from 5 ns before it): GN, GM in cycle 1; GPB, GM in 2; GPB, GN in 3
meas tran gn1 max v(xdac.gn)  from=145n to=199n
meas tran gm1 max v(xdac.gm)  from=145n to=199n
meas tran gp2 min v(xdac.gpb) from=245n to=299n
meas tran gm2 max v(xdac.gm)  from=245n to=299n
meas tran gp3 min v(xdac.gpb) from=345n to=399n
meas tran gn3 max v(xdac.gn)  from=345n to=399n
if t_p1f > 0 & t_p2r > 0 & t_p2f > 0 & t_p1r > 0 & t_p1ef > 0 & t_str > 0 & t_gp_on > 0 & t_gn_on > 0 & t_gm_on > 0 & t_gp_off > 0 & t_gn_off > 0 & t_gm_off > 0 & t_p1f_c3 > 0 & t_p1r_c4 > 0 & t_p2r9 > 0 & t_p1f9 > 0
  let nonov12 = (t_p2r - t_p1f)*1e9
  let nonov21 = (t_p1r - t_p2f)*1e9
  let lead = (t_p1f - t_p1ef)*1e9
  let slag = (t_str - t_p1ef)*1e9
  let e1 = (t_p1f9 - t_p1f1)*1e9
  let e2 = (t_p2r9 - t_p2r1)*1e9
  let cp = t_gp_on - t_p1f
  let cn = t_gn_on - t_p1f_c2
  let cm = t_gm_on - t_p1f_c3
  let tconn = max(cp, max(cn, cm))*1e9
  let tconnmin = min(cp, min(cn, cm))*1e9
  let dp = t_gp_on - t_p2r
  let dn = t_gn_on - t_p2r_c2
  let dm = t_gm_on - t_p2r_c3
  let tdec = max(dp, max(dn, dm))*1e9
  let bp = t_p1r - t_gp_off
  let bn = t_p1r_c3 - t_gn_off
  let bm = t_p1r_c4 - t_gm_off
  let tbbm = min(bp, min(bn, bm))*1e9
  let gl = max(max(gn1, gm1), max(max(vd - gp2, gm2), max(vd - gp3, gn3)))*1e3
  echo "nonov12_ns = $&nonov12"
  echo "nonov21_ns = $&nonov21"
  echo "p1e_lead_ns = $&lead"
  echo "strobe_lag_ns = $&slag"
  echo "p1_edge_ns = $&e1"
  echo "p2_edge_ns = $&e2"
  echo "tconn_ns = $&tconn"
  echo "tconn_min_ns = $&tconnmin"
  echo "tdec_ns = $&tdec"
  echo "tbbm_ns = $&tbbm"
  echo "glitch_mv = $&gl"
else
  echo "phasegen_t: a timing measure failed; no figures"
end
.endc
.end
