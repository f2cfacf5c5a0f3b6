* ota: three-stage cascade-zero op-amp of bugle-mdac (single-ended, 1.08 ... 1.32 V).
* INP non-inverting (VSUM, 0.25 V), INN inverting (SUM), OUT (VRES). VBP, VBNC from cells/bias.sp.
*
* Stage 1  PMOS pair (INP into the mirror diode, INN into A), NMOS mirror: output A (non-inverting).
* Stage 2  two NMOS branches gated by A, each with a cascode at VBNC and a PMOS load at VBP:
*          2.1 (compensation) output N, a replica of 2.2, so N sits at B's level at every corner;
*              Cc1 from A to N. A slow local loop (XMet ... XMx) removes 2.1's random mismatch.
*          2.2 (gain) output B, drives stage 3.
* Stage 3  NMOS common source, PMOS source: OUT. Rf (rppd) + Cc2 from B to OUT.
*
* Hand numbers (tt op point): gm1 = 1.23 mS, gm21 = gm22 = 0.95 mS, gm3 = 4.85 mS,
*   r1 = 18 kohm, r21 ~ 190 kohm, r22 ~ 220 kohm, A3 = gm3 r3 ~ 17, Cc1 = 46 pF, Cc2 = 1.25 pF,
*   CL ~ 4.2 pF (3 pF next stage + the feedback network + switches).
*   fu    = (gm22/gm21) gm1 / (2 pi Cc2)          ~ 155 MHz (130 MHz simulated on 3.9 pF)
*   Ceq   = Cc2 gm21/gm22                         = 1.25 pF (gm1/(2 pi fu) = 1.5 pF simulated)
*   p1    = 1 / (2 pi r1 Cc1 gm21 r21)            ~ 1.1 kHz (A, Miller on Cc1 across 2.1)
*   z_C1  = 1 / (2 pi r21 Cc1)                    ~ 18 kHz
*   p2    = 1 / (2 pi r22 A3 Cc2)                 ~ 35 kHz
*   The hand rule z_C1 = p2 (r21 Cc1 = r22 A3 Cc2) gives Cc1 = 21 pF, which left a 0.4 mV slow tail
*   in the stage; Cc1 = 46 pF was set on the stage's settle and residue benches at tt. Fitted at tt
*   (docs/opamp.md): p1 1.6 kHz, doublet 24 kHz (zeros) / 32 kHz (poles), both complex through the
*   N-keeper loop, a second doublet near 5.4 MHz, the rest above 390 MHz.
*   p3    = gm3 / (2 pi CL)                       ~ 180 MHz, cancelled by Rf's zero:
*   Rf    = (1 + CL/Cc2) / gm3                    ~ 0.9 kohm
* Currents (tt): tail 160 + 2.1 90 + 2.2 78 + stage 3 430 = 0.76 mA (0.75 mA simulated).
.subckt ota INP INN OUT VBP VBNC VDD VSS
* --- stage 1
XMt   S   VBP VDD VDD sg13_lv_pmos w=150u l=1u ng=15  ; tail 160 uA, 15 x the VBP diode (same L, same density)
XM1   D1  INP S   S   sg13_lv_pmos w=100u l=0.5u ng=10 ; pair: 80 uA each at 0.8 uA/um, gm/Id ~ 15, gm1 1.2 mS;
XM2   A   INN S   S   sg13_lv_pmos w=100u l=0.5u ng=10 ;   L = 0.5 um for matching, bulk on S (lower |VT| at 1.08 V)
XMm1  D1  D1  VSS VSS sg13_lv_nmos w=18u l=1u ng=2    ; mirror diode, 4.4 uA/um: A sits at one VGS (~0.4 V)
XMm2  A   D1  VSS VSS sg13_lv_nmos w=18u l=1u ng=2    ; mirror output, L = 1 um for output resistance
* --- stage 2.1: compensation branch (replica of 2.2), output N
XM21  C21 A    VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2 ; 78 uA near the mirror's VGS; L = 0.5 um keeps A's pole high
XMc21 N   VBNC C21 VSS sg13_lv_nmos w=16u l=0.5u ng=2 ; cascode as in 2.2, so N matches B
XMp21 N   VBP  VDD VDD sg13_lv_pmos w=84u l=1u ng=8   ; load: 2.2's 78 uA plus ~12 uA that XMx takes back
XCc1  A   N   cap_cmim w=88u l=88u                    ; Cc1, 4 x 11.6 pF = 46 pF: z_C1 = p2 on the stage at tt
*     (21 pF from the hand numbers left a 0.4 mV slow tail at 0.84 V; design notes)
XCc1b A   N   cap_cmim w=88u l=88u  ; Cc1 unit 2 of 4
XCc1c A   N   cap_cmim w=88u l=88u  ; Cc1 unit 3 of 4
XCc1d A   N   cap_cmim w=88u l=88u  ; Cc1 unit 4 of 4
* --- N's DC keeper: a slow local loop that holds N on B (unity gain ~ 10 kHz, under z_C1 = p2).
*     The signal at N equals that at B when z_C1 = p2, so the loop sees almost no signal and only
*     takes out the DC mismatch of 2.1 against 2.2, which r21 alone turns into sigma ~ 0.17 V at N.
*     Its gain is gm_e gm_x r21 / (2 pi Ce): a nano-ampere error pair keeps Ce on-chip.
XMet  SE  VBP VDD VDD sg13_lv_pmos w=0.15u l=60u      ; error-amp tail, ~4 nA: gm_e ~ 50 nS
XMe1  E1  N   SE  SE  sg13_lv_pmos w=0.5u l=2u        ; error pair, N side; its offset (mV) is N's
XMe2  E   B   SE  SE  sg13_lv_pmos w=0.5u l=2u        ; error pair, B side: N > B raises E
XMel1 E1  E1  VSS VSS sg13_lv_nmos w=0.15u l=10u      ; mirror load
XMel2 E   E1  VSS VSS sg13_lv_nmos w=0.15u l=10u  ; mirror load output, the twin of XMel1
XCe   E   VSS cap_cmim w=58u l=58u                    ; 5 pF integrating capacitor
XMx   N   E   VSS VSS sg13_lv_nmos w=6u l=6u          ; sinks ~12 uA from N; long L: low gm_x
* --- stage 2.2: gain branch, output B
XM22  C22 A    VSS VSS sg13_lv_nmos w=14u l=0.5u ng=2 ; gm22 0.95 mS, the same device as XM21
XMc22 B   VBNC C22 VSS sg13_lv_nmos w=16u l=0.5u ng=2 ; cascode: r22 set by the PMOS load alone
XMp22 B   VBP  VDD VDD sg13_lv_pmos w=72u l=1u ng=8   ; load 78 uA, L = 1 um for gain (r22 ~ 220 kohm)
* --- stage 3
XM3   OUT B   VSS VSS sg13_lv_nmos w=40u l=0.3u ng=8  ; gm3 4.85 mS at 430 uA (gm/Id ~ 11), >= 4.3 mS
XMp3  OUT VBP VDD VDD sg13_lv_pmos w=230u l=0.5u ng=23 ; 430 uA source; L = 0.5 um keeps OUT's capacitance down
XRf   B   R   VSS rppd w=1u l=3.3u                    ; nulling resistor ~ 0.9 kohm: its zero on p3
XCc2  R   OUT cap_cmim w=28.9u l=28.9u                ; Cc2 = 1.25 pF: sets fu (130 MHz), Ceq 1.5 pF
.ends ota
