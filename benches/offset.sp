* offset.sp  untrimmed offset of the buffer in unity gain
* ----------------------------------------------------------------------------

.param vdd=1.2
.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_core.spice

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0

* buffer in unity gain
xbias   ibias vbp   pd_ana pd_n vdd 0                lyntap_bias
xcore   inp   out   out   vbp   pd_ana pd_n vdd 0    lyntap_core
vin     inp   0     0.3
cload   out   0     20p

.control
set num_threads=1
op
let offset_mv = 1e3 * (v(out) - 0.3)
print offset_mv
.endc
.end
