switch_ron: on-resistance of each capdac switch over 0.24 ... 0.84 V, and the switch capacitance at SUM and OUT
* The capdac cell as it is, its phase and decision pins held static so that a known pair of
* switches carries a small DC current; the drop across each switch is read at the cell's inner
* nodes BS (Cs bottom plate) and BF (Cf bottom plate). Figures, worst over the range:
*   ron_vin_ohm  VIN -> BS and VIN -> BF (P1), VIN swept 0.24 ... 0.84 V
*   ron_cf_ohm   BF -> OUT (P2), same sweep
*   ron_refp_ohm, ron_cm_ohm, ron_refn_ohm  the DAC legs at their own level (0.84, 0.54, 0.24 V)
*   ron_top_ohm  SUM -> OUT (P1E), at 0.20 ... 0.30 V around VSUM
*   csum_par_ff, cout_par_ff  switch capacitance at SUM (beyond Cs + Cf) and at OUT, all open
* P1 and P2 are both held high in the first runs (never so in the stage): it lets one current
* pass VIN -> BF -> OUT and another VIN -> BS -> leg, and the decoder's EN is static.
* Each test current is set by 20 mV across 2 kohm (about 8 uA, read by an ammeter), never by a
* current source, so that the operating point is found with the switches still opening.
Vdd  vdd  0 {vdd}
Vhi  hi   0 {vdd}
Vlo  lo   0 0
* --- Xdut: VIN, Cf and leg switches; sinks at OUT and at the three leg pins, 20 mV below VIN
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
Xdut vin sum out vrefp vcm vrefn p1 p1b lo hi p2 p2b dh dl vdd 0 capdac
* --- Xtop: P1 state (bottom plates on VIN), OUT held by a source swept around VSUM, SUM fed 20 mV above it.
Vtout tout 0 0.25
Vtsrc tsrc0 0 0.02
Etsrc tsrc tsrc0 tout 0 1
Rtsum tsrc atsum 2k
Vatsum atsum tsum 0
Vtin  tin  0 0.54
Vtrp  trp  0 0.84
Vtrn  trn  0 0.24
Xtop tin tsum tout trp tin trn hi lo hi lo lo hi lo lo vdd 0 capdac
* --- Xc, Xc2: switch capacitance, small-signal at 1 MHz. SUM in P1 with P1E open (bottom plates
*     on VIN), less 8 units of a reference cap_cmim: what is left is switch and dummy capacitance.
*     OUT in the same state (Cf and top switches open): what those switches load OUT with.
Vcsum csum 0 0.25 ac 1
Xc tin csum cout trp tin trn hi lo lo hi lo hi lo lo vdd 0 capdac
Vcout cout 0 0.25
Xc2 tin cs2 cout2 trp tin trn hi lo lo hi lo hi lo lo vdd 0 capdac
Vcs2 cs2 0 0.25
Vco2 cout2 0 0.25 ac 1
Vcref cref 0 0.25 ac 1
XCref cref 0 cap_cmim w=15.76u l=15.76u
.control
set num_threads=1
option rshunt=1e12
* rshunt: without it (and with reltol tighter than 1e-4) the all-static op point of the idle
* decoder returns NaN in PSP; 1e12 ohm on each node moves no Ron figure
* --- VIN switches and the Cf switch (D = 0: the VCM leg carries the Cs-side current)
dc Vvin 0.24 0.84 0.005
let rvs = (v(vin) - v(xdut.bs))/i(vacm)
let rvf = (v(vin) - v(xdut.bf))/i(vaout)
let rcf = (v(xdut.bf) - v(out))/i(vaout)
let wvin = max(vecmax(rvs), vecmax(rvf))
let wcf = vecmax(rcf)
echo "ron_vin_ohm = $&wvin"
echo "ron_cf_ohm = $&wcf"
* --- top-plate switch over 0.20 ... 0.30 V
dc Vtout 0.20 0.30 0.01
let rtop = (v(tsum) - v(tout))/i(vatsum)
let wtop = vecmax(rtop)
echo "ron_top_ohm = $&wtop"
* --- VCM leg at 0.54 V (D = 0: DH = 0, DL = 1)
op
let rcm = (v(xdut.bs) - v(vcm))/i(vacm)
echo "ron_cm_ohm = $&rcm"
let vd = v(vdd)
* --- VREFP leg at 0.84 V (D = +1)
alter Vdh dc=$&vd
alter Vvin dc=0.84
op
let rrp = (v(xdut.bs) - v(vrefp))/i(varp)
echo "ron_refp_ohm = $&rrp"
* --- VREFN leg at 0.24 V (D = -1)
alter Vdh dc=0
alter Vdl dc=0
alter Vvin dc=0.24
op
let rrn = (v(xdut.bs) - v(vrefn))/i(varn)
echo "ron_refn_ohm = $&rrn"
* --- capacitances at 1 MHz
ac lin 1 1meg 1meg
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
