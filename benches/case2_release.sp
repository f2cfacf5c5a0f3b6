bugle-mdac case2_release bench (own): deciding on a VIN that a preceding stage releases
* Second review, case 2. The phase generator, driven by CLK through 50 ohms, drives two cmp_n:
*   Xheld: as in the stage (TRK = P1E, TRKB = P1EB): it decides on VIN held from P1E falling;
*   Xlive: TRK tied on, so it tracks VIN all the time and decides on the live VIN, as the plan's
*          comparator did (shown for the record; not judged).
* INN is a 0.675 V source: the upper threshold with the 60 mV the limit allows. VIN sits 1 mV
* above it (0.676 V) or 1 mV below (0.674 V) by cycle, and 0.5 ns after P1 falls it slews towards
* 0.25 V at 60 V/us, as a preceding stage does once its amplify phase has ended. Q read 20 ns
* into P2. Prints:
*   wrong_held   cycles (of 4) in which the stage's comparator decided wrong   (judged: 0)
*   wrong_live   the same for the comparator that decides on the live VIN   (the plan's fault)

Vdd   vdd   0 {vdd}
Vclk  clk_s 0 pulse({vdd} 0 50n 100p 100p 49.8n 100n)
Rclk  clk_s clk 50
Xpg   clk p1 p1b p1e p1eb p2 p2b strobe vdd 0 phasegen
Vinn  inn   0 0.675
* the cycle's level: 0.675 V + od, - od, + od, - od; released 0.5 ns after P1 falls (0.72 ns x ln 2)
.param od=1m
Bk    vk    0 V={floor(time/100n) - 2*floor(time/200n) < 0.5 ? 0.675 + od : 0.675 - od}
Brel  rel   0 V={(v(p1) < vdd/2) && (v(clk_s) < vdd/2) ? 1 : 0}
Rrel  rel   relrc 1k
Crel  relrc 0 0.72p
Btgt  tgt   0 V={v(relrc) > 0.5 ? 0.25 : v(vk)}
Bfol  0 vfol I={1p*max(-60e6, min(60e6, (v(tgt) - v(vfol))/0.1n))}
Cfol  vfol  0 1p
Bvin  vin_s 0 V={v(vfol)}
Rvin  vin_s vin 50
Xheld vin inn strobe p1e p1eb qh vdd 0 cmp_n
Xlive vin inn strobe vdd 0 ql vdd 0 cmp_n

.control
save v(qh) v(ql) v(vdd)
tran 0.05n 400n
linearize v(qh) v(ql) v(vdd)
let vh = v(vdd)[10]/2
let wrong_held = 0
let wrong_live = 0
let k = 0
while k lt 4
  let ix = k*2000 + 1400
  let want = 1 - (k - 2*floor(k/2))
  if (v(qh)[ix] gt vh) ne want
    let wrong_held = wrong_held + 1
  end
  if (v(ql)[ix] gt vh) ne want
    let wrong_live = wrong_live + 1
  end
  let k = k + 1
end
print wrong_held wrong_live
.endc
.end
