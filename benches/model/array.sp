bugle-mdac model: capacitor array
* ------------------------------------------------------------------------------------------
* array.sp
* Cs, Cf and SUM's total capacitance in the amplify phase
* ------------------------------------------------------------------------------------------

.include ../../cells/mdac.sp

* Array in P2, D = +1
* SUM is held at VSUM and OUT at VCM by sources; a 1 V drive on one side at a time gives that
* side's capacitance from the current into SUM's source, at 100 kHz, where the switches'
* resistance moves it by under 1e-8.
Vdd    vdd  0 {vdd}
Xdac   vin sum out vrefp vcm vrefn p1 p1b p1e p1eb p2 p2b dh dl doneh donel vdd 0 capdac
Xw     vin out sum vsum vrefp vcm vrefn 0 0 0 0 0 dh dl doneh donel 0 0 0 0 0 mdac_wires

Vp1    p1    0 0
Vp1b   p1b   0 {vdd}
Vp1e   p1e   0 0
Vp1eb  p1eb  0 {vdd}
Vp2    p2    0 {vdd}
Vp2b   p2b   0 0
Vdoneh doneh 0 {vdd}
Vdonel donel 0 {vdd}
Vdh    dh    0 {vdd}
Vdl    dl    0 {vdd}

Vrefp  refp_s 0 dc 0.84 ac 0
Vcm    vcm_s  0 0.54
Vrefn  refn_s 0 0.24
Vin    vin_s  0 0.54
Rrefp  refp_s vrefp 50
Rcm    vcm_s  vcm   50
Rrefn  refn_s vrefn 50
Rvin   vin_s  vin   50
Vsumx  sum    0 dc 0.25 ac 0
Voutx  out    0 dc 0.54 ac 0

.control

* Cs: drive on VREFP
alter vrefp acmag = 1
setplot new
ac lin 1 100k 100k
let ran = 0
if length(frequency) eq 1
  let ran = 1
end
if ran eq 0
  echo "model array: AC run failed, no figure"
  quit 1
end
let cs_ff = abs(i(vsumx))/(2*pi*100k)*1e15
print cs_ff

* Cf: drive on OUT
alter vrefp acmag = 0
alter voutx acmag = 1
setplot new
ac lin 1 100k 100k
let ran = 0
if length(frequency) eq 1
  let ran = 1
end
if ran eq 0
  echo "model array: AC run failed, no figure"
  quit 1
end
let cf_ff = abs(i(vsumx))/(2*pi*100k)*1e15
print cf_ff

* SUM's total: drive on SUM itself
alter voutx acmag = 0
alter vsumx acmag = 1
setplot new
ac lin 1 100k 100k
let ran = 0
if length(frequency) eq 1
  let ran = 1
end
if ran eq 0
  echo "model array: AC run failed, no figure"
  quit 1
end
let csum_ff = abs(i(vsumx))/(2*pi*100k)*1e15
print csum_ff
.endc
.end
