* leakage.sp  leakage into the seven deselected nodes
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels and the buffer runs in unity gain on
* the bus. The open channels sit at the opposite end of the range, once with
* node 0 at the bottom and once at the top.

.param vdd=1.2 vtop={vdd-0.65}

* node levels, swapped between the two runs
.param swap=0 pdown=0
.param near={swap ? vtop : 0.1} far={swap ? 0.1 : vtop}
.include static.inc

.control
set num_threads=1
op
let leak = vector(7)
let leak[0] = abs(i(vsrc1))
let leak[1] = abs(i(vsrc2))
let leak[2] = abs(i(vsrc3))
let leak[3] = abs(i(vsrc4))
let leak[4] = abs(i(vsrc5))
let leak[5] = abs(i(vsrc6))
let leak[6] = abs(i(vsrc7))
let leak_low_na = 1e9 * vecmax(leak)
print leak_low_na
set low = $&leak_low_na
alterparam swap=1
reset
op
let leak = vector(7)
let leak[0] = abs(i(vsrc1))
let leak[1] = abs(i(vsrc2))
let leak[2] = abs(i(vsrc3))
let leak[3] = abs(i(vsrc4))
let leak[4] = abs(i(vsrc5))
let leak[5] = abs(i(vsrc6))
let leak[6] = abs(i(vsrc7))
let leak_top_na = 1e9 * vecmax(leak)
let each = vector(2)
let each[0] = $low
let each[1] = leak_top_na
let leak_na = vecmax(each)
print leak_top_na leak_na
.endc
.end
