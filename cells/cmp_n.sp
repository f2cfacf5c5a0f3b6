* cmp_n: StrongARM comparator with NMOS input pair, for the upper threshold (DH).
* Q = (INP > INN), decided at STROBE rising, held by a NAND SR latch until the next decision.
* INP (VIN, 0.24 ... 0.84 V) and INN (VTH_HI = 0.615 V) are tracked while TRK is high and held on
* matched cmim capacitors from TRK falling, so VIN may move once P1 has ended.
* The pair sees 0.615 V of gate drive at VDD = 1.08 V (tail switch to VSS).
.subckt cmp_n INP INN STROBE TRK TRKB Q VDD VSS
* --- track and hold: CMOS gates, identical on both inputs so that their charge injection and
*     clock feedthrough are common mode at the threshold; 100 fF holds keep kT/C at 0.2 mV rms
*     (-40 C) and the common-mode kickback of the pair's gates near 10 mV.
XMtpn INP TRK  HP VSS sg13_lv_nmos w=0.5u l=0.13u   ; n side conducts at the low end of VIN
XMtpp INP TRKB HP VDD sg13_lv_pmos w=1u   l=0.13u   ; p side at the high end, twice W for mobility
XMtnn INN TRK  HN VSS sg13_lv_nmos w=0.5u l=0.13u   ; same gate as on INP: injection cancels
XMtnp INN TRKB HN VDD sg13_lv_pmos w=1u   l=0.13u
XChp HP VSS cap_cmim w=8.2u l=8.2u                  ; 100 fF hold, a separate instance per side
XChn HN VSS cap_cmim w=8.2u l=8.2u
* --- StrongARM
XM0  T  STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u    ; tail switch, low resistance so the pair sets the current
XM1  X1 HP T  VSS sg13_lv_nmos w=3u l=0.3u ng=2     ; input pair: W*L = 0.9 um^2 gives about 6 mV sigma (pair)
XM2  X2 HN T  VSS sg13_lv_nmos w=3u l=0.3u ng=2
XM3  O1 O2 X1 VSS sg13_lv_nmos w=1.5u l=0.2u        ; latch nmos, longer than minimum for matching
XM4  O2 O1 X2 VSS sg13_lv_nmos w=1.5u l=0.2u
XM5  O1 O2 VDD VDD sg13_lv_pmos w=1.5u l=0.2u       ; latch pmos
XM6  O2 O1 VDD VDD sg13_lv_pmos w=1.5u l=0.2u
XM7  O1 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; reset: outputs and internal nodes to VDD,
XM8  O2 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; so no memory is left from the last decision
XM9  X1 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM10 X2 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* --- output latch: NAND SR (active-low set/reset), holds in reset where O1 = O2 = VDD.
*     INP > INN pulls O1 low: set. Each StrongARM output sees one NAND input: balanced load.
XMa1 QI O1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMa2 QI QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMa3 QI O1 NA  VSS sg13_lv_nmos w=0.6u l=0.13u      ; series stack, slightly wider
XMa4 NA QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMb1 QB O2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMb2 QB QI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMb3 QB O2 NB  VSS sg13_lv_nmos w=0.6u l=0.13u
XMb4 NB QI VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* --- output buffer from QB: full-swing Q, and the latch is not loaded by the decoder
XMo1 Q QB VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMo2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMd1 QD QI VDD VDD sg13_lv_pmos w=1u   l=0.13u      ; dummy inverter on QI: equal load on both latch nodes
XMd2 QD QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends cmp_n
