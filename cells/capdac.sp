* capdac: flip-around capacitor array, bottom-plate switches and the three-level reference DAC
* of the bugle-mdac stage, with its decoder in static gates.
*
* P1  (sample):  VIN -> BS and BF (CMOS), P1E: SUM -> OUT (NMOS, 0.44x dummy on SUM)
* gap:           all open, P1E first (bottom-plate sampling: SUM's charge is frozen by P1E)
* P2  (amplify): BF -> OUT (CMOS); BS -> VREFP / VCM / VREFN by D = DH + DL - 1, each leg closed
*                only after a fixed delay from P2 (EN), by when both comparators have decided.
*   VRES - VCM = 2 (VIN - VCM) - D VREF   (Cs = Cf = 1.5 pF)
* Switch sizes are set by Ron at ss_cold (1.08 V, -40 C): the kit's NMOS threshold falls with L
* (0.3 um beats 0.13 um by 30x at 0.54 V; 0.5 um carries further up, to 0.65 V), the PMOS is best
* near L = 0.2 um. A TG at Ln = 0.5 um, Lp = 0.2 um, Wp = 2 Wn is worst near 0.6 V (switch_ron).
* No DC path from VREFP, VCM, VREFN: they see only gates' switching charge through the legs.
.subckt capdac VIN SUM OUT VREFP VCM VREFN P1 P1B P1E P1EB P2 P2B DH DL VDD VSS
*
* --- capacitors: 4 + 4 separate 375 fF units (1.5 fF/um2 x 248 um2 + 40 aF/um x 63 um), never
*     m=, so that each unit draws its own mismatch; top plates (PLUS) on SUM, bottoms switched.
XCs1 SUM BS cap_cmim w=15.76u l=15.76u  ; Cs unit 1 of 4: 375 fF, 4 units give 1.5 pF and sigma(Cs/Cf) ~ 0.045 %
XCs2 SUM BS cap_cmim w=15.76u l=15.76u  ; Cs unit 2 of 4, a separate instance: its own mismatch draw
XCs3 SUM BS cap_cmim w=15.76u l=15.76u  ; Cs unit 3 of 4
XCs4 SUM BS cap_cmim w=15.76u l=15.76u  ; Cs unit 4 of 4
XCf1 SUM BF cap_cmim w=15.76u l=15.76u  ; Cf unit 1 of 4: the same unit as Cs, so the ratio tracks over corners
XCf2 SUM BF cap_cmim w=15.76u l=15.76u  ; Cf unit 2 of 4
XCf3 SUM BF cap_cmim w=15.76u l=15.76u  ; Cf unit 3 of 4
XCf4 SUM BF cap_cmim w=15.76u l=15.76u  ; Cf unit 4 of 4
*
* --- P1: VIN to the bottom plates, <= 1 kohm over 0.24 ... 0.84 V at ss_cold (757 ohm at 0.6 V)
XMsn VIN P1  BS VSS sg13_lv_nmos w=16u l=0.5u ng=4  ; carries 0.24 ... 0.62 V; L = 0.5 um for the low long-L threshold
XMsp VIN P1B BS VDD sg13_lv_pmos w=32u l=0.2u ng=8  ; carries 0.58 ... 0.84 V; 2x W for hole mobility
XMfn VIN P1  BF VSS sg13_lv_nmos w=16u l=0.5u ng=4  ; same gate on Cf: equal sampling time constants
XMfp VIN P1B BF VDD sg13_lv_pmos w=32u l=0.2u ng=8  ; PMOS half on Cf, the same as XMsp
*
* --- P1E: top-plate switch. Both sides sit at VSUM, so its charge is signal-independent.
*     Ron 440 ohm at ss_cold (switch_ron) puts the P1 loop's R x (Cs + Cf) pole near 110 MHz.
*     The main switch puts well under half its channel charge on SUM (alone: +2.6 mV at OUT, tt),
*     so the dummy is under 0.5x: 2.3 um nulled it with an ideal op-amp, 2.62 um with the real one
*     (about -1.2 mV at the output per um of dummy).
XMt  SUM P1E  OUT VSS sg13_lv_nmos w=6u   l=0.13u ng=2 ; minimum L: Ron x charge goes with L^2
XMtd SUM P1EB SUM VSS sg13_lv_nmos w=2.62u l=0.13u ng=1 ; dummy, 0.44x: nulls the top-plate offset with the real op-amp (residue, tt)
*
* --- P2: Cf bottom to OUT, in the amplify loop: <= 300 ohm at ss_cold (233 ohm); 80 fF on OUT
XMon BF P2  OUT VSS sg13_lv_nmos w=48u l=0.5u ng=8  ; 3x the VIN switch
XMop BF P2B OUT VDD sg13_lv_pmos w=96u l=0.2u ng=16  ; PMOS half, 2x W for mobility: carries OUT above ~0.6 V
*
* --- DAC legs on Cs's bottom plate, <= 1 kohm at ss_cold at their own level
XMrp VREFP GPB BS VDD sg13_lv_pmos w=12u l=0.2u ng=4 ; 0.84 V: PMOS only, about 570 ohm
XMcn VCM   GM  BS VSS sg13_lv_nmos w=16u l=0.5u ng=4 ; 0.54 V: the NMOS carries it, about 630 ohm
XMcp VCM   GMB BS VDD sg13_lv_pmos w=6u  l=0.2u ng=2 ; small PMOS half of the CMOS leg (about 20 kohm alone)
XMrn VREFN GN  BS VSS sg13_lv_nmos w=4u  l=0.2u ng=2 ; 0.24 V: NMOS only, about 410 ohm
*
* --- decoder, static gates. Logic gates: NMOS 0.5/0.13, PMOS 1/0.13 unless noted.
* Delay chain P2 -> P2D: four long-channel inverters (L = 1.3 um): 1.9 to 4.06 ns from P2 (phasegen_t), 4.06 at ss_hot
* (long devices are slowest hot: the chain tracks the comparators), P2 rising only;
* EN = P2 AND P2D: rises after the chain, falls at once with P2 (break before P1's switches).
XMd1n DA  P2 VSS VSS sg13_lv_nmos w=0.5u l=1.3u   ; long L: slow, current-starved stage
XMd1p DA  P2 VDD VDD sg13_lv_pmos w=1u   l=1.3u  ; PMOS 2x W: balanced rise and fall in the chain
XMd2n DB  DA VSS VSS sg13_lv_nmos w=0.5u l=1.3u  ; chain stage 2, as stage 1
XMd2p DB  DA VDD VDD sg13_lv_pmos w=1u   l=1.3u  ; chain stage 2, PMOS
XMd3n DC  DB VSS VSS sg13_lv_nmos w=0.5u l=1.3u  ; chain stage 3
XMd3p DC  DB VDD VDD sg13_lv_pmos w=1u   l=1.3u  ; chain stage 3, PMOS
XMd4n P2D DC VSS VSS sg13_lv_nmos w=0.5u l=1.3u  ; chain stage 4: P2D, the delayed P2
XMd4p P2D DC VDD VDD sg13_lv_pmos w=1u   l=1.3u  ; chain stage 4, PMOS
* ENB = NAND(P2, P2D), EN = NOT ENB
XMe1n ENB P2  NE1 VSS sg13_lv_nmos w=1u l=0.13u     ; series stack: 2x
XMe2n NE1 P2D VSS VSS sg13_lv_nmos w=1u l=0.13u  ; series stack with XMe1n: 2x
XMe1p ENB P2  VDD VDD sg13_lv_pmos w=1u l=0.13u  ; NAND pull-up, parallel: minimum PMOS
XMe2p ENB P2D VDD VDD sg13_lv_pmos w=1u l=0.13u  ; NAND pull-up, parallel
XMe3n EN  ENB VSS VSS sg13_lv_nmos w=1u l=0.13u     ; drives three gate inputs
XMe3p EN  ENB VDD VDD sg13_lv_pmos w=2u l=0.13u  ; 2x W for mobility
* SP = DH AND DL (D = +1): SPB = NAND(DH, DL), SP = NOT SPB
XMa1n SPB DH  NA1 VSS sg13_lv_nmos w=1u l=0.13u  ; NAND series stack: 2x the logic NMOS
XMa2n NA1 DL  VSS VSS sg13_lv_nmos w=1u l=0.13u  ; NAND series stack: 2x
XMa1p SPB DH  VDD VDD sg13_lv_pmos w=1u l=0.13u  ; NAND pull-up, parallel: minimum PMOS
XMa2p SPB DL  VDD VDD sg13_lv_pmos w=1u l=0.13u  ; NAND pull-up, parallel
XMa3n SP  SPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; inverter: logic minimum
XMa3p SP  SPB VDD VDD sg13_lv_pmos w=1u   l=0.13u  ; inverter: logic minimum, PMOS 2x
* SN = NOR(DH, DL) (D = -1)
XMb1n SN  DH  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down, parallel: logic minimum
XMb2n SN  DL  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down, parallel
XMb1p NB1 DH  VDD VDD sg13_lv_pmos w=2u   l=0.13u   ; series stack: 2x
XMb2p SN  DL  NB1 VDD sg13_lv_pmos w=2u   l=0.13u  ; series stack with XMb1p: 2x
* SM = NOR(SP, SN) (D = 0)
XMc1n SM  SP  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down, parallel: logic minimum
XMc2n SM  SN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; NOR pull-down, parallel
XMc1p NC1 SP  VDD VDD sg13_lv_pmos w=2u   l=0.13u  ; NOR series stack: 2x
XMc2p SM  SN  NC1 VDD sg13_lv_pmos w=2u   l=0.13u  ; NOR series stack: 2x
* GPB = NAND(EN, SP): VREFP leg gate, low = on; drives 12 um of PMOS gate (about 50 fF)
XMg1n GPB EN  NG1 VSS sg13_lv_nmos w=2u l=0.13u  ; series stack, 2 um: the gate drives ~50 fF of VREFP leg in < 0.2 ns
XMg2n NG1 SP  VSS VSS sg13_lv_nmos w=2u l=0.13u  ; series stack, as XMg1n
XMg1p GPB EN  VDD VDD sg13_lv_pmos w=2u l=0.13u  ; parallel pull-up, 2 um: turns the PMOS leg off fast (break before make)
XMg2p GPB SP  VDD VDD sg13_lv_pmos w=2u l=0.13u  ; parallel pull-up, as XMg1p
* GMB = NAND(EN, SM), GM = NOT GMB: VCM leg gates (GM drives 16 um NMOS at L = 0.5 um)
XMh1n GMB EN  NH1 VSS sg13_lv_nmos w=2u l=0.13u  ; series stack, 2 um
XMh2n NH1 SM  VSS VSS sg13_lv_nmos w=2u l=0.13u  ; series stack, 2 um
XMh1p GMB EN  VDD VDD sg13_lv_pmos w=2u l=0.13u  ; parallel pull-up, 2 um
XMh2p GMB SM  VDD VDD sg13_lv_pmos w=2u l=0.13u  ; parallel pull-up, 2 um
XMh3n GM  GMB VSS VSS sg13_lv_nmos w=2u l=0.13u  ; inverter driving the 16/0.5 um VCM NMOS gate (~60 fF)
XMh3p GM  GMB VDD VDD sg13_lv_pmos w=4u l=0.13u  ; inverter PMOS, 2x W
* GNB = NAND(EN, SN), GN = NOT GNB: VREFN leg gate
XMk1n GNB EN  NK1 VSS sg13_lv_nmos w=1u l=0.13u  ; series stack: 2x the logic NMOS (the VREFN leg gate is small, ~10 fF)
XMk2n NK1 SN  VSS VSS sg13_lv_nmos w=1u l=0.13u  ; series stack: 2x
XMk1p GNB EN  VDD VDD sg13_lv_pmos w=1u l=0.13u  ; parallel pull-up
XMk2p GNB SN  VDD VDD sg13_lv_pmos w=1u l=0.13u  ; parallel pull-up
XMk3n GN  GNB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; inverter driving the 4/0.2 um VREFN leg gate
XMk3p GN  GNB VDD VDD sg13_lv_pmos w=2u l=0.13u  ; inverter PMOS, 2x W
.ends capdac
