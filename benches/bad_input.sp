* bad_input.sp  a node below the input range
* ----------------------------------------------------------------------------
* First run: the selected node sits at 0 V, below the range. The buffer
* follows it as far down as its output goes, and the tail current must stay
* within the limit that the limiter sets. Second run: a deselected node sits
* at 0 V while the selected one is at the top of the range.

.param vdd=1.2 vtop={vdd-0.65}
.include static.inc

* node levels, node 0 or node 1 at 0 V
.param deselected=0
vsrc0   src0  0     {deselected ? vtop : 0}
vsrc1   src1  0     {deselected ? 0 : 0.2}
vsrc2   src2  0     0.3
vsrc3   src3  0     {vtop}

.control
set num_threads=1
op
let boost = @n.xcore.xinput.xmlim1.nsg13_lv_pmos[ids] + @n.xcore.xinput.xmlim2.nsg13_lv_pmos[ids] + @n.xcore.xinput.xmlim3.nsg13_lv_pmos[ids]
let tail_ua = 1e6 * abs(@n.xcore.xinput.xmtail.nsg13_lv_pmos[ids] + boost)
let pad_mv = 1e3 * v(pad)
print tail_ua pad_mv
alterparam deselected=1
reset
op
let leak_bad_na = 1e9 * abs(i(vsrc1))
print leak_bad_na
.endc
.end
