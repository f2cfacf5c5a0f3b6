* cmp_n: StrongARM comparator with NMOS input pair, for the upper threshold (DH).
* Q = (INP > INN), decided at STROBE rising, held by a NOR SR latch until the next decision.
* INP (VIN, 0.24 ... 0.84 V) and INN (VTH_HI = 0.615 V) are tracked while TRK is high and held on
* matched cmim capacitors from TRK falling, so VIN may move once P1 has ended.
* The pair sees 0.615 V of gate drive at VDD = 1.08 V (tail switch to VSS).
.subckt cmp_n INP INN STROBE TRK TRKB Q VDD VSS
* --- track and hold: CMOS gates, identical on both inputs so that their charge injection and
*     clock feedthrough are common mode at the threshold; 100 fF holds keep kT/C at 0.2 mV rms
*     (-40 C). At ss_cold (1.08 V) both halves are near threshold at 0.615 V: the NMOS is
*     0.5 um long (lower threshold than 0.13 um), the PMOS 4 um wide; together about 10 kohm
*     at 0.615 V, so the hold tracks in 1.2 ns (P1E leaves 46 ns after VIN has arrived).
*     NMOS width 1.7 um balances, when P1E closes the switch, the NMOS channel charge against
*     the PMOS gate overlap (4 um): the ladder tap on INN is kicked by 1.0 mV at tt, 1.2 to
*     2.1 mV at the other corners (1 um gave -2.4 mV, 2 um +1.7 mV at tt).
XMtpn INP TRK  HP VSS sg13_lv_nmos w=1.7u l=0.5u     ; n side conducts from 0.24 V to 0.65 V
XMtpp INP TRKB HP VDD sg13_lv_pmos w=4u l=0.13u     ; p side from 0.55 V to 0.84 V
XMtnn INN TRK  HN VSS sg13_lv_nmos w=1.7u l=0.5u     ; same gates as on INP: injection cancels
XMtnp INN TRKB HN VDD sg13_lv_pmos w=4u l=0.13u  ; PMOS half on INN, the same as on INP
XChp HP VSS cap_cmim w=8.2u l=8.2u                  ; 100 fF hold, a separate instance per side
XChn HN VSS cap_cmim w=8.2u l=8.2u  ; 100 fF hold on INN, matched to XChp
* --- StrongARM
XM0  T  STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u    ; tail switch, low resistance so the pair sets the current
XM1  X1 HP T  VSS sg13_lv_nmos w=3u l=0.3u ng=2     ; input pair: W*L = 0.9 um^2; threshold sigma 6.1 mV (30 samples, ss_cold)
XM2  X2 HN T  VSS sg13_lv_nmos w=3u l=0.3u ng=2  ; input pair, the twin of XM1
XM3  O1 O2 X1 VSS sg13_lv_nmos w=1.5u l=0.2u        ; latch nmos, longer than minimum for matching
XM4  O2 O1 X2 VSS sg13_lv_nmos w=1.5u l=0.2u  ; latch NMOS, the twin of XM3
XM5  O1 O2 VDD VDD sg13_lv_pmos w=1.5u l=0.2u       ; latch pmos
XM6  O2 O1 VDD VDD sg13_lv_pmos w=1.5u l=0.2u  ; latch PMOS, the twin of XM5
XM7  O1 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; reset: outputs and internal nodes to VDD,
XM8  O2 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; so no memory is left from the last decision
XM9  X1 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; reset of X1: minimum device, only has to precharge within P1
XM10 X2 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; reset of X2, the twin of XM9
XM11 T  STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; tail node to VDD in reset: the pair is off, so a moving
*                                                     INP cannot drag the tail and, through INN's gate, the tap
* --- output inverters: the StrongARM outputs each drive one identical inverter, whose input is
*     in the same state (reset, high) before every decision. A latch gate driven directly loads
*     O1 and O2 by its last state, which gave cmp_n 7 mV of hysteresis (design note).
XMi1 S  O1 VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; output inverter on O1: logic minimum, PMOS 2x
XMi2 S  O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; output inverter on O1, NMOS
XMi3 R  O2 VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; output inverter on O2, identical to the one on O1 (equal load)
XMi4 R  O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; output inverter on O2, NMOS
* --- output latch: NOR SR, set by S (O1 fell: INP > INN), reset by R; holds while S = R = 0,
*     i.e. through the StrongARM's reset in P1, so Q stays valid for the whole of P2.
*     QI = NOR(R, QB), QB = NOR(S, QI)
XMa1 PA R  VDD VDD sg13_lv_pmos w=1u   l=0.13u      ; series PMOS stack, twice the NMOS width
XMa2 QI QB PA  VDD sg13_lv_pmos w=1u   l=0.13u  ; series PMOS stack, as XMa1
XMa3 QI R  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down: logic minimum
XMa4 QI QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down
XMb1 PB S  VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; series PMOS stack, twice the NMOS width
XMb2 QB QI PB  VDD sg13_lv_pmos w=1u   l=0.13u  ; series PMOS stack
XMb3 QB S  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down: logic minimum
XMb4 QB QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down
* --- output buffer from QB (Q = NOT QB = QI): full swing, and the decoder does not load the
*     latch; a dummy inverter on QI gives both latch nodes the same load
XMo1 Q  QB VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; output buffer PMOS: drives the decoder gates (~10 fF)
XMo2 Q  QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; output buffer NMOS
XMd1 QD QI VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; dummy inverter on QI: the same load as the buffer on QB
XMd2 QD QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; dummy inverter NMOS
.ends cmp_n
