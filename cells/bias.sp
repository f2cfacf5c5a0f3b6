* ------------------------------------------------------------------------------------------
* bias.sp
* Op-amp bias lines from the 10 uA bench current
* ------------------------------------------------------------------------------------------
.subckt bias IBIAS VBP VBPC VBO VBNC VDD VSS

* Input mirror
XMni IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u
XMnp VBP   IBIAS VSS VSS sg13_lv_nmos w=2u l=1u
XMno VBO   IBIAS VSS VSS sg13_lv_nmos w=2u l=1u
XMnq VBPC  IBIAS VSS VSS sg13_lv_nmos w=2u l=1u

* VBP, stage 1 and 2 sources
* No series resistor: an RC between diode and line integrates each step's kick over several
* cycles and shows up as a slow residue error. The capacitor alone holds the line.
XMpd VBP   VBP   VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XCp  VBP   VDD   cap_cmim w=60u l=60u

* VBO, output stage source
* Its own diode, so the output source's Cgd kick never reaches the stage-2 loads. 29 pF keeps the
* kick's closed-loop doublet near 2 MHz under 3 uV.
XMod VBO   VBO   VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XCo  VBO   VDD   cap_cmim w=70u l=70u
XCo2 VBO   VDD   cap_cmim w=70u l=70u
XCo3 VBO   VDD   cap_cmim w=70u l=70u
XCo4 VBO   VDD   cap_cmim w=70u l=70u

* VBPC, stage-2 load cascodes
XMqd VBPC  VBPC  VG  VDD sg13_lv_pmos w=9u l=0.5u
XMqf VG    VBPC  VDD VDD sg13_lv_pmos w=2u l=2u      ; triode foot: the loads' VSD
XCq  VBPC  VDD   cap_cmim w=40u l=40u

* VBNC
XMpc VBNC  VBP   VDD VDD sg13_lv_pmos w=10u l=1u ng=2
XMcd VBNC  VBNC  VF  VSS sg13_lv_nmos w=4u l=0.5u
XMcf VF    VBNC  VSS VSS sg13_lv_nmos w=1u l=1u      ; triode foot: VF, the drivers' VDS
XCn  VBNC  VSS   cap_cmim w=40u l=40u
.ends bias
