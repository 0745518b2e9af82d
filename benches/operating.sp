* operating.sp  operating point of the buffer at both ends of the range
* ----------------------------------------------------------------------------

.param vdd=1.2 vin=0.1
.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_core.spice

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0

* buffer in unity gain
xbias   ibias vbp   pd_ana pd_n vdd 0                lyntap_bias
xcore   inp   out   out   vbp   pd_ana pd_n vdd 0    lyntap_core
vin     inp   0     {vin}
cload   out   0     20p

.control
set num_threads=1
op
let vsd1_low_mv = 1e3 * (v(xcore.xinput.tail) - v(xcore.out1))
let vsd2_low_mv = 1e3 * (v(xcore.xinput.tail) - v(xcore.xinput.diode))
let vgs3_low_mv = 1e3 * v(xcore.xinput.diode)
let out1_low_mv = 1e3 * v(xcore.out1)
let vsd_tail_low_mv = 1e3 * (v(vdd) - v(xcore.xinput.tail))
let idd_low_ua = -1e6 * i(vdd)
print vsd1_low_mv vsd2_low_mv vgs3_low_mv out1_low_mv vsd_tail_low_mv idd_low_ua
alterparam vin=0.43
reset
op
let vsd1_high_mv = 1e3 * (v(xcore.xinput.tail) - v(xcore.out1))
let vsd2_high_mv = 1e3 * (v(xcore.xinput.tail) - v(xcore.xinput.diode))
let vgs3_high_mv = 1e3 * v(xcore.xinput.diode)
let out1_high_mv = 1e3 * v(xcore.out1)
let vsd_tail_high_mv = 1e3 * (v(vdd) - v(xcore.xinput.tail))
let idd_high_ua = -1e6 * i(vdd)
print vsd1_high_mv vsd2_high_mv vgs3_high_mv out1_high_mv vsd_tail_high_mv idd_high_ua
.endc
.end
