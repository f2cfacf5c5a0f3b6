* cmp_p: StrongARM comparator with PMOS input pair, for the lower threshold (DL).
* Q = (INP > INN), decided at STROBE rising, held by a NAND SR latch until the next decision.
* INP (VIN, 0.24 ... 0.84 V) and INN (VTH_LO = 0.465 V) are tracked while TRK is high and held on
* matched cmim capacitors from TRK falling, so VIN may move once P1 has ended.
* The pair sees VDD - 0.465 = 0.615 V of gate drive at VDD = 1.08 V (tail switch to VDD).
.subckt cmp_p INP INN STROBE TRK TRKB Q VDD VSS
* --- track and hold: CMOS gates, identical on both inputs (see cmp_n), 100 fF cmim holds;
*     at 0.465 V the NMOS half carries it (4 kohm at ss_cold); NMOS width 1.7 um
*     balances its channel charge against the PMOS overlap when P1E closes (tap kick 1 to 2 mV)
XMtpn INP TRK  HP VSS sg13_lv_nmos w=1.7u l=0.5u     ; n side from 0.24 V to 0.65 V
XMtpp INP TRKB HP VDD sg13_lv_pmos w=4u l=0.13u     ; p side from 0.55 V to 0.84 V
XMtnn INN TRK  HN VSS sg13_lv_nmos w=1.7u l=0.5u     ; same gates as on INP: injection cancels
XMtnp INN TRKB HN VDD sg13_lv_pmos w=4u l=0.13u  ; PMOS half on INN, the same as on INP
XChp HP VSS cap_cmim w=8.2u l=8.2u                  ; 100 fF hold, a separate instance per side
XChn HN VSS cap_cmim w=8.2u l=8.2u  ; 100 fF hold on INN, matched to XChp
* --- STROBE inverter: the PMOS tail and the NMOS resets need the active-low strobe
XMi1 SB STROBE VDD VDD sg13_lv_pmos w=2u l=0.13u  ; strobe inverter: drives the 4 um tail and four resets (~15 fF), PMOS 2x
XMi2 SB STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u  ; strobe inverter NMOS
* --- StrongARM, the complement of cmp_n
XM0  T  SB VDD VDD sg13_lv_pmos w=4u l=0.13u        ; tail switch, 2x the NMOS one of cmp_n for hole mobility: the pair sets the current
XM1  X1 HP T  VDD sg13_lv_pmos w=4u l=0.3u ng=2     ; input pair: W*L = 1.2 um^2; threshold sigma 3.4 mV (30 samples, ss_cold)
XM2  X2 HN T  VDD sg13_lv_pmos w=4u l=0.3u ng=2  ; input pair, the twin of XM1
XM3  O1 O2 X1 VDD sg13_lv_pmos w=2u l=0.2u          ; latch pmos
XM4  O2 O1 X2 VDD sg13_lv_pmos w=2u l=0.2u  ; latch PMOS, the twin of XM3
XM5  O1 O2 VSS VSS sg13_lv_nmos w=1u l=0.2u         ; latch nmos
XM6  O2 O1 VSS VSS sg13_lv_nmos w=1u l=0.2u  ; latch NMOS, the twin of XM5
XM7  O1 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; reset: outputs and internal nodes to VSS
XM8  O2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; reset of O2, the twin of XM7
XM9  X1 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; reset of X1: minimum, only has to discharge within P1
XM10 X2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; reset of X2, the twin of XM9
XM11 T  SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; tail node to VSS in reset: the pair is off, so a moving
*                                                     INP cannot drag the tail and, through INN's gate, the tap
* --- output inverters: each StrongARM output drives one identical inverter, in the same state
*     (reset, low) before every decision, so the latch's last state cannot load O1 and O2
*     unequally (the hysteresis found in cmp_n, design note)
XMj1 SN O2 VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; output inverter on O2: logic minimum, PMOS 2x
XMj2 SN O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; output inverter on O2, NMOS
XMj3 RN O1 VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; output inverter on O1, identical to the one on O2 (equal load)
XMj4 RN O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; output inverter on O1, NMOS
* --- output latch: NAND SR, set by SN low (O2 rose: INP > INN), reset by RN low; holds while
*     SN = RN = 1, through the StrongARM's reset in P1.  QI = NAND(SN, QB), QB = NAND(RN, QI)
XMa1 QI SN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; NAND pull-up, parallel: minimum PMOS
XMa2 QI QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; NAND pull-up, parallel
XMa3 QI SN NA  VSS sg13_lv_nmos w=1u   l=0.13u      ; series NMOS stack, twice the width
XMa4 NA QB VSS VSS sg13_lv_nmos w=1u   l=0.13u  ; series NMOS stack, as XMa3
XMb1 QB RN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; NAND pull-up, parallel: minimum PMOS
XMb2 QB QI VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; NAND pull-up, parallel
XMb3 QB RN NB  VSS sg13_lv_nmos w=1u   l=0.13u  ; series NMOS stack, twice the width
XMb4 NB QI VSS VSS sg13_lv_nmos w=1u   l=0.13u  ; series NMOS stack
* --- output buffer from QB (Q = NOT QB = QI), and a dummy on QI for equal latch loads
XMo1 Q  QB VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; output buffer PMOS: drives the decoder gates (~10 fF)
XMo2 Q  QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; output buffer NMOS
XMd1 QD QI VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; dummy inverter on QI: the same load as the buffer on QB
XMd2 QD QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; dummy inverter NMOS
.ends cmp_p
