bugle-mdac supply bench
* ------------------------------------------------------------------------------------------
* supply.sp
* Average VDD current of the stage at 10 MS/s
* ------------------------------------------------------------------------------------------

.include fixtures/stage.sp
.include ../cells/mdac.sp
.param t0=150u

* A dummy cycle, then VIN = 0.30, 0.54 and 0.80 V (D = -1, 0, +1)
* The bench's own sources and the next stage's switches have supplies of their own.
Bvk vk 0 V={floor((time - t0)/tper) < 2 ? 0.30 : (floor((time - t0)/tper) < 3 ? 0.54 : 0.80)}

.control
let retries = 0
save i(vdd)
save i(vrlp) i(vrln)

* Power-up, then four cycles
* From 0 V with supply and bias ramped, the step capped at 1 us and a stopped power-up run
* again at 5 ns, as in the residue bench (DR12).
tran 0.1n 150.4u 150u 1u uic
let ok = 0
if time[length(time) - 1] ge 150.3999u
  let ok = 1
end
if ok eq 0
  let retries = retries + 1
  reset
  tran 0.1n 150.4u 150u 5n uic
end

* No figure unless the run reached its end
let ran = 0
if time[length(time) - 1] ge 150.3999u
  let ran = 1
end
if ran eq 0
  echo "supply: the transient stopped before 400 ns, no figure"
  quit 1
end

* Three whole cycles
meas tran iavg avg i(vdd) from=150.1u to=150.4u
let idd_ma = abs(iavg)*1e3
print idd_ma

* Ladder feeds over the same cycles
* Current into the stage at each pin: VRLP feeds the ladder and VRLN takes it back.
meas tran irlp avg i(vrlp) from=150.1u to=150.4u
meas tran irln avg i(vrln) from=150.1u to=150.4u
let irlp_ua = -irlp*1e6
let irln_ua = -irln*1e6
print irlp_ua irln_ua

let power_up_retries = retries
print power_up_retries
.endc
.end
