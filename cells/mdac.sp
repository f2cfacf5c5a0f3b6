* ------------------------------------------------------------------------------------------
* mdac.sp
* 1.5-bit residue stage, wiring only
* ------------------------------------------------------------------------------------------
* Decks include this file, and signoff supplies the leaf blocks, so it includes no leaf file.
.subckt mdac VIN VRES VREFP VCM VREFN VRLP VRLN VSUM IBIAS CLK DH DL VDD VSS
Xpg   CLK P1 P1B P1E P1EB P2 P2B STROBE VDD VSS phasegen
Xlad  VRLP VRLN VTH_HI VTH_LO VSS ladder
* The comparators' PMOS track switches open on STROBE, not on P1EB, which comes late for the
* top-plate dummy.
Xcmph VIN VTH_HI STROBE P1E STROBE DH DONEH VDD VSS cmp_n
Xcmpl VIN VTH_LO STROBE P1E STROBE DL DONEL VDD VSS cmp_p
Xdac  VIN SUM VRES VREFP VCM VREFN P1 P1B P1E P1EB P2 P2B DH DL DONEH DONEL VDD VSS capdac
Xota  VSUM SUM VRES VBP VBPC VBO VBNC VDD VSS ota
Xbias IBIAS VBP VBPC VBO VBNC VDD VSS bias
Xw    VIN VRES SUM VSUM VREFP VCM VREFN VRLP VRLN CLK VTH_HI VTH_LO DH DL DONEH DONEL
+     VBP VBPC VBO VBNC VSS mdac_wires
.ends mdac

* ------------------------------------------------------------------------------------------
* Stage wire loads
* ------------------------------------------------------------------------------------------
* Estimated route length x 0.1 fF/um (Metal2 over field, fringe included). A 0.5 um Metal2
* line over field is 0.08 fF/um by the kit's Magic extraction rules (ihp-sg13g2-extract.tech:
* 18.2 aF/um2 area, 34.8 aF/um fringe per edge); the rest allows for neighbours.
* The loop benches place the same loads on their own nets. The phase lines carry their routes
* in phasegen, and the op-amp's output stage its run to the pin in ota.
.subckt mdac_wires VIN VRES SUM VSUM VREFP VCM VREFN VRLP VRLN CLK VTH_HI VTH_LO DH DL
+     DONEH DONEL VBP VBPC VBO VBNC VSS

* Signal path
Cw_sum   SUM    VSS 10f  ; 100 um, array top plates to INN
Cw_vres  VRES   VSS 30f  ; 300 um, op-amp to the Cf and top-plate switches and the pin
Cw_vin   VIN    VSS 20f  ; 200 um, pin to the sampling switches and both comparators
Cw_vsum  VSUM   VSS 20f  ; 200 um, pin to INP past the array

* References
Cw_vrefp VREFP  VSS 10f  ; 100 um, pin to the DAC legs
Cw_vcm   VCM    VSS 10f  ; 100 um
Cw_vrefn VREFN  VSS 10f  ; 100 um
Cw_vrlp  VRLP   VSS 10f  ; 100 um, pin to the ladder
Cw_vrln  VRLN   VSS 10f  ; 100 um

* Clock and decisions
Cw_clk   CLK    VSS 10f  ; 100 um, pin to phasegen
Cw_vthh  VTH_HI VSS 5f   ; 50 um, ladder to cmp_n
Cw_vthl  VTH_LO VSS 5f   ; 50 um, ladder to cmp_p
Cw_dh    DH     VSS 15f  ; 150 um, cmp_n to the decoder and the pin
Cw_dl    DL     VSS 15f  ; 150 um
Cw_doneh DONEH  VSS 8f   ; 80 um, cmp_n to the arbiter
Cw_donel DONEL  VSS 8f   ; 80 um

* Bias lines
Cw_vbp   VBP    VSS 15f  ; 150 um, bias to the op-amp
Cw_vbpc  VBPC   VSS 15f  ; 150 um
Cw_vbo   VBO    VSS 15f  ; 150 um
Cw_vbnc  VBNC   VSS 15f  ; 150 um
.ends mdac_wires
