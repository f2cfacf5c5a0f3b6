* bias: the op-amp's bias mirror, fed by a 10 uA bench current pushed into IBIAS.
* VBP   PMOS gate line: every PMOS current source of the ota copies XMpd (L = 1 um, 1 uA/um).
* VBNC  gate of the ota's NMOS cascodes (0.52 ... 0.61 V): one cascode VGS plus about 0.15 V for the stage-2
*       drivers' VDS, made by a wide-swing (triode foot) stack at the cascodes' current density.
* Branch currents: 10 (IBIAS) + 10 (VBP diode) + 10 (VBNC stack) = 30 uA, budget 60 uA.
.subckt bias IBIAS VBP VBNC VDD VSS
XMni IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u        ; input diode: 10 uA at 5 uA/um, L = 1 um for matching
XMnp VBP   IBIAS VSS VSS sg13_lv_nmos w=2u l=1u        ; 1:1 copy of the input current into the VBP diode
XMpd VBP   VBP   VDD VDD sg13_lv_pmos w=10u l=1u ng=2  ; VBP reference diode: 10 uA at 1 uA/um, |VGS| about 0.5 V
XMpc VBNC  VBP   VDD VDD sg13_lv_pmos w=10u l=1u ng=2  ; 10 uA into the VBNC stack
XMcd VBNC  VBNC  VF  VSS sg13_lv_nmos w=2u l=0.5u      ; diode, cascode replica: 5 uA/um, the density of the ota's cascodes
XMcf VF    VBNC  VSS VSS sg13_lv_nmos w=1u l=1u        ; triode foot: VF 0.11 ... 0.17 V over corners, the drivers' VDS
.ends bias
