* The cells of bench residue
* ota, extracted by Magic
.subckt ota INP INN OUT VBP VBPC VBO VBNC VDD VSS
.ends ota
