bugle-mdac settle bench (own): the amplify phase held for 2 us
* Design review DR4 and DR5. One cycle with P2 held 2 us: VIN = 0.84 V (D = +1), so OUT makes
* the largest step, 0.25 to 0.84 V. The cascade-zero doublet's slow term is what moves after the
* normal sampling instant:
*   settle_tail_mv = |VRES at 48 ns into P2 (99.7 ns, where the residue bench samples) - VRES at 2 us|
*   settle_err_2us_mv = |VRES at 2 us - 0.84 V| (what is left when the tail has gone: finite gain)
.include fixtures/stage.sp
.include ../cells/mdac.sp
.param tper=2050n

Bvk vk 0 V=0.84

.control
option reltol=1e-5
save v(vres)
tran 0.1n 2050n
meas tran v48 find v(vres) at=99.7n
meas tran v2u find v(vres) at=2049.7n
let settle_tail_mv = abs(v48 - v2u)*1e3
let settle_err_2us_mv = abs(v2u - 0.84)*1e3
print settle_tail_mv settle_err_2us_mv
.endc
.end
