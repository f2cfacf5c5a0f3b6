* ------------------------------------------------------------------------------------------
* capdac.sp
* Flip-around capacitors, switches and three-level DAC
* ------------------------------------------------------------------------------------------
.subckt capdac VIN SUM OUT VREFP VCM VREFN P1 P1B P1E P1EB P2 P2B DH DL DONEH DONEL VDD VSS

* Cs and Cf
* Separate 375 fF units, never m=, so that each draws its own mismatch.
XCs1 SUM BS cap_cmim w=15.76u l=15.76u
XCs2 SUM BS cap_cmim w=15.76u l=15.76u
XCs3 SUM BS cap_cmim w=15.76u l=15.76u
XCs4 SUM BS cap_cmim w=15.76u l=15.76u
XCf1 SUM BF cap_cmim w=15.76u l=15.76u
XCf2 SUM BF cap_cmim w=15.76u l=15.76u
XCf3 SUM BF cap_cmim w=15.76u l=15.76u
XCf4 SUM BF cap_cmim w=15.76u l=15.76u

* Sampling switches
* NMOS at L = 0.5 um: the kit's threshold falls with L, which carries VIN up to 0.62 V at ss_cold.
XMsn VIN P1  BS VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMsp VIN P1B BS VDD sg13_lv_pmos w=32u l=0.2u ng=8
XMfn VIN P1  BF VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMfp VIN P1B BF VDD sg13_lv_pmos w=32u l=0.2u ng=8

* Top-plate switch
* The dummy is sized from the switch's channel and overlap charge. While P1E falls the array side
* is the two sampling switches and the source (about 175 ohm), and OUT the output stage (about
* 120 ohm), so SUM takes 46 % of the channel charge, not half.
XMt  SUM P1E  OUT VSS sg13_lv_nmos w=6u    l=0.13u ng=2
XMtd SUM P1EB SUM VSS sg13_lv_nmos w=2.85u l=0.13u ng=1

* Cf to OUT
XMon BF P2  OUT VSS sg13_lv_nmos w=48u l=0.5u ng=8
XMop BF P2B OUT VDD sg13_lv_pmos w=96u l=0.2u ng=16

* DAC legs
XMrp VREFP GPB BS VDD sg13_lv_pmos w=12u l=0.2u ng=4
XMcn VCM   GM  BS VSS sg13_lv_nmos w=16u l=0.5u ng=4
XMcp VCM   GMB BS VDD sg13_lv_pmos w=6u  l=0.2u ng=2
XMrn VREFN GN  BS VSS sg13_lv_nmos w=4u  l=0.2u ng=2

* Fallback delay
* Four L = 1.15 um inverters: the VCM leg closes 1.7 to 3.6 ns after P2, beyond every
* comparator's completion at 0.05 mV from its threshold (2.3 ns at ss, -40 C).
XMd1n DA  P2 VSS VSS sg13_lv_nmos w=0.5u l=1.15u
XMd1p DA  P2 VDD VDD sg13_lv_pmos w=1u   l=1.15u
XMd2n DB  DA VSS VSS sg13_lv_nmos w=0.5u l=1.15u
XMd2p DB  DA VDD VDD sg13_lv_pmos w=1u   l=1.15u
XMd3n DC  DB VSS VSS sg13_lv_nmos w=0.5u l=1.15u
XMd3p DC  DB VDD VDD sg13_lv_pmos w=1u   l=1.15u
XMd4n P2D DC VSS VSS sg13_lv_nmos w=0.5u l=1.15u
XMd4p P2D DC VDD VDD sg13_lv_pmos w=1u   l=1.15u

* Completion arbiter
* The legs close on whichever comes first in P2: both comparators done (MD low, EN) or the
* fallback delay (MT low, VCM leg alone). The cross-coupled NAND pair and its filter keep the two
* grants exclusive if they arrive together. The fallback request is withdrawn once both are done,
* so that a held P2 has one static solution.
XMn1n ALLB DONEH NN1  VSS sg13_lv_nmos w=1u l=0.13u
XMn2n NN1  DONEL VSS  VSS sg13_lv_nmos w=1u l=0.13u
XMn1p ALLB DONEH VDD  VDD sg13_lv_pmos w=1u l=0.13u
XMn2p ALLB DONEL VDD  VDD sg13_lv_pmos w=1u l=0.13u

XMq1n MD  DONEL NQ1 VSS sg13_lv_nmos w=2u l=0.13u
XMq2n NQ1 DONEH NQ2 VSS sg13_lv_nmos w=2u l=0.13u
XMq3n NQ2 MT    NQ3 VSS sg13_lv_nmos w=2u l=0.13u
XMq4n NQ3 P2    VSS VSS sg13_lv_nmos w=2u l=0.13u
XMq1p MD  DONEL VDD VDD sg13_lv_pmos w=1u l=0.13u
XMq2p MD  DONEH VDD VDD sg13_lv_pmos w=1u l=0.13u
XMq3p MD  MT    VDD VDD sg13_lv_pmos w=1u l=0.13u
XMq4p MD  P2    VDD VDD sg13_lv_pmos w=1u l=0.13u

