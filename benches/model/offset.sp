bugle-mdac model: offset at zero step
* ------------------------------------------------------------------------------------------
* offset.sp
* Sampling and amplify with no step, decisions driven
* ------------------------------------------------------------------------------------------

.include ../../cells/mdac.sp

* Op-amp, array, phases and bias
* No comparators: D = -1 is driven, and both done lines rise 1.5 ns after CLK falls. With
* VIN = 0.245 V the ideal residue is VSUM, so OUT ends the amplify phase where it started,
* and what is left is the charge of the switches on SUM and the op-amp's reset offset.
Vdd    vdd  0 {vdd}
Ibias  0 ibias 10u
Xbias  ibias vbp vbpc vbo vbnc vdd 0 bias
Xota   vsum sum out vbp vbpc vbo vbnc vdd 0 ota
Xdac   vin sum out vrefp vcm vrefn p1 p1b p1e p1eb p2 p2b dh dl doneh donel vdd 0 capdac
Xpg    clk p1 p1b p1e p1eb p2 p2b stb vdd 0 phasegen
Xw     vin out sum vsum vrefp vcm vrefn 0 0 clk 0 0 dh dl doneh donel vbp vbpc vbo vbnc 0 mdac_wires

* Clock, decisions and sources through 50 ohms
Vclk   clk_s 0 pulse({vdd} 0 50n 100p 100p 49.8n 100n)
Rclk   clk_s clk 50
Vdone  done  0 pulse(0 {vdd} 51.5n 100p 100p 48.3n 100n)
Bdoneh doneh 0 v = v(done)
Bdonel donel 0 v = v(done)
Vdh    dh    0 0
Vdl    dl    0 0
Vrefp  refp_s 0 0.84
Vcm    vcm_s  0 0.54
Vrefn  refn_s 0 0.24
Vin    vin_s  0 0.245
Vsum   vsum_s 0 0.25
Rrefp  refp_s vrefp 50
Rcm    vcm_s  vcm   50
Rrefn  refn_s vrefn 50
Rvin   vin_s  vin   50
Rsum   vsum_s vsum  50

* Next stage's load, closed in P2
Vnsum  nsum 0 0.25
Vnpark npark 0 0.54
Vnph2  nph2  0 pulse(0 {vdd} 51n 100p 100p 48.8n 100n)
Vnph2b nph2b 0 pulse({vdd} 0 51n 100p 100p 48.8n 100n)
XMs2n  out nph2 bp 0 sg13_lv_nmos w=8u l=0.5u ng=4
XMs2p  out nph2b bp vdd sg13_lv_pmos w=16u l=0.5u ng=8
XMs1n  npark nph2b bp 0 sg13_lv_nmos w=4u l=0.5u ng=2
XMs1p  npark nph2 bp vdd sg13_lv_pmos w=8u l=0.5u ng=4
XCa    nsum bp cap_cmim w=31.6u l=31.6u
XCb    nsum bp cap_cmim w=31.6u l=31.6u

.control
option reltol=1e-6
save v(out) v(sum)

* Reset connection, then one sample and amplify
setplot new
tran 10p 100n
let ran = 0
if time[length(time) - 1] ge 99.99n
  let ran = 1
end
if ran eq 0
  echo "model offset: the transient stopped early, no figure"
  quit 1
end
meas tran vres_p1 find v(out) at=49n
meas tran vres_end find v(out) at=99.7n
print vres_p1 vres_end
.endc
.end
