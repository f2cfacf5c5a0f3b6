* ------------------------------------------------------------------------------------------
* ota.sp
* Three-stage cascade-zero op-amp
* ------------------------------------------------------------------------------------------
.subckt ota INP INN OUT VBP VBPC VBO VBNC VDD VSS

* Stage 1
XMt   S   VBP VDD VDD sg13_lv_pmos w=200u l=1u ng=20     ; 215 uA
XM1   D1  INP S   S   sg13_lv_pmos w=135u l=0.5u ng=15   ; bulk on S: lower |VT| at 1.08 V
XM2   A   INN S   S   sg13_lv_pmos w=135u l=0.5u ng=15
XMm1  D1  D1  VSS VSS sg13_lv_nmos w=24u l=1u ng=3
XMm2  A   D1  VSS VSS sg13_lv_nmos w=24u l=1u ng=3

* Stage 2.1, compensation branch
* Both branches are copies: N then sits at B, and r21 = r22, so the zero meets p2 when
* Cc1 = A3 Cc2.
XM21  C21 A    VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2    ; L = 0.5 um keeps A's pole above the reset-phase crossover
XMc21 N   VBNC C21 VSS sg13_lv_nmos w=32u l=0.5u ng=4    ; short: C21's pole far above the reset-phase crossover
XMp21 P21 VBP  VDD VDD sg13_lv_pmos w=72u l=1u ng=8
XMq21 N   VBPC P21 VDD sg13_lv_pmos w=72u l=0.5u ng=8
* Cc1 = 19.1 pF, about A3 Cc2: the doublet bench's balance over the corners and the swing.
* Top plates on A.
XCc1a A   N   cap_cmim w=65u l=65u
XCc1b A   N   cap_cmim w=65u l=65u
XCc1c A   N   cap_cmim w=65u l=65u

* Stage 2.2, gain branch
XM22  C22 A    VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2
XMc22 B   VBNC C22 VSS sg13_lv_nmos w=32u l=0.5u ng=4
XMp22 P22 VBP  VDD VDD sg13_lv_pmos w=72u l=1u ng=8
XMq22 B   VBPC P22 VDD sg13_lv_pmos w=72u l=0.5u ng=8

* N keeper
* A slow loop holds N at B against branch 2.1's DC mismatch. Its current enters at C21, below
* the cascode, so N keeps the cascode's resistance. Ce returns to the replica diode XR, so E
* starts at XMx's operating level at power-up.
XMet  SE  VBP VDD VDD sg13_lv_pmos w=0.15u l=60u      ; 4 nA: keeper crossover under the 20 kHz doublet
XMe1  E1  N   SE  SE  sg13_lv_pmos w=0.5u l=2u
XMe2  E   B   SE  SE  sg13_lv_pmos w=0.5u l=2u
XMel1 E1  E1  VSS VSS sg13_lv_nmos w=0.15u l=10u
XMel2 E   E1  VSS VSS sg13_lv_nmos w=0.15u l=10u
XCe   E   XR  cap_cmim w=50u l=50u
XMpk  C21 VBP VDD VDD sg13_lv_pmos w=6u l=1u          ; 6 uA: covers 3 sigma of the branches' mismatch
XMx   C21 E   VSS VSS sg13_lv_nmos w=3u l=6u
XMpr  XR  VBP VDD VDD sg13_lv_pmos w=3u l=1u
XMxr  XR  XR  VSS VSS sg13_lv_nmos w=1.5u l=6u        ; XMx's current density at half its W/L

* Stage 3
* Both devices at minimum length: A3 near 8 and flat over the swing, so Cc1 stays small.
XM3   OUT B   VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
XMp3  OUT VBO VDD VDD sg13_lv_pmos w=72u l=0.13u ng=8
XRf   B   R   VSS rppd w=1u l=3.2u                     ; 0.89 kohm, its zero near the reset crossover
XCc2  R   OUT cap_cmim w=35u l=35u                     ; 1.84 pF
.ends ota