XMr1n MT  P2D  NR1 VSS sg13_lv_nmos w=2u l=0.13u
XMr2n NR1 ALLB NR2 VSS sg13_lv_nmos w=2u l=0.13u
XMr3n NR2 MD   NR3 VSS sg13_lv_nmos w=2u l=0.13u
XMr4n NR3 P2   VSS VSS sg13_lv_nmos w=2u l=0.13u
XMr1p MT  P2D  VDD VDD sg13_lv_pmos w=1u l=0.13u
XMr2p MT  ALLB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMr3p MT  MD   VDD VDD sg13_lv_pmos w=1u l=0.13u
XMr4p MT  P2   VDD VDD sg13_lv_pmos w=1u l=0.13u

* Each grant rises only once its own node is a threshold below the other one.
XMgdp GD  MD  MT  VDD sg13_lv_pmos w=1u   l=0.13u
XMgdn GD  MD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMgtp GT  MT  MD  VDD sg13_lv_pmos w=1u   l=0.13u
XMgtn GT  MT  VSS VSS sg13_lv_nmos w=0.5u l=0.13u

XMe1n ENB GD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMe1p ENB GD  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMe2n EN  ENB VSS VSS sg13_lv_nmos w=1u   l=0.13u
XMe2p EN  ENB VDD VDD sg13_lv_pmos w=2u   l=0.13u

* Code: SP (D = +1), SN (D = -1), SM (D = 0, also the code DH > DL)
XMa1n SPB DH  NA1 VSS sg13_lv_nmos w=1u   l=0.13u
XMa2n NA1 DL  VSS VSS sg13_lv_nmos w=1u   l=0.13u
XMa1p SPB DH  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMa2p SPB DL  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XMa3n SP  SPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMa3p SP  SPB VDD VDD sg13_lv_pmos w=1u   l=0.13u

XMb1n SN  DH  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb2n SN  DL  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb1p NB1 DH  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XMb2p SN  DL  NB1 VDD sg13_lv_pmos w=2u   l=0.13u

XMc1n SM  SP  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMc2n SM  SN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMc1p NC1 SP  VDD VDD sg13_lv_pmos w=2u   l=0.13u
XMc2p SM  SN  NC1 VDD sg13_lv_pmos w=2u   l=0.13u

* Leg gates
* GMB = NOT (EN SM + GT): the fallback grant closes the VCM leg on its own.
XMg1n GPB EN  NG1 VSS sg13_lv_nmos w=2u l=0.13u
XMg2n NG1 SP  VSS VSS sg13_lv_nmos w=2u l=0.13u
XMg1p GPB EN  VDD VDD sg13_lv_pmos w=2u l=0.13u
XMg2p GPB SP  VDD VDD sg13_lv_pmos w=2u l=0.13u

XMh1n GMB EN  NH1 VSS sg13_lv_nmos w=2u l=0.13u
XMh2n NH1 SM  VSS VSS sg13_lv_nmos w=2u l=0.13u
XMh3n GMB GT  VSS VSS sg13_lv_nmos w=1u l=0.13u
XMh1p NH2 EN  VDD VDD sg13_lv_pmos w=4u l=0.13u
XMh2p NH2 SM  VDD VDD sg13_lv_pmos w=4u l=0.13u
XMh3p GMB GT  NH2 VDD sg13_lv_pmos w=4u l=0.13u
XMh4n GM  GMB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMh4p GM  GMB VDD VDD sg13_lv_pmos w=4u l=0.13u

XMk1n GNB EN  NK1 VSS sg13_lv_nmos w=1u l=0.13u
XMk2n NK1 SN  VSS VSS sg13_lv_nmos w=1u l=0.13u
XMk1p GNB EN  VDD VDD sg13_lv_pmos w=1u l=0.13u
XMk2p GNB SN  VDD VDD sg13_lv_pmos w=1u l=0.13u
XMk3n GN  GNB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMk3p GN  GNB VDD VDD sg13_lv_pmos w=2u l=0.13u

* Wire loads until drawn
* Estimated route length x 0.1 fF/um (Metal2 over field, fringe included)
Cw_bs   BS   VSS 15f
Cw_bf   BF   VSS 15f
Cw_p1   P1   VSS 6f
Cw_p1b  P1B  VSS 6f
Cw_p1e  P1E  VSS 2f
Cw_p1eb P1EB VSS 2f
Cw_p2   P2   VSS 5f
Cw_p2b  P2B  VSS 4f
Cw_gpb  GPB  VSS 3f
Cw_gm   GM   VSS 3f
Cw_gmb  GMB  VSS 3f
Cw_gn   GN   VSS 3f
Cw_en   EN   VSS 2f
Cw_gt   GT   VSS 1f
.ends capdac
