Lyntap input stage: tail boost against input difference
* ----------------------------------------------------------------------------
* boost.sp  tail boost of the input stage, dc sweep
* ----------------------------------------------------------------------------

.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_input.spice

.param vdd=1.2
.param vcm=0.3
.param vout1=0.262

* supply, reference and static control
Vdd     vdd    0      {vdd}
Ibias   ibias  0      1u
Vpd     pd_ana 0      0

* input difference around the common mode
Vcm     cm     0      {vcm}
Vdiff   diff   0      0
Einp    inp    cm     diff 0  0.5
Einn    inn    cm     diff 0 -0.5

* out1 held at its closed-loop level, so the pair drains keep their V_SD
Vout1   out1   0      {vout1}

xbias   ibias vbp pd_ana pd_n vdd 0 lyntap_bias
xdut    inp inn out1 vbp pd_n vdd 0 lyntap_input

.control
set num_threads=1

save @n.xdut.xmtail.nsg13_lv_pmos[ids]
save @n.xdut.xm1.nsg13_lv_pmos[ids] @n.xdut.xm1a.nsg13_lv_pmos[ids] @n.xdut.xm1b.nsg13_lv_pmos[ids]
save @n.xdut.xm2.nsg13_lv_pmos[ids] @n.xdut.xm2a.nsg13_lv_pmos[ids] @n.xdut.xm2b.nsg13_lv_pmos[ids]
save @n.xdut.xmbst1.nsg13_lv_pmos[ids] @n.xdut.xmbst2.nsg13_lv_pmos[ids]
save @n.xdut.xmbst3.nsg13_lv_pmos[ids] @n.xdut.xmbst4.nsg13_lv_pmos[ids]

dc Vdiff -0.3 0.3 1m

* side totals, main device and both sense fingers
let side1 = @n.xdut.xm1.nsg13_lv_pmos[ids] + @n.xdut.xm1a.nsg13_lv_pmos[ids] + @n.xdut.xm1b.nsg13_lv_pmos[ids]
let side2 = @n.xdut.xm2.nsg13_lv_pmos[ids] + @n.xdut.xm2a.nsg13_lv_pmos[ids] + @n.xdut.xm2b.nsg13_lv_pmos[ids]
let spread = abs(side1 - side2)
let boost = @n.xdut.xmbst1.nsg13_lv_pmos[ids] + @n.xdut.xmbst2.nsg13_lv_pmos[ids] + @n.xdut.xmbst3.nsg13_lv_pmos[ids] + @n.xdut.xmbst4.nsg13_lv_pmos[ids]
let tail = @n.xdut.xmtail.nsg13_lv_pmos[ids] + boost

* quiescent point
meas dc tail_rest find tail at=0
meas dc boost_rest find boost at=0
meas dc tail_peak max tail

* slope of the boost between 0.1 and 0.5 I_B on each side
meas dc spread_p1 find spread when boost=0.1u rise=1
meas dc spread_p5 find spread when boost=0.5u rise=1
meas dc spread_n1 find spread when boost=0.1u fall=last
meas dc spread_n5 find spread when boost=0.5u fall=last

.endc

.end
