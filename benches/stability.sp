* stability.sp  loop gain of the buffer with the pad load
* ----------------------------------------------------------------------------
* The unity-gain wire is broken by a series source between out and inn. The
* input is a gate, so this voltage injection gives the loop gain exactly.

.param vdd=1.2 cload=20p
.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_core.spice
.include ../cells/lyntap_iso.spice

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0

* buffer
xbias   ibias vbp   pd_ana pd_n vdd 0                lyntap_bias
xcore   inp   inn   out   vbp   pd_ana pd_n vdd 0    lyntap_core
xiso    out   pad   0                                lyntap_iso

* input, loop break and pad load
vin     src   0     0.3
rsrc    src   inp   10k
vinj    inn   out   dc 0 ac 1
cpad    pad   0     {cload}
rpad    pad   0     1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_ua = 1e6 * abs(@n.xcore.xinput.xmtail.nsg13_lv_pmos[ids])
print tail_ua
ac dec 40 1 1g
let loop = -v(out) / v(inn)
let first = v(xcore.out1) / v(inn)
let a0_db = db(loop[0])
let a1_db = db(first[0])
print a0_db a1_db
let t_re = real(loop)
let t_im = imag(loop)
wrdata loop.txt t_re t_im
.endc
.end
