* ------------------------------------------------------------------------------------------
* cmp_n.sp
* StrongARM comparator, NMOS pair, with completion
* ------------------------------------------------------------------------------------------
.subckt cmp_n INP INN STROBE TRK TRKB Q DONE VDD VSS

* Track and hold
* Identical CMOS gates on both inputs, so that their charge and feedthrough are common mode.
* NMOS 1.7 um balances its channel charge against the PMOS overlap: the tap on INN is kicked
* by 1 to 2 mV (1 um gave -2.4 mV, 2 um +1.7 mV at tt).
XMtpn INP TRK  HP VSS sg13_lv_nmos w=1.7u l=0.5u
XMtpp INP TRKB HP VDD sg13_lv_pmos w=4u   l=0.13u
XMtnn INN TRK  HN VSS sg13_lv_nmos w=1.7u l=0.5u
XMtnp INN TRKB HN VDD sg13_lv_pmos w=4u   l=0.13u
XChp  HP  VSS cap_cmim w=8.2u l=8.2u
XChn  HN  VSS cap_cmim w=8.2u l=8.2u

* StrongARM
XM0  T  STROBE VSS VSS sg13_lv_nmos w=2u   l=0.13u
XM1  X1 HP     T   VSS sg13_lv_nmos w=3u   l=0.3u ng=2
XM2  X2 HN     T   VSS sg13_lv_nmos w=3u   l=0.3u ng=2
XM3  O1 O2     X1  VSS sg13_lv_nmos w=1.5u l=0.2u
XM4  O2 O1     X2  VSS sg13_lv_nmos w=1.5u l=0.2u
XM5  O1 O2     VDD VDD sg13_lv_pmos w=1.5u l=0.2u
XM6  O2 O1     VDD VDD sg13_lv_pmos w=1.5u l=0.2u
XM7  O1 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM8  O2 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM9  X1 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XM10 X2 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* The tail is held at VDD in reset, so a moving INP cannot drag it, and through INN the tap.
XM11 T  STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* Output inverters
* One identical inverter on each output: a latch gate driven directly loaded O1 and O2 by its
* last state (7 mV of hysteresis).
XMi1 S  O1 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMi2 S  O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMi3 R  O2 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMi4 R  O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Output latch, NOR SR
* Holds through the StrongARM's reset, so Q stays valid for the whole of P2. Cleared while the
* inputs track, so the stage has one operating point: a latch left holding has three.
XMr  QI TRK VSS VSS sg13_lv_nmos w=1u   l=0.13u
XMa1 PA R  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMa2 QI QB PA  VDD sg13_lv_pmos w=1u   l=0.13u
XMa3 QI R  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMa4 QI QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb1 PB S  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMb2 QB QI PB  VDD sg13_lv_pmos w=1u   l=0.13u
XMb3 QB S  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb4 QB QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Output and its complement
XMo1 Q  QB VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMo2 Q  QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMd1 QD QI VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMd2 QD QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* Completion
* DONE = S Q + R QD: high only once Q already shows this decision, so the decoder never acts
* on the last cycle's Q. Low through the reset.
XMc1n DONEB S  NC1 VSS sg13_lv_nmos w=1u l=0.13u
XMc2n NC1   Q  VSS VSS sg13_lv_nmos w=1u l=0.13u
XMc3n DONEB R  NC2 VSS sg13_lv_nmos w=1u l=0.13u
XMc4n NC2   QD VSS VSS sg13_lv_nmos w=1u l=0.13u
XMc1p PC    S  VDD VDD sg13_lv_pmos w=2u l=0.13u
XMc2p PC    Q  VDD VDD sg13_lv_pmos w=2u l=0.13u
XMc3p DONEB R  PC  VDD sg13_lv_pmos w=2u l=0.13u
XMc4p DONEB QD PC  VDD sg13_lv_pmos w=2u l=0.13u
XMc5n DONE  DONEB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMc5p DONE  DONEB VDD VDD sg13_lv_pmos w=2u l=0.13u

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
Cw_trk TRK    VSS 2f
Cw_tkb TRKB   VSS 2f
.ends cmp_n
