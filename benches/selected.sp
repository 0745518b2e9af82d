* selected.sp  current drawn from the selected node
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels and the buffer runs in unity gain on
* the bus. Node 0 sits at the bottom and then at the top of the range, the
* open channels at the opposite end, so their leakage onto the bus returns
* through the closed switch as well.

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
let selected_low_na = 1e9 * abs(i(vsrc0))
print selected_low_na
set low = $&selected_low_na
alterparam swap=1
reset
op
let selected_top_na = 1e9 * abs(i(vsrc0))
let each = vector(2)
let each[0] = $low
let each[1] = selected_top_na
let selected_na = vecmax(each)
print selected_top_na selected_na
.endc
.end
