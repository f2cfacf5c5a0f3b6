* The cells of bench opamp_ol
* ota, extracted by Magic
.subckt ota INP INN OUT VBP VBPC VBO VBNC VDD VSS
.ends ota
