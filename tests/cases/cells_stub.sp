* ------------------------------------------------------------------------------------------
* cells_stub.sp
* Resistor stand-ins for the op-amp's benches, with a breaker
* ------------------------------------------------------------------------------------------
.param tbreak=150n vdd=1.2

* Op-amp: OUT follows INP, N and B near mid-rail
.subckt ota INP INN OUT VBP VBPC VBO VBNC VDD VSS
Eout OUT VSS INP VSS 1
Rn   VDD N 1k
Rng  N   VSS 1k
Rb   VDD B 1k
Rbg  B   VSS 1k
Rin  INN VSS 1meg
Bbrk BRK VSS I={time >= tbreak ? (v(BRK) > 0.5 ? 1m : -1m) : v(BRK)/1k}
.ends ota

.subckt bias IBIAS VBP VBPC VBO VBNC VDD VSS
Ri   IBIAS VSS 10k
Rp   VBP   VSS 1meg
Ro   VBO   VSS 1meg
Rc   VBNC  VSS 1meg
.ends bias

.subckt capdac VIN SUM OUT VREFP VCM VREFN P1 P1B P1E P1EB P2 P2B DH DL DONEH DONEL VDD VSS
Cf   SUM OUT 1.5p
Cs   SUM BS  1.5p
Rs   BS  VIN 100
.ends capdac

* Kit devices
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
R1 d s 1k
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
R1 d s 1k
.ends sg13_lv_pmos
.subckt cap_cmim plus minus w=1u l=1u
C1 plus minus 1p
.ends cap_cmim
