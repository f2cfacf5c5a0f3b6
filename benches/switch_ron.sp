bugle-mdac switch_ron bench
* ------------------------------------------------------------------------------------------
* switch_ron.sp
* On-resistance and capacitance of the capdac switches
* ------------------------------------------------------------------------------------------

* P1 and P2 are held high together in Xdut, which never happens in the stage: one current then
* passes VIN -> BF -> OUT and another VIN -> BS -> leg. Each test current is set by 20 mV across
* 2 kohm (about 8 uA), never by a current source, so that the operating point is found with the
* switches still opening. The drops are read at the cell's inner nodes BS and BF.

* Supply and logic levels
Vdd  vdd  0 {vdd}
Vhi  hi   0 {vdd}
Vlo  lo   0 0

* VIN, Cf and leg switches, sinks 20 mV below VIN
Vvin vin  0 0.54
Vp1  p1   0 {vdd}
Vp1b p1b  0 0
Vp2  p2   0 {vdd}
Vp2b p2b  0 0
Vdh  dh   0 0
Vdl  dl   0 {vdd}
Vsnk snk0 0 -0.02
Esnk snk snk0 vin 0 1
Rout out   aout 2k
Vaout aout snk 0
Rrp  vrefp arp  2k
Varp arp snk 0
Rcm  vcm   acm  2k
Vacm acm snk 0
Rrn  vrefn arn  2k
Varn arn snk 0
Rsum sum 0 1e12
Xdut vin sum out vrefp vcm vrefn p1 p1b lo hi p2 p2b dh dl hi hi vdd 0 capdac

* Top-plate switch
* P1 state. OUT is held by a source swept around VSUM, and SUM is fed 20 mV above it.
Vtout tout 0 0.25
Vtsrc tsrc0 0 0.02
Etsrc tsrc tsrc0 tout 0 1
Rtsum tsrc atsum 2k
Vatsum atsum tsum 0
Vtin  tin  0 0.54
Vtrp  trp  0 0.84
Vtrn  trn  0 0.24
Xtop tin tsum tout trp tin trn hi lo hi lo lo hi lo lo lo lo vdd 0 capdac

* Switch capacitance at 1 MHz
* P1 with P1E open. SUM less 8 reference units is switch and dummy capacitance, and OUT sees
* the open Cf and top-plate switches.
Vcsum csum 0 0.25 ac 1
Xc tin csum cout trp tin trn hi lo lo hi lo hi lo lo lo lo vdd 0 capdac
Vcout cout 0 0.25
Xc2 tin cs2 cout2 trp tin trn hi lo lo hi lo hi lo lo lo lo vdd 0 capdac
Vcs2 cs2 0 0.25
Vco2 cout2 0 0.25 ac 1
Vcref cref 0 0.25 ac 1
XCref cref 0 cap_cmim w=15.76u l=15.76u

.control
set num_threads=1
* Without rshunt (and with reltol under 1e-4) the idle decoder's static operating point
* returns NaN in PSP. 1e12 ohm on each node moves no Ron figure.
option rshunt=1e12

* VIN switches and the Cf switch
* D = 0, so the VCM leg carries the Cs-side current. Each analysis starts from a fresh plot,
* so a failed one leaves no vector behind.
setplot new
dc Vvin 0.24 0.84 0.005
let ran = 0
if length(v(vin)) ge 121
  let ran = 1
end
if ran eq 0
  echo "switch_ron: VIN sweep stopped early, no figure"
  quit 1
end
let rvs = (v(vin) - v(xdut.bs))/i(vacm)
let rvf = (v(vin) - v(xdut.bf))/i(vaout)
let rcf = (v(xdut.bf) - v(out))/i(vaout)
let wvin = max(vecmax(rvs), vecmax(rvf))
let wcf = vecmax(rcf)
echo "ron_vin_ohm = $&wvin"
echo "ron_cf_ohm = $&wcf"

* Top-plate switch, 0.20 to 0.30 V
setplot new
dc Vtout 0.20 0.30 0.01
let ran = 0
if length(v(tout)) ge 11
  let ran = 1
end
if ran eq 0
  echo "switch_ron: top-plate sweep stopped early, no figure"
  quit 1
end
let rtop = (v(tsum) - v(tout))/i(vatsum)
let wtop = vecmax(rtop)
echo "ron_top_ohm = $&wtop"

* VCM leg at 0.54 V, D = 0
setplot new
op
let ran = 0
if length(v(vin)) eq 1
  let ran = 1
end
if ran eq 0
  echo "switch_ron: no operating point, no figure"
  quit 1
end
let rcm = (v(xdut.bs) - v(vcm))/i(vacm)
echo "ron_cm_ohm = $&rcm"
let vd = v(vdd)

* VREFP leg at 0.84 V, D = +1
alter Vdh dc=$&vd
alter Vvin dc=0.84
setplot new
op
let ran = 0
if length(v(vin)) eq 1
  let ran = 1
end
if ran eq 0
  echo "switch_ron: no operating point, no figure"
  quit 1
end
let rrp = (v(xdut.bs) - v(vrefp))/i(varp)
echo "ron_refp_ohm = $&rrp"

* VREFN leg at 0.24 V, D = -1
alter Vdh dc=0
alter Vdl dc=0
alter Vvin dc=0.24
setplot new
op
let ran = 0
if length(v(vin)) eq 1
  let ran = 1
end
if ran eq 0
  echo "switch_ron: no operating point, no figure"
  quit 1
end
let rrn = (v(xdut.bs) - v(vrefn))/i(varn)
echo "ron_refn_ohm = $&rrn"

* Capacitances
setplot new
ac lin 1 1meg 1meg
let ran = 0
if length(frequency) eq 1
  let ran = 1
end
if ran eq 0
  echo "switch_ron: AC run failed, no figure"
  quit 1
end
let csum = -imag(i(vcsum))/(2*pi*1e6)
let cref = -imag(i(vcref))/(2*pi*1e6)
let cpar = (csum - 8*cref)*1e15
let ccs = 4*cref*1e15
let cout = -imag(i(vco2))/(2*pi*1e6)*1e15
echo "cs_ff = $&ccs"
echo "csum_par_ff = $&cpar"
echo "cout_par_ff = $&cout"
.endc
.end
