bugle-mdac threshold_edge bench (own): inputs within 0.1 mV of each threshold
* Design review DR10. After a dummy cycle, VIN = 0.6149, 0.6151, 0.4649, 0.4651 V and exactly
* 0.615 and 0.465 V. For each: DH and DL must be valid logic levels 4 ns after CLK falls (the
* DAC's connection time), and the residue must lie within 0.55 mV of its ideal for the D that
* was decided (either D is right there: the redundancy covers it). Prints
*   edge_err_max_mv  the largest residue error over these inputs
*   edge_invalid     how many of the 12 decisions were not a valid level (under 0.3 VDD from mid-rail)
.include fixtures/stage.sp
.include ../cells/mdac.sp

Bvk vk 0 V={floor(time/tper) < 2 ? 0.6149 : (floor(time/tper) < 3 ? 0.6151 : (floor(time/tper) < 4 ? 0.4649 : (floor(time/tper) < 5 ? 0.4651 : (floor(time/tper) < 6 ? 0.615 : 0.465))))}

.control
option reltol=1e-5
save v(vres) v(dh) v(dl) v(vk) v(vdd)
tran 0.1n 700n
linearize v(vres) v(dh) v(dl) v(vk) v(vdd)
let vdv = v(vdd)[10]
let vh = vdv/2
let edge_err_max_mv = 0
let edge_invalid = 0
let k = 1
while k lt 7
  let iend = (k + 1)*1000 - 3
  let imid = k*1000 + 800
  let idac = k*1000 + 540
  if abs(v(dh)[idac] - vh) lt 0.3*vdv
    let edge_invalid = edge_invalid + 1
  end
  if abs(v(dl)[idac] - vh) lt 0.3*vdv
    let edge_invalid = edge_invalid + 1
  end
  let vinv = v(vk)[iend]
  let dv = (v(dh)[imid] gt vh) + (v(dl)[imid] gt vh) - 1
  let errv = abs(v(vres)[iend] - (0.54 + 2*(vinv - 0.54) - dv*0.3))*1e3
  echo "point $&k vin $&vinv d $&dv err_mv $&errv"
  if errv gt edge_err_max_mv
    let edge_err_max_mv = errv
  end
  let k = k + 1
end
print edge_err_max_mv edge_invalid
.endc
.end
