* ------------------------------------------------------------------------------------------
* area_block.sp
* Three devices of known area for the estimate
* ------------------------------------------------------------------------------------------
.subckt area_block A B VDD VSS
XM1 A B VSS VSS sg13_lv_nmos w=2u l=1u ng=2 ; 1 x (2 + 0.9) = 2.9 um2
XC1 A B cap_cmim w=10u l=10u
XR1 A B VSS rppd w=1u l=3u
.ends area_block
