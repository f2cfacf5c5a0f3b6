A deck with an unknown node in a measure, written for the runner's test: ngspice reports an error
* ------------------------------------------------------------------------------------------
* broken.sp
* A deck that cannot run
* ------------------------------------------------------------------------------------------
V1 a 0 1
R1 a 0 1k
.control
op
let x = v(nonexistent)
echo "x = $&x"
.endc
.end
