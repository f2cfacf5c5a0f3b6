bugle-mdac opamp_ol bench
* ------------------------------------------------------------------------------------------
* opamp_ol.sp
* Op-amp open-loop gain and static transfer
* ------------------------------------------------------------------------------------------

* Op-amp and bias, P2 load
Vdd   vdd 0 {vdd}
Ibias 0 ibias 10u
Xbias ibias vbp vbpc vbo vbnc vdd 0 bias
Xota  inp inn out vbp vbpc vbo vbnc vdd 0 ota
CL    out 0 3.9p

* Drive and DC servo
* INP carries the AC drive. The servo holds OUT at vtgt through a 1 TH choke, with INN
* grounded for AC by 1 F.
Vinp  inp 0 dc 0.25 ac 1
Vtgt  tgt 0 dc 0.54
Bsrv  srv 0 v = 0.25 + v(out) - v(tgt)
Lsrv  srv inn 1T
Cinn  inn 0 1

.control

* Operating point, OUT at VCM
* Each analysis starts from a fresh plot, so a failed one leaves no vector behind.
setplot new
op
let ran = 0
if length(v(out)) eq 1
  let ran = 1
end
if ran eq 0
  echo "opamp_ol: no operating point, no figure"
  quit 1
end
let idd_ua = -i(vdd)*1e6
let vout_op = v(out)
print idd_ua vout_op

* Open-loop response
setplot new
ac dec 40 0.1 2G
let ran = 0
if real(frequency[length(frequency) - 1]) ge 1.98e9
  let ran = 1
end
if ran eq 0
  echo "opamp_ol: AC run failed, no figure"
  quit 1
end
let gdb = vdb(out)
let gph = 180/pi*cph(v(out))
meas ac dc_gain_db find gdb at=0.1
let g3 = dc_gain_db - 3
meas ac f_p1 when gdb=g3 fall=1
meas ac fu when gdb=0 fall=1
meas ac ph_fu_deg find gph at=fu
let f_p1_khz = f_p1/1e3
let fu_mhz = fu/1e6
print dc_gain_db fu_mhz ph_fu_deg f_p1_khz

* Vd(OUT) - Vd(OUT = 0.25 V) over 0.24 to 0.84 V
setplot new
dc vtgt 0.24 0.84 0.005
let ran = 0
if length(v(out)) ge 121
  let ran = 1
end
if ran eq 0
  echo "opamp_ol: DC sweep stopped early, no figure"
  quit 1
end
let vd = v(inp) - v(inn)
let vout = v(out)
set wr_singlescale
wrdata opamp_vd.txt vout vd
meas dc vd25 find vd when v(out)=0.25
let dvd = abs(vd - vd25)*1e6
meas dc vd_span_uv max dvd
meas dc out_lo min v(out)
meas dc out_hi max v(out)
print vd_span_uv out_lo out_hi
.endc
.end
