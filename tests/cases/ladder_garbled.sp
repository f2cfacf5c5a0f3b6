* ------------------------------------------------------------------------------------------
* ladder_garbled.sp
* Ladder stub cut off after its first unit
* ------------------------------------------------------------------------------------------
.subckt ladder VRLP VRLN VTH_HI VTH_LO VSS
R1 VRLP   VTH_HI 3k
R2 VTH_HI
