* ------------------------------------------------------------------------------------------
* phasegen.sp
* Non-overlapping phases P1, P1E, P2 and strobe
* ------------------------------------------------------------------------------------------
.subckt phasegen CLK P1 P1B P1E P1EB P2 P2B STROBE VDD VSS

* Clock input
XMi1n CI  CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XMi1p CI  CLK VDD VDD sg13_lv_pmos w=2u l=0.13u
XMi2n C   CI  VSS VSS sg13_lv_nmos w=1u l=0.13u
XMi2p C   CI  VDD VDD sg13_lv_pmos w=2u l=0.13u

* P1 branch, X1 = NOR(CI, P2)
XMx1a X1  CI  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMx1b X1  P2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMx1c NX1 CI  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XMx1d X1  P2  NX1 VDD sg13_lv_pmos w=2u   l=0.13u
* Only the falling edge of X1B is slow (L = 0.6 um NMOS), to hold P1E off until P2 has fallen.
* The rising edge starts the comparators, so it is fast.
XMa1n X1B X1  VSS VSS sg13_lv_nmos w=0.5u l=0.6u
XMa1p X1B X1  VDD VDD sg13_lv_pmos w=1u   l=0.13u

* P1E and STROBE
* STROBE is one gate after P1E: the comparators' track switches (TRK = P1E, TRKB = STROBE) are
* open before either tail conducts.
XMe1n P1E    X1B VSS VSS sg13_lv_nmos w=2u l=0.13u
XMe1p P1E    X1B VDD VDD sg13_lv_pmos w=2u l=0.13u
XMs1n STROBE P1E VSS VSS sg13_lv_nmos w=2u l=0.13u
XMs1p STROBE P1E VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2

* P1E lead
* Two L = 0.6 um stages: P1 falls 0.41 to 0.89 ns after P1E.
XMd1n D1  X1B VSS VSS sg13_lv_nmos w=0.5u l=0.6u
XMd1p D1  X1B VDD VDD sg13_lv_pmos w=1u   l=0.6u
XMd2n D2  D1  VSS VSS sg13_lv_nmos w=0.5u l=0.6u
XMd2p D2  D1  VDD VDD sg13_lv_pmos w=1u   l=0.6u

* P1EB
* Taken two slow stages after P1E, so the top-plate dummy turns on only once the switch is
* off; otherwise the op-amp refills part of the dummy's charge through it.
XMq1n Q1   D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMq1p Q1   D2 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMq2n P1EB Q1 VSS VSS sg13_lv_nmos w=1u   l=0.13u
XMq2p P1EB Q1 VDD VDD sg13_lv_pmos w=2u   l=0.13u

* P1 and P1B
XMz1n ZP     D2 VSS VSS sg13_lv_nmos w=2u  l=0.13u
XMz1p ZP     D2 VDD VDD sg13_lv_pmos w=4u  l=0.13u
XMz2n ZN     ZP VSS VSS sg13_lv_nmos w=2u  l=0.13u
XMz2p ZN     ZP VDD VDD sg13_lv_pmos w=4u  l=0.13u
XMp1n P1     ZN VSS VSS sg13_lv_nmos w=6u  l=0.13u ng=2
XMp1p P1     ZN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMb1n P1B    ZP VSS VSS sg13_lv_nmos w=5u  l=0.13u ng=2
XMb1p P1B    ZP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2

* P2 branch, X2 = NOR(C, P1)
XMx2a X2  C   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMx2b X2  P1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMx2c NX2 C   VDD VDD sg13_lv_pmos w=2u   l=0.13u
XMx2d X2  P1  NX2 VDD sg13_lv_pmos w=2u   l=0.13u
* L = 2 um sets most of the P1 to P2 gap.
XMf1n E1  X2  VSS VSS sg13_lv_nmos w=0.5u l=2u
XMf1p E1  X2  VDD VDD sg13_lv_pmos w=1u   l=2u

* P2 and P2B
XMf2n E2  E1 VSS VSS sg13_lv_nmos w=2u  l=0.13u
XMf2p E2  E1 VDD VDD sg13_lv_pmos w=4u  l=0.13u
XMf3n E3  E2 VSS VSS sg13_lv_nmos w=2u  l=0.13u
XMf3p E3  E2 VDD VDD sg13_lv_pmos w=4u  l=0.13u
XMp2n P2  E3 VSS VSS sg13_lv_nmos w=8u  l=0.13u ng=2
XMp2p P2  E3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
XMb2n P2B E2 VSS VSS sg13_lv_nmos w=7u  l=0.13u ng=2
XMb2p P2B E2 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* Wire loads until drawn
* Estimated route length x 0.1 fF/um (Metal2 over field, fringe included), out to the capdac
* and the two comparators
Cw_p1   P1     VSS 10f
Cw_p1b  P1B    VSS 10f
Cw_p1e  P1E    VSS 15f
Cw_p1eb P1EB   VSS 15f
Cw_p2   P2     VSS 10f
Cw_p2b  P2B    VSS 10f
Cw_stb  STROBE VSS 10f
.ends phasegen
