bugle-mdac model: op-amp static transfer
* ------------------------------------------------------------------------------------------
* opamp.sp
* Vd(OUT) of the op-amp over the output swing
* ------------------------------------------------------------------------------------------

* Op-amp and bias, P2 load
Vdd   vdd 0 {vdd}
Ibias 0 ibias 10u
Xbias ibias vbp vbpc vbo vbnc vdd 0 bias
Xota  inp inn out vbp vbpc vbo vbnc vdd 0 ota
CL    out 0 3.9p

* DC servo on OUT
Vinp  inp 0 0.25
Vtgt  tgt 0 dc 0.54
Bsrv  srv 0 v = 0.25 + v(out) - v(tgt)
Lsrv  srv inn 1T
Cinn  inn 0 1

.control
set wr_singlescale
option reltol=1e-6

* Vd over 0.23 to 0.85 V
setplot new
dc vtgt 0.23 0.85 0.01
let ran = 0
if length(v(out)) ge 63
  let ran = 1
end
if ran eq 0
  echo "model opamp: DC sweep stopped early, no figure"
  quit 1
end
let vd = v(inp) - v(inn)
let vout = v(out)
wrdata opamp_vd.txt vout vd
let opamp_points = length(vd)
print opamp_points
.endc
.end
