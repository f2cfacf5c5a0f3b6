bugle-mdac model: noise of the sampling connection
* ------------------------------------------------------------------------------------------
* noise_p1.sp
* Op-amp and switch noise in the sampling connection
* ------------------------------------------------------------------------------------------

.include ../../cells/mdac.sp

* Op-amp, array and bias in P1
Vdd    vdd  0 {vdd}
Ibias  0 ibias 10u
Xbias  ibias vbp vbpc vbo vbnc vdd 0 bias
Xota   vsum sum out vbp vbpc vbo vbnc vdd 0 ota
Xdac   vin sum out vrefp vcm vrefn p1 p1b p1e p1eb p2 p2b dh dl doneh donel vdd 0 capdac
Xw     vin out sum vsum vrefp vcm vrefn 0 0 0 0 0 dh dl doneh donel vbp vbpc vbo vbnc 0 mdac_wires

Vp1    p1    0 {vdd}
Vp1b   p1b   0 0
Vp1e   p1e   0 {vdd}
Vp1eb  p1eb  0 0
Vp2    p2    0 0
Vp2b   p2b   0 {vdd}
Vdoneh doneh 0 0
Vdonel donel 0 0
Vdh    dh    0 0
Vdl    dl    0 {vdd}

* Sources through 50 ohms
Vrefp  refp_s 0 0.84
Vcm    vcm_s  0 0.54
Vrefn  refn_s 0 0.24
Vin    vin_s  0 dc 0.54 ac 1
Vsum   vsum_s 0 0.25
Rrefp  refp_s vrefp 50
Rcm    vcm_s  vcm   50
Rrefn  refn_s vrefn 50
Rvin   vin_s  vin   50
Rsum   vsum_s vsum  50

* Next stage's load, closed in P2
Vnsum  nsum 0 0.25
XMs2n  out p2 bp 0 sg13_lv_nmos w=8u l=0.5u ng=4
XMs2p  out p2b bp vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMs1n  vcm p1 bp 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMs1p  vcm p1b bp vdd sg13_lv_pmos w=8u l=0.5u ng=4
XCa    nsum bp cap_cmim w=31.6u l=31.6u
XCb    nsum bp cap_cmim w=31.6u l=31.6u

.control
* The charge held on Cs and Cf is set by SUM - BS
* ngspice takes a name that is not in the netlist for a new, unconnected node and reads zero
* there, so the run stops unless both nodes have an operating point.
set plus = sum
set minus = xdac.bs
op
let found = 0
if length(v($plus)) eq 1
  if length(v($minus)) eq 1
    let found = 1
  end
end
if found eq 0
  echo "model noise: node $plus or $minus of the sampling run is not in the netlist, no figure"
  quit 1
end

* Each device's share is kept (one summary point), and the raw file holds them all. ngspice's
* own integrated totals are wrong for the kit's compiled models, so the script integrates the
* densities itself.
setplot new
noise v($plus, $minus) vin dec 20 100 20G 1
let ran = 0
if length(onoise_total) eq 1
  let ran = 1
end
if ran eq 0
  echo "model noise: the sampling run failed, no figure"
  quit 1
end
print ran
setplot previous
set filetype=binary
write noise_p1.raw
.endc
.end
