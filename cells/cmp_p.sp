* cmp_p: StrongARM comparator with PMOS input pair, for the lower threshold (DL).
* Q = (INP > INN), decided at STROBE rising, held by a NOR SR latch until the next decision.
* INP (VIN, 0.24 ... 0.84 V) and INN (VTH_LO = 0.465 V) are tracked while TRK is high and held on
* matched cmim capacitors from TRK falling, so VIN may move once P1 has ended.
* The pair sees VDD - 0.465 = 0.615 V of gate drive at VDD = 1.08 V (tail switch to VDD).
.subckt cmp_p INP INN STROBE TRK TRKB Q VDD VSS
* --- track and hold: CMOS gates, identical on both inputs (see cmp_n), 100 fF cmim holds
XMtpn INP TRK  HP VSS sg13_lv_nmos w=0.5u l=0.13u
XMtpp INP TRKB HP VDD sg13_lv_pmos w=1u   l=0.13u
XMtnn INN TRK  HN VSS sg13_lv_nmos w=0.5u l=0.13u
XMtnp INN TRKB HN VDD sg13_lv_pmos w=1u   l=0.13u
XChp HP VSS cap_cmim w=8.2u l=8.2u
XChn HN VSS cap_cmim w=8.2u l=8.2u
* --- STROBE inverter: the PMOS tail and the NMOS resets need the active-low strobe
XMi1 SB STROBE VDD VDD sg13_lv_pmos w=2u l=0.13u
XMi2 SB STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u
* --- StrongARM, the complement of cmp_n
XM0  T  SB VDD VDD sg13_lv_pmos w=4u l=0.13u        ; tail switch
XM1  X1 HP T  VDD sg13_lv_pmos w=4u l=0.3u ng=2     ; input pair: W*L = 1.2 um^2, about 3 mV sigma (pair)
XM2  X2 HN T  VDD sg13_lv_pmos w=4u l=0.3u ng=2
XM3  O1 O2 X1 VDD sg13_lv_pmos w=2u l=0.2u          ; latch pmos
XM4  O2 O1 X2 VDD sg13_lv_pmos w=2u l=0.2u
XM5  O1 O2 VSS VSS sg13_lv_nmos w=1u l=0.2u         ; latch nmos
XM6  O2 O1 VSS VSS sg13_lv_nmos w=1u l=0.2u
XM7  O1 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; reset: outputs and internal nodes to VSS
XM8  O2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM9  X1 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM10 X2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* --- output latch: NOR SR (active-high set/reset), holds in reset where O1 = O2 = VSS.
*     INP > INN: the INN device carries more current, O2 rises: set.
XMa1 PA O1 VDD VDD sg13_lv_pmos w=1u l=0.13u        ; series stack, wider
XMa2 QI QB PA  VDD sg13_lv_pmos w=1u l=0.13u
XMa3 QI O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMa4 QI QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMb1 PB O2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMb2 QB QI PB  VDD sg13_lv_pmos w=1u l=0.13u
XMb3 QB O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMb4 QB QI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* --- output buffer from QB, and a dummy on QI for equal latch loads
XMo1 Q QB VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMo2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMd1 QD QI VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMd2 QD QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends cmp_p
