* leakage.sp  leakage into the deselected nodes
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels and the buffer runs in unity gain on
* the bus. The open channels sit at the opposite end of the range, once with
* node 0 at the bottom and once at the top.

.param vdd=1.2 vtop={vdd-0.65}
.include static.inc

* node levels, swapped between the two runs
.param swap=0
vsrc0   src0  0     {swap ? vtop : 0.1}
vsrc1   src1  0     {swap ? 0.1 : vtop}
vsrc2   src2  0     {swap ? 0.1 : vtop}
vsrc3   src3  0     {swap ? 0.1 : vtop}

.control
set num_threads=1
op
let leak = vector(3)
let leak[0] = abs(i(vsrc1))
let leak[1] = abs(i(vsrc2))
let leak[2] = abs(i(vsrc3))
let leak_na = 1e9 * vecmax(leak)
print leak_na
alterparam swap=1
reset
op
let leak = vector(3)
let leak[0] = abs(i(vsrc1))
let leak[1] = abs(i(vsrc2))
let leak[2] = abs(i(vsrc3))
let leak_na = 1e9 * vecmax(leak)
print leak_na
.endc
.end
