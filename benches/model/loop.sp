* loop.sp  loop gain of the buffer at the step's final level
* ----------------------------------------------------------------------------
* The unity-gain wire is broken by a series source between out and inn, as
* in the stability bench, with the pad load of the run.

.param level=@level@ cload=@cload@

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0

* buffer
xbias   ibias vbp   pd_ana pd_n vdd 0                lyntap_bias
xcore   inp   inn   out   vbp   pd_ana pd_n vdd 0    lyntap_core
xiso    out   pad   vdd 0 lyntap_iso
vin     src   0     {level}
rsrc    src   inp   10k

* loop break and pad load
vinj    inn   out   dc 0 ac 1
cpad    pad   0     {cload}
rpad    pad   0     1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1 1g
let loop = -v(out) / v(inn)
let t_re = real(loop)
let t_im = imag(loop)
wrdata loop.txt t_re t_im
.endc
.end
