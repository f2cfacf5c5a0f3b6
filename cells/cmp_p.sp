* ------------------------------------------------------------------------------------------
* cmp_p.sp
* StrongARM comparator, PMOS pair, with completion
* ------------------------------------------------------------------------------------------
.subckt cmp_p INP INN STROBE TRK TRKB Q DONE VDD VSS

* Track and hold
* As in cmp_n: NMOS 1.7 um balances its channel charge against the PMOS overlap.
XMtpn INP TRK  HP VSS sg13_lv_nmos w=1.7u l=0.5u
XMtpp INP TRKB HP VDD sg13_lv_pmos w=4u   l=0.13u
XMtnn INN TRK  HN VSS sg13_lv_nmos w=1.7u l=0.5u
XMtnp INN TRKB HN VDD sg13_lv_pmos w=4u   l=0.13u
XChp  HP  VSS cap_cmim w=8.2u l=8.2u
XChn  HN  VSS cap_cmim w=8.2u l=8.2u

* Strobe inverter
XMi1 SB STROBE VDD VDD sg13_lv_pmos w=2u l=0.13u
XMi2 SB STROBE VSS VSS sg13_lv_nmos w=1u l=0.13u

* StrongARM
XM0  T  SB VDD VDD sg13_lv_pmos w=4u   l=0.13u
XM1  X1 HP T   VDD sg13_lv_pmos w=4u   l=0.3u ng=2
XM2  X2 HN T   VDD sg13_lv_pmos w=4u   l=0.3u ng=2
XM3  O1 O2 X1  VDD sg13_lv_pmos w=2u   l=0.2u
XM4  O2 O1 X2  VDD sg13_lv_pmos w=2u   l=0.2u
XM5  O1 O2 VSS VSS sg13_lv_nmos w=1u   l=0.2u
XM6  O2 O1 VSS VSS sg13_lv_nmos w=1u   l=0.2u
XM7  O1 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM8  O2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM9  X1 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM10 X2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* The tail is held at VSS in reset, so a moving INP cannot drag it, and through INN the tap.
XM11 T  SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Output inverters
* One identical inverter on each output, as in cmp_n, so the latch cannot load them unequally.
XMj1 SN O2 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMj2 SN O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMj3 RN O1 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMj4 RN O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Output latch, NAND SR
* Holds through the StrongARM's reset, so Q stays valid for the whole of P2. Cleared while the
* inputs track, so the stage has one operating point: a latch left holding has three.
XMr  QB TRKB VDD VDD sg13_lv_pmos w=1u  l=0.13u
XMa1 QI SN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMa2 QI QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMa3 QI SN NA  VSS sg13_lv_nmos w=1u   l=0.13u
XMa4 NA QB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XMb1 QB RN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMb2 QB QI VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMb3 QB RN NB  VSS sg13_lv_nmos w=1u   l=0.13u
XMb4 NB QI VSS VSS sg13_lv_nmos w=1u   l=0.13u

* Output and its complement
XMo1 Q  QB VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMo2 Q  QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMd1 QD QI VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMd2 QD QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Completion
* DONE = NOT ((SN + QD)(RN + Q)): high only once Q already shows this decision, so the decoder
* never acts on the last cycle's Q. Low through the reset.
XMc1n NC    SN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMc2n NC    QD VSS VSS sg13_lv_nmos w=1u l=0.13u
XMc3n DONE  RN NC  VSS sg13_lv_nmos w=1u l=0.13u
XMc4n DONE  Q  NC  VSS sg13_lv_nmos w=1u l=0.13u
XMc1p PC1   SN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMc2p DONE  QD PC1 VDD sg13_lv_pmos w=2u l=0.13u
XMc3p PC2   RN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMc4p DONE  Q  PC2 VDD sg13_lv_pmos w=2u l=0.13u

* Wire loads until drawn
* Estimated route length x 0.1 fF/um (Metal2 over field, fringe included)
Cw_hp  HP     VSS 1f
Cw_hn  HN     VSS 1f
Cw_x1  X1     VSS 0.5f
Cw_x2  X2     VSS 0.5f
Cw_o1  O1     VSS 1f
Cw_o2  O2     VSS 1f
Cw_qi  QI     VSS 0.5f
Cw_qb  QB     VSS 0.5f
Cw_stb STROBE VSS 2f
Cw_sb  SB     VSS 2f
Cw_trk TRK    VSS 2f
Cw_tkb TRKB   VSS 2f
.ends cmp_p
