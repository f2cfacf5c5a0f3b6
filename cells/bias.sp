* ------------------------------------------------------------------------------------------
* bias.sp
* Op-amp bias lines from the 10 uA bench current
* ------------------------------------------------------------------------------------------
.subckt bias IBIAS VBP VBPC VBO VBNC VDD VSS

* Input mirror
XMni IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u
XMnp VBP   IBIAS VSS VSS sg13_lv_nmos w=4u l=1u         ; 20 uA
XMno VBO   IBIAS VSS VSS sg13_lv_nmos w=4u l=1u         ; 20 uA
XMnq VBPC  IBIAS VSS VSS sg13_lv_nmos w=2u l=1u

* VBP, stage 1 and 2 sources
* No capacitor, and the diode at 20 uA: the tail's and loads' gates (about 3 pF) then put the
* line's mode near 12 MHz, which settles within the phase after each step's kick.
XMpd VBP   VBP   VDD VDD sg13_lv_pmos w=20u l=1u ng=4

* VBO, output stage source
* The diode is at the output source's length, so the pair is an 18:1 mirror. The capacitor keeps
* the diode's noise out of the sampling band, and leaves the kick from the output source's Cgd a
* decay of about 7 ns (the diode's 0.32 mS on 2.3 pF). It is MIM because a MOS gate 10 um long
* adds its channel's noise to the line above a few megahertz.
XMod VBO   VBO   VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XCo  VBO   VDD   cap_cmim w=38u l=38u                  ; 2.2 pF

* VBPC, stage-2 load cascodes
XMqd VBPC  VBPC  VG  VDD sg13_lv_pmos w=9u l=0.5u
XMqf VG    VBPC  VDD VDD sg13_lv_pmos w=2u l=2u      ; triode foot: the loads' VSD

* VBNC
XMpc VBNC  VBP   VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XMcd VBNC  VBNC  VF  VSS sg13_lv_nmos w=4u l=0.5u
XMcf VF    VBNC  VSS VSS sg13_lv_nmos w=1u l=1u      ; triode foot: VF, the drivers' VDS
.ends bias
