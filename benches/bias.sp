* bias.sp  reference diode and vbp line with 1 uA in
* ----------------------------------------------------------------------------
* The host draws 1 uA out of ibias. Running, vbp follows the diode through
* the pass switches; in power-down the pull-up holds vbp at vdd while the
* diode keeps sinking the reference.

.param vdd=1.2
.include ../cells/lyntap_bias.spice

* supply, reference and power-down level
.param down=0
vdd     vdd    0     {vdd}
ibias   ibias  0     1u
vpd     pd_ana 0     {down * vdd}
xbias   ibias  vbp   pd_ana pd_n vdd 0   lyntap_bias

.control
set num_threads=1

* running
op
let vsg_mv = 1e3 * (vdd - v(ibias))
let vbp_mv = 1e3 * (vdd - v(vbp))
let pd_n_v = v(pd_n)
print vsg_mv vbp_mv pd_n_v

* power-down
alterparam down = 1
reset
op
let vsg_down_mv = 1e3 * (vdd - v(ibias))
let vbp_down_mv = 1e3 * (vdd - v(vbp))
let pd_n_down_v = v(pd_n)
print vsg_down_mv vbp_down_mv pd_n_down_v
.endc
.end
