* opamp_ol: open-loop gain, unity-gain frequency and static transfer of the op-amp (ota + bias)
* INP at VSUM = 0.25 V carries the AC drive; a DC servo (behavioural source through a 1 TH choke,
* INN grounded for AC by 1 F) holds OUT at the level of vtgt. Load: the stage's P2 load, 3.9 pF.
* Figures: dc_gain_db (OUT = VCM = 0.54 V), fu_mhz, vd_span_uv = max |Vd(OUT) - Vd(OUT = 0.25 V)|
* over OUT = 0.24 ... 0.84 V, with Vd = V(INP) - V(INN); and, for the note, ph_fu_deg (open-loop
* phase at fu), f_p1_khz (-3 dB of the open-loop gain), idd_ua (ota + bias at the op point).
Vdd   vdd 0 {vdd}
Ibias 0 ibias 10u
Xbias ibias vbp vbnc vdd 0 bias
Xota  inp inn out vbp vbnc vdd 0 ota
Vinp  inp 0 dc 0.25 ac 1
Vtgt  tgt 0 dc 0.54
Bsrv  srv 0 v = 0.25 + v(out) - v(tgt)
Lsrv  srv inn 1T
Cinn  inn 0 1
CL    out 0 3.9p

.control
op
let idd_ua = -i(vdd)*1e6
let vout_op = v(out)
print idd_ua vout_op
ac dec 40 0.1 2G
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
dc vtgt 0.24 0.84 0.005
let vd = v(inp) - v(inn)
meas dc vd25 find vd when v(out)=0.25
let dvd = abs(vd - vd25)*1e6
meas dc vd_span_uv max dvd
meas dc out_lo min v(out)
meas dc out_hi max v(out)
print vd_span_uv out_lo out_hi
.endc
.end
