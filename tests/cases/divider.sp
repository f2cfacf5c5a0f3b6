A resistive divider with a known output, written for the runner's test
* ------------------------------------------------------------------------------------------
* divider.sp
* Resistive divider for the runner test
* ------------------------------------------------------------------------------------------
V1 a 0 1.2
R1 a b 3k
R2 b 0 1k
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end
