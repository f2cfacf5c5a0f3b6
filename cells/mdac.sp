* mdac: the bugle-mdac 1.5-bit residue stage, wiring only.
* Not listed in signoff's [library] cells: decks .include this file, and signoff supplies the
* leaf blocks (ota, bias, capdac, cmp_n, cmp_p, ladder, phasegen). It includes no leaf file.
*
* VRES - VCM = 2 (VIN - VCM) - D VREF,  D = DH + DL - 1
*   DH = VIN > VTH_HI (0.615 V, cmp_n),  DL = VIN > VTH_LO (0.465 V, cmp_p)
* CLK high is P1 (sample), low is P2 (amplify).
* The comparators track VIN while P1E is high and hold it from P1E falling, the same instant
* at which the capacitor array's charge is frozen (second review, case 2): a preceding stage
* may release VIN right after this stage's P1 ends.
* The ladder has its own reference pins VRLP and VRLN, so no block draws DC current from
* VREFP, VCM, VREFN or VSUM (design review DR2).
.subckt mdac VIN VRES VREFP VCM VREFN VRLP VRLN VSUM IBIAS CLK DH DL VDD VSS
Xpg   CLK P1 P1B P1E P1EB P2 P2B STROBE VDD VSS phasegen
Xlad  VRLP VRLN VTH_HI VTH_LO VSS ladder
Xcmph VIN VTH_HI STROBE P1E P1EB DH VDD VSS cmp_n
Xcmpl VIN VTH_LO STROBE P1E P1EB DL VDD VSS cmp_p
Xdac  VIN SUM VRES VREFP VCM VREFN P1 P1B P1E P1EB P2 P2B DH DL VDD VSS capdac
Xota  VSUM SUM VRES VBP VBNC VDD VSS ota
Xbias IBIAS VBP VBNC VDD VSS bias
.ends mdac
