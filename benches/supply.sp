bugle-mdac supply bench: average VDD current of the whole stage at 10 MS/s
* Architecture, section 7 (supply). A dummy cycle, then three cycles with VIN = 0.30, 0.54 and
* 0.80 V (D = -1, 0, +1). idd_ma is the VDD source's average current over those three whole
* cycles (100 ... 400 ns). The bench's own sources (references, VIN, CLK, the next stage's load on
* its own supply) are not in it.

.include fixtures/stage.sp
.include ../cells/mdac.sp

Bvk vk 0 V={floor(time/tper) < 2 ? 0.30 : (floor(time/tper) < 3 ? 0.54 : 0.80)}

.control
save i(vdd)
tran 0.1n 400n
meas tran iavg avg i(vdd) from=100n to=400n
let idd_ma = abs(iavg)*1e3
print idd_ma
.endc
.end
