bugle-mdac startup bench
* ------------------------------------------------------------------------------------------
* startup.sp
* Op-amp power-up in its reset connection
* ------------------------------------------------------------------------------------------

* Supply, bias and references
* Every source starts at 0 V and ramps with the supply, so that no node is charged at t = 0.
Vdd   vdd    0 pwl(0 0 10u {vdd})
Ibias 0      ibias pwl(0 0 10u 10u)
Vsum  vsum_s 0 pwl(0 0 10u 0.25)
Rsum  vsum_s vsum 50
Vin   vin_s  0 pwl(0 0 10u 0.54)
Rvin  vin_s  vin 50

* Op-amp in P1
* OUT is tied to INN as the closed top-plate switch ties it to SUM, and Cs + Cf hang from it
* to the bottom plates on VIN.
Xbias ibias vbp vbpc vbo vbnc vdd 0 bias
Xota  vsum out out vbp vbpc vbo vbnc vdd 0 ota
XCs   out vin cap_cmim w=31.6u l=31.6u
XCf   out vin cap_cmim w=31.6u l=31.6u

.control
set num_threads=1
save v(out) v(xota.n) v(xota.b) v(xota.e)

* Power-up from 0 V
* The step is capped at 1 us: nothing switches, and the limit is 1000 us. A 20 ns cap moves
* the figures by under 0.1 us (tt, ss_hot, ff_hot).
tran 50n 1500u 0 1u uic
let ran = 0
if time[length(time) - 1] ge 1499.9u
  let ran = 1
end
if ran eq 0
  echo "startup: the transient stopped before 1500 us, no figure"
  quit 1
end

* Final levels
* OUT must sit near VSUM and N near B, so a NaN or a dead op-amp prints nothing.
linearize v(out) v(xota.n) v(xota.b) v(xota.e)
let last = length(time) - 1
let nb = v(xota.n) - v(xota.b)
let out_end_v = v(out)[last]
let nb_end_mv = nb[last]*1e3
let e_end_v = v(xota.e)[last]
let plausible = (abs(out_end_v - 0.25) lt 0.02) and (abs(nb_end_mv) lt 200)
if plausible eq 0
  echo "startup: no static state at the end (OUT $&out_end_v V, N - B $&nb_end_mv mV), no figure"
  quit 1
end

* Last time out of band
* OUT within 1 mV, N - B within 10 mV and E within 1 mV of their final levels.
let out_off = abs(v(out) - out_end_v) gt 1m
let nb_off = abs(nb - nb[last]) gt 10m
let e_off = abs(v(xota.e) - e_end_v) gt 1m
let t_out_us = (vecmax(out_off*time) + 50n)*1e6
let t_keeper_us = (vecmax(((nb_off + e_off) gt 0)*time) + 50n)*1e6
let t_ready_us = max(t_keeper_us, t_out_us)

* Settled for the last 300 us of the run, or no figure
if t_ready_us gt 1200
  echo "startup: not settled 300 us before the end of the run, no figure"
  quit 1
end

* Keeper preset
* E at the end of the ramp against its final level.
let i_ramp = 200
let e_preset_mv = (v(xota.e)[i_ramp] - e_end_v)*1e3
print t_ready_us t_keeper_us t_out_us out_end_v nb_end_mv e_preset_mv
.endc
.end
