bugle-mdac doublet bench
* ------------------------------------------------------------------------------------------
* doublet.sp
* Amplify-phase loop gain, 10 Hz to 2 GHz
* ------------------------------------------------------------------------------------------

.include ../cells/mdac.sp

* Op-amp and array in P2
* The loop is cut between the op-amp's output (oa) and OUT by a double injection: Vpr in
* series, Ipr in shunt, one AC run each.
Vdd    vdd  0 {vdd}
Ibias  0 ibias 10u
Xbias  ibias vbp vbpc vbo vbnc vdd 0 bias
Xota   vsum sum oa vbp vbpc vbo vbnc vdd 0 ota
Vpr    out oa dc 0 ac 1
Ipr    0 out dc 0 ac 0
Xdac   vin sum out vrefp vcm vrefn p1 p1b p1e p1eb p2 p2b dh dl doneh donel vdd 0 capdac
Xw     vin out sum vsum vrefp vcm vrefn 0 0 0 0 0 dh dl doneh donel vbp vbpc vbo vbnc 0 mdac_wires

* P2 held, both comparators done
Vp1    p1    0 0
Vp1b   p1b   0 {vdd}
Vp1e   p1e   0 0
Vp1eb  p1eb  0 {vdd}
Vp2    p2    0 {vdd}
Vp2b   p2b   0 0
Vdoneh doneh 0 {vdd}
Vdonel donel 0 {vdd}
Vdhs   dhs   0 0
Vdls   dls   0 0
Bdh    dh    0 v = v(dhs)*v(vdd)
Bdl    dl    0 v = v(dls)*v(vdd)

* References, VIN and VSUM
Vrefp  refp_s 0 0.84
Vcm    vcm_s  0 0.54
Vrefn  refn_s 0 0.24
Vin    vin_s  0 0.54
Vsum   vsum_s 0 0.25
Rrefp  refp_s vrefp 50
Rcm    vcm_s  vcm   50
Rrefn  refn_s vrefn 50
Rvin   vin_s  vin   50
Rsum   vsum_s vsum  50

* DC servo on OUT
* SUM has no other DC path in P2. The choke passes no signal above a millihertz.
Vtgt   tgt 0 0.54
Bsrv   srv 0 v = 0.25 + max(-0.2, min(0.2, v(out) - v(tgt)))
Lsrv   srv sum 1T

* Next stage's load, its switch closed
Vnsum  nsum 0 0.25
XMs2n  out vdd bp 0 sg13_lv_nmos w=8u l=0.5u ng=4
XMs2p  out 0 bp vdd sg13_lv_pmos w=16u l=0.5u ng=8
XCa    nsum bp cap_cmim w=31.6u l=31.6u
XCb    nsum bp cap_cmim w=31.6u l=31.6u

.control
set wr_singlescale
compose vt_list values 0.24 0.39 0.54 0.69 0.84
compose dh_list values 0    0    0    1    1
compose dl_list values 0    0    1    1    1
let k = 0
while k < length(vt_list)

* OUT at 0.24, 0.39, 0.54, 0.69, 0.84 V with D = -1, -1, 0, +1, +1
  let vt_k = vt_list[k]
  let dh_k = dh_list[k]
  let dl_k = dl_list[k]
  alter vtgt dc = $&vt_k
  alter vdhs dc = $&dh_k
  alter vdls dc = $&dl_k

* OUT held at its level
  setplot new
  op
  let held = 0
  if length(v(out)) eq 1
    let vout_k = v(out)
    if abs(vout_k - vt_k) lt 5m
      let held = 1
    end
  end
  if held eq 0
    echo "doublet: OUT not held at $&vt_k V, no figure"
    quit 1
  end
  set level = $&k
  let held_{$level} = vout_k
  print held_{$level}

* Voltage injection
* Each run starts from a fresh plot, so a failed run leaves no frequency vector behind.
  alter vpr acmag = 1
  alter ipr acmag = 0
  setplot new
  ac dec 50 10 2G
  let ran = 0
  if real(frequency[length(frequency) - 1]) ge 1.98e9
    let ran = 1
  end
  if ran eq 0
    echo "doublet: AC run at $&vt_k V failed, no figure"
    quit 1
  end
  let tv = -v(oa)/v(out)
  set pv = $curplot

* Current injection
  alter vpr acmag = 0
  alter ipr acmag = 1
  setplot new
  ac dec 50 10 2G
  let ran = 0
  if real(frequency[length(frequency) - 1]) ge 1.98e9
    let ran = 1
  end
  if ran eq 0
    echo "doublet: AC run at $&vt_k V failed, no figure"
    quit 1
  end

* Loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
  let ix = -i(vpr)
  let ti = -ix/(ix + 1)
  let tvv = {$pv}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata doublet_t{$level}.txt t_re t_im
  let k = k + 1
end

* Levels written
* Each level's file holds frequency, Re T and Im T. The script fits them and prints the figures,
* each level's slow terms scaled by its own step from VSUM.
let loop_levels = k
print loop_levels
.endc
.end
