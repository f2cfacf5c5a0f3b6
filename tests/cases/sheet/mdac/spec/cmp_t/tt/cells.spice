* The cells of bench cmp_t
* ladder
.subckt ladder VRLP VRLN VTH_HI VTH_LO VSS
.ends ladder
