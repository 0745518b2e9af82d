Lyntap buffer: tail current at both ends of the input range
* ----------------------------------------------------------------------------
* tail_op.sp  tail current beside the operating bench
* ----------------------------------------------------------------------------
* The operating bench's circuit, with the two stages instantiated on their
* own as in the bad-input bench, because the tail current is read from
* device probes, which only the schematic keeps. The supply current is
* printed too, so the datasheet script can hold it against the operating
* bench's.

.param vdd=1.2 vin=0.1
.include ../../cells/lyntap_bias.spice
.include ../../cells/lyntap_input.spice
.include ../../cells/lyntap_output.spice

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0

* buffer in unity gain
xbias   ibias vbp   pd_ana pd_n vdd 0                lyntap_bias
xinput  inp   out   out1  rise  vbp   pd_n  vdd 0    lyntap_input
xoutput out1  rise  out   vbp   pd_ana vdd  0        lyntap_output
vin     inp   0     {vin}
cload   out   0     20p

.control
set num_threads=1
op
let boost = @n.xinput.xmlim1.nsg13_lv_pmos[ids] + @n.xinput.xmlim2.nsg13_lv_pmos[ids] + @n.xinput.xmlim3.nsg13_lv_pmos[ids]
let tail_low_ua = 1e6 * abs(@n.xinput.xmtail.nsg13_lv_pmos[ids] + boost)
let idd_low_ua = -1e6 * i(vdd)
print tail_low_ua idd_low_ua
alterparam vin=0.43
reset
op
let boost = @n.xinput.xmlim1.nsg13_lv_pmos[ids] + @n.xinput.xmlim2.nsg13_lv_pmos[ids] + @n.xinput.xmlim3.nsg13_lv_pmos[ids]
let tail_high_ua = 1e6 * abs(@n.xinput.xmtail.nsg13_lv_pmos[ids] + boost)
let idd_high_ua = -1e6 * i(vdd)
print tail_high_ua idd_high_ua
.endc
.end
