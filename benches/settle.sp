bugle-mdac settle bench
* ------------------------------------------------------------------------------------------
* settle.sp
* Amplify phase held 40 us, largest step
* ------------------------------------------------------------------------------------------

.include fixtures/stage.sp
.include ../cells/mdac.sp
.param t0=150u
.param tper=40050n

* VIN = 0.84 V, D = +1: OUT steps from 0.25 to 0.84 V
Bvk vk 0 V=0.84

.control
let retries = 0
save v(vres)

* Power-up, then the held cycle
* From 0 V with supply and bias ramped, the step capped at 1 us and a stopped power-up run
* again at 5 ns, as in the residue bench (DR12).
option reltol=1e-5
tran 0.1n 190.05u 150u 1u uic
let ok = 0
if time[length(time) - 1] ge 190.0499u
  let ok = 1
end
if ok eq 0
  let retries = retries + 1
  reset
  tran 0.1n 190.05u 150u 5n uic
end

* No figure unless the run reached its end
let ran = 0
if time[length(time) - 1] ge 190.0499u
  let ran = 1
end
if ran eq 0
  echo "settle: the transient stopped before 40050 ns, no figure"
  quit 1
end

* Tail after the sampling instant
* 99.7 ns is where the residue bench samples (48 ns into P2). Note that both figures still hold
* 2 us of the leakage drift below, and the part of the doublet's slow term left at 2 us.
meas tran v48 find v(vres) at=150.0997u
meas tran v2u find v(vres) at=152.0497u
let settle_tail_mv = abs(v48 - v2u)*1e3
let settle_err_2us_mv = abs(v2u - 0.84)*1e3
print settle_tail_mv settle_err_2us_mv

* Leakage drift
* VRES falls linearly as leakage charges the floating SUM. The slope is taken from 30 to 40 us,
* where the doublet's slow term (about 7 to 8 us) has fallen under 2 % of the drift, as the mean
* of each half of that window.
meas tran vlate1 avg v(vres) from=180.05u to=185.05u
meas tran vlate2 avg v(vres) from=185.05u to=190.05u
let drift_mv_per_us = (vlate2 - vlate1)*1e3/5
let drift_phase_mv = abs(drift_mv_per_us)*0.048
print drift_mv_per_us drift_phase_mv
let power_up_retries = retries
print power_up_retries

* Step for the datasheet
* The first 100 ns of the amplify phase at the simulator's own time points, written last
* because cutout makes its copy the current plot.
let cut-tstart = 150.05u
let cut-tstop = 150.15u
cutout v(vres)
wrdata settle_step.txt v(vres)
.endc
.end
