RC noise, known answer kT/C
* ------------------------------------------------------------------------------------------
* rc_noise.sp
* 1 kohm into 1 pF, noise raw file for the reader test
* ------------------------------------------------------------------------------------------
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
setplot new
noise v(out) v1 dec 50 1k 1T 1
setplot previous
set filetype=binary
write rc_noise.raw
.endc
.end
