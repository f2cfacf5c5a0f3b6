bugle-mdac ladder_tap bench
* ------------------------------------------------------------------------------------------
* ladder_tap.sp
* Static tap error of the threshold ladder
* ------------------------------------------------------------------------------------------

* Ladder between ideal references
Vrlp  vrlp 0 dc 0.84
Vrln  vrln 0 dc 0.24
Xlad  vrlp vrln vth_hi vth_lo 0 ladder

.control

* Operating point
* A fresh plot, so that a failed run leaves no tap voltage behind.
setplot new
op
let ran = 0
if length(v(vth_hi)) eq 1
  let ran = 1
end
if ran eq 0
  echo "ladder_tap: no operating point, no figure"
  quit 1
end

* Tap errors against 5/8 and 3/8 of the span
let vth_hi_err_mv = 1e3*abs(v(vth_hi) - 0.615)
let vth_lo_err_mv = 1e3*abs(v(vth_lo) - 0.465)
let tap_err_mv = vth_lo_err_mv
if vth_hi_err_mv gt vth_lo_err_mv
  let tap_err_mv = vth_hi_err_mv
end
print vth_hi_err_mv vth_lo_err_mv tap_err_mv
quit 0

.endc
.end
