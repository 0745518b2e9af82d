* stage_step.sp  large steps of the buffer from an ideal source
* ----------------------------------------------------------------------------
* A rising 0.1 to 0.4 V step at 1 us and the falling one at 11 us, straight
* into the buffer, with the pad load of the run.

.param cload=@cload@

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0

* buffer
xbias   ibias vbp   pd_ana pd_n vdd 0                lyntap_bias
xcore   inp   out   out   vbp   pd_ana pd_n vdd 0    lyntap_core
xiso    out   pad   vdd 0 lyntap_iso
vin     inp   0     pwl(0 0.1 1u 0.1 1.01u 0.4 11u 0.4 11.01u 0.1)
cpad    pad   0     {cload}
rpad    pad   0     1meg

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 21u
wrdata stage_step.txt v(inp) v(out) v(xcore.out1) v(xcore.rise) v(pad)
.endc
.end
