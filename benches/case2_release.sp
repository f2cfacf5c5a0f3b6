bugle-mdac case2_release bench
* ------------------------------------------------------------------------------------------
* case2_release.sp
* Deciding on a VIN released right after P1
* ------------------------------------------------------------------------------------------

* Xheld decides on VIN held from P1E falling, as in the stage. Xlive tracks VIN all the time
* and decides on the live VIN, as the first plan's comparator did; it is printed, not judged.
* INN sits at 0.675 V, the upper threshold plus the 60 mV that its limit allows, and VIN 1 mV
* either side by cycle. Q is read 20 ns into P2.

* Clock and phases
Vdd   vdd   0 {vdd}
Vclk  clk_s 0 pulse({vdd} 0 50n 100p 100p 49.8n 100n)
Rclk  clk_s clk 50
Xpg   clk p1 p1b p1e p1eb p2 p2b strobe vdd 0 phasegen

* Preceding stage
* Released 0.5 ns after P1 falls (0.72 ns x ln 2), then slewing to 0.25 V at 60 V/us.
.param od=1m
Vinn  inn   0 0.675
Bk    vk    0 V={floor(time/100n) - 2*floor(time/200n) < 0.5 ? 0.675 + od : 0.675 - od}
Brel  rel   0 V={(v(p1) < vdd/2) && (v(clk_s) < vdd/2) ? 1 : 0}
Rrel  rel   relrc 1k
Crel  relrc 0 0.72p
Btgt  tgt   0 V={v(relrc) > 0.5 ? 0.25 : v(vk)}
Bfol  0 vfol I={1p*max(-60e6, min(60e6, (v(tgt) - v(vfol))/0.1n))}
Cfol  vfol  0 1p
Bvin  vin_s 0 V={v(vfol)}
Rvin  vin_s vin 50

* Comparators
Xheld vin inn strobe p1e strobe qh doneh vdd 0 cmp_n
Xlive vin inn strobe vdd 0    ql donel vdd 0 cmp_n

.control
save v(qh) v(ql) v(vdd)

* The run starts from 0 V (uic): the operating point of these blocks fails at ss, -40 C, 1.32 V
* (DR12). The comparators track for 49 ns before their first decision.
tran 0.05n 400n uic

* No figure unless the run reached its end
let ran = 0
if time[length(time) - 1] ge 399.9n
  let ran = 1
end
if ran eq 0
  echo "case2_release: the transient stopped before 400 ns, no figure"
  quit 1
end

* Wrong decisions in four cycles
linearize v(qh) v(ql) v(vdd)
let vh = v(vdd)[10]/2
let held = vector(4)*0 - 1
let live = held
let k = 0
while k lt 4
  let ix = k*2000 + 1400
  let want = 1 - (k - 2*floor(k/2))
  let held[k] = (v(qh)[ix] gt vh) ne want
  let live[k] = (v(ql)[ix] gt vh) ne want
  let k = k + 1
end
if ((vecmin(held) ge 0) and (vecmin(live) ge 0)) eq 0
  echo "case2_release: a cycle was not evaluated, no figure"
  quit 1
end
let wrong_held = mean(held)*4
let wrong_live = mean(live)*4
print wrong_held wrong_live
.endc
.end
