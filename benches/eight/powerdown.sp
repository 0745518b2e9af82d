* powerdown.sp  pad current of the powered-down tap
* ----------------------------------------------------------------------------
* Three copies of the tap without its control, powered down with channel 0
* still closed on its node, hold the pad at 0.1 V, at VDD - 0.65 V and at
* vdd. A current the tap sinks from the pad is positive. The row takes the
* larger of the first two, and the figure at vdd is stated.

.param vdd=1.2
.include ../../cells/lyntap_mux8.spice
.include ../../cells/lyntap_bias.spice
.include ../../cells/lyntap_core.spice
.include ../../cells/lyntap_iso.spice

* supply and static control
vdd     vdd   0     {vdd}
vpd     pd_ana 0    {vdd}
vpark   park  0     0
vch0    ch0   0     {vdd}
vch1    ch1   0     0
vch2    ch2   0     0
vch3    ch3   0     0
vch4    ch4   0     0
vch5    ch5   0     0
vch6    ch6   0     0
vch7    ch7   0     0

* node levels
vsrc0   src0  0     0.10
vsrc1   src1  0     0.20
vsrc2   src2  0     0.30
vsrc3   src3  0     {vdd - 0.65}
vsrc4   src4  0     0
vsrc5   src5  0     {vdd}
vsrc6   src6  0     0.20
vsrc7   src7  0     0.30
rsrc0   src0  in0   10k
rsrc1   src1  in1   10k
rsrc2   src2  in2   10k
rsrc3   src3  in3   10k
rsrc4   src4  in4   10k
rsrc5   src5  in5   10k
rsrc6   src6  in6   10k
rsrc7   src7  in7   10k

* tap with the pad at the bottom of the range
ibias_lo  ibias_lo 0    1u
xmux_lo   in0 in1 in2 in3 in4 in5 in6 in7 ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 pd_ana pd_n_lo park out_lo bus_lo vdd 0 lyntap_mux8
xbias_lo  ibias_lo vbp_lo pd_ana pd_n_lo vdd 0                          lyntap_bias
xcore_lo  bus_lo out_lo out_lo vbp_lo pd_ana pd_n_lo vdd 0              lyntap_core
xiso_lo   out_lo pad_lo vdd 0 lyntap_iso
vpad_lo   pad_lo 0      0.10

* tap with the pad at the top of the range
ibias_hi  ibias_hi 0    1u
xmux_hi   in0 in1 in2 in3 in4 in5 in6 in7 ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 pd_ana pd_n_hi park out_hi bus_hi vdd 0 lyntap_mux8
xbias_hi  ibias_hi vbp_hi pd_ana pd_n_hi vdd 0                          lyntap_bias
xcore_hi  bus_hi out_hi out_hi vbp_hi pd_ana pd_n_hi vdd 0              lyntap_core
xiso_hi   out_hi pad_hi vdd 0 lyntap_iso
vpad_hi   pad_hi 0      {vdd - 0.65}

* tap with the pad at vdd
ibias_vd  ibias_vd 0    1u
xmux_vd   in0 in1 in2 in3 in4 in5 in6 in7 ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 pd_ana pd_n_vd park out_vd bus_vd vdd 0 lyntap_mux8
xbias_vd  ibias_vd vbp_vd pd_ana pd_n_vd vdd 0                          lyntap_bias
xcore_vd  bus_vd out_vd out_vd vbp_vd pd_ana pd_n_vd vdd 0              lyntap_core
xiso_vd   out_vd pad_vd vdd 0 lyntap_iso
vpad_vd   pad_vd 0      {vdd}

* rshunt gives the idle core nodes a DC path
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
let sunk_low_na = -1e9 * i(vpad_lo)
let sunk_high_na = -1e9 * i(vpad_hi)
let sunk_vdd_na = -1e9 * i(vpad_vd)
let pad_leak_na = (abs(sunk_low_na) + abs(sunk_high_na) + abs(abs(sunk_low_na) - abs(sunk_high_na))) / 2
print sunk_low_na sunk_high_na sunk_vdd_na pad_leak_na
.endc
.end
