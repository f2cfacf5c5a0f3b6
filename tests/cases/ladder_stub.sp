* ------------------------------------------------------------------------------------------
* ladder_stub.sp
* Ideal 3:2:3 ladder for the tap bench test
* ------------------------------------------------------------------------------------------
.param rtop=3k rbottom=3k
.subckt ladder VRLP VRLN VTH_HI VTH_LO VSS
R1 VRLP   VTH_HI {rtop}
R2 VTH_HI VTH_LO 2k
R3 VTH_LO VRLN   {rbottom}
.ends ladder
