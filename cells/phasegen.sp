* phasegen: non-overlapping clock phases of the bugle-mdac stage, in static gates.
* CLK high is P1 (sample), low is P2 (amplify); 10 MS/s, CLK through 50 ohm with 100 ps edges.
*   X1 = NOR(CLK', P2): P1's branch starts only once P2 is down
*   X2 = NOR(CLK,  P1): P2's branch starts only once P1 is down  -> non-overlap both ways
*   P1E is tapped from P1's branch one stage after X1, P1 four stages later: P1E falls first
*   (bottom-plate sampling); P1EB, its complement, rises about 0.4 ns after P1E has fallen.
*   STROBE is P1's complement, taken beside P1B: it rises as P1 falls, after P1E, and stays high
*   through P2; low in P1 resets the comparators.
* Logic gates: NMOS 0.5/0.13, PMOS 1/0.13 unless noted. Drivers sized for < 200 ps edges into
* the capdac's switch gates at ss_cold (P1 about 260 fF, P1B 200 fF, P2 370 fF, P2B 300 fF).
.subckt phasegen CLK P1 P1B P1E P1EB P2 P2B STROBE VDD VSS
* --- input: restore CLK's 100 ps edges behind its 50 ohm
XMi1n CI  CLK VSS VSS sg13_lv_nmos w=1u l=0.13u  ; input inverter, 2x the logic minimum: sharpens the CLK edge behind 50 ohm
XMi1p CI  CLK VDD VDD sg13_lv_pmos w=2u l=0.13u  ; PMOS 2x for mobility
XMi2n C   CI  VSS VSS sg13_lv_nmos w=1u l=0.13u  ; second inverter, the same size: drives two NOR inputs
XMi2p C   CI  VDD VDD sg13_lv_pmos w=2u l=0.13u  ; PMOS 2x
* --- P1 branch: X1 = NOR(CI, P2)
XMx1a X1  CI  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down, parallel: logic minimum
XMx1b X1  P2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down, parallel
XMx1c NX1 CI  VDD VDD sg13_lv_pmos w=2u   l=0.13u   ; series PMOS: 2x
XMx1d X1  P2  NX1 VDD sg13_lv_pmos w=2u   l=0.13u  ; series PMOS: 2x
XMa1n X1B X1  VSS VSS sg13_lv_nmos w=0.5u l=0.6u    ; delay stage: P2 -> P1 gap
XMa1p X1B X1  VDD VDD sg13_lv_pmos w=1u   l=0.6u  ; PMOS of the delay stage, L = 0.6 um as the NMOS
* P1E: light load (top switch 6 um, the comparators' track gates)
XMe1n P1E  X1B VSS VSS sg13_lv_nmos w=1u l=0.13u  ; P1E driver, 2x the logic minimum: light load
XMe1p P1E  X1B VDD VDD sg13_lv_pmos w=2u l=0.13u  ; P1E driver PMOS, 2x
* P1E lead: two slow stages (L = 0.6 um) then the drivers: P1 trails P1E by 0.44 to 0.95 ns (phasegen_t)
XMd1n D1  X1B VSS VSS sg13_lv_nmos w=0.5u l=0.6u    ; delay stage
XMd1p D1  X1B VDD VDD sg13_lv_pmos w=1u   l=0.6u  ; PMOS of the delay stage
XMd2n D2  D1  VSS VSS sg13_lv_nmos w=0.5u l=0.6u    ; delay stage
XMd2p D2  D1  VDD VDD sg13_lv_pmos w=1u   l=0.6u  ; PMOS of the delay stage
* P1EB from D2, two slow stages after P1E: the top-plate dummy turns on only once XMt is fully
* off (about 0.4 ns), else the op-amp refills part of the dummy's charge through XMt
XMq1n Q1   D2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; P1EB inverter, logic minimum
XMq1p Q1   D2  VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; P1EB inverter PMOS
XMq2n P1EB Q1  VSS VSS sg13_lv_nmos w=1u   l=0.13u  ; P1EB driver, 2x the logic minimum: the dummy and the comparators' PMOS track gates
XMq2p P1EB Q1  VDD VDD sg13_lv_pmos w=2u   l=0.13u  ; P1EB driver PMOS, 2x
XMz1n ZP  D2  VSS VSS sg13_lv_nmos w=2u l=0.13u     ; pre-driver of P1B and STROBE
XMz1p ZP  D2  VDD VDD sg13_lv_pmos w=4u l=0.13u  ; PMOS 2x
XMz2n ZN  ZP  VSS VSS sg13_lv_nmos w=2u l=0.13u     ; pre-driver of P1
XMz2p ZN  ZP  VDD VDD sg13_lv_pmos w=4u l=0.13u  ; PMOS 2x
XMp1n P1  ZN  VSS VSS sg13_lv_nmos w=6u  l=0.13u ng=2 ; 260 fF of VIN-switch NMOS gates
XMp1p P1  ZN  VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4  ; PMOS 2x for mobility: matched rise and fall
XMb1n P1B ZP  VSS VSS sg13_lv_nmos w=5u  l=0.13u ng=2 ; 200 fF of VIN-switch PMOS gates
XMb1p P1B ZP  VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2  ; PMOS 2x
XMs1n STROBE ZP VSS VSS sg13_lv_nmos w=2u l=0.13u   ; two comparators' clock inputs, about 40 fF
XMs1p STROBE ZP VDD VDD sg13_lv_pmos w=4u l=0.13u  ; PMOS 2x
* --- P2 branch: X2 = NOR(C, P1)
XMx2a X2  C   VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down, parallel: logic minimum
XMx2b X2  P1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down, parallel
XMx2c NX2 C   VDD VDD sg13_lv_pmos w=2u   l=0.13u   ; series PMOS: 2x
XMx2d X2  P1  NX2 VDD sg13_lv_pmos w=2u   l=0.13u  ; series PMOS: 2x
XMf1n E1  X2  VSS VSS sg13_lv_nmos w=0.5u l=2u      ; delay stage: sets the P1 -> P2 gap
XMf1p E1  X2  VDD VDD sg13_lv_pmos w=1u   l=2u  ; long PMOS of the delay stage, as the NMOS
XMf2n E2  E1  VSS VSS sg13_lv_nmos w=2u l=0.13u     ; pre-driver of P2B
XMf2p E2  E1  VDD VDD sg13_lv_pmos w=4u l=0.13u  ; PMOS 2x
XMf3n E3  E2  VSS VSS sg13_lv_nmos w=2u l=0.13u     ; pre-driver of P2
XMf3p E3  E2  VDD VDD sg13_lv_pmos w=4u l=0.13u  ; PMOS 2x
XMp2n P2  E3  VSS VSS sg13_lv_nmos w=8u  l=0.13u ng=2 ; 370 fF of Cf-switch NMOS gates + decoder
XMp2p P2  E3  VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4  ; PMOS 2x for mobility
XMb2n P2B E2  VSS VSS sg13_lv_nmos w=7u  l=0.13u ng=2 ; 300 fF of Cf-switch PMOS gates
XMb2p P2B E2  VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4  ; PMOS 2x
.ends phasegen
