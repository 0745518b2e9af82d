* closed.sp  buffer transfer, input load and switch resistance
* ----------------------------------------------------------------------------
* The buffer runs in unity gain from an ideal source on its input, with the
* mux hanging on the same node. A second mux, on its own nodes, passes 1 mV
* through its closed channel 0 for the switch's on-resistance.

.param level=@level@

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0
vch0    ch0   0     {vdd}
vopen   open  0     0
vpark   park  0     0
vnode   node  0     0.2

* buffer with the mux on its input, the open channels guarded from out
xmux    node  @others@ ch0 @open@ pd_ana pd_n park out inp vdd 0 @mux@
xbias   ibias vbp   pd_ana pd_n vdd 0                              lyntap_bias
xcore   inp   out   out   vbp   pd_ana pd_n vdd 0                  lyntap_core
xiso    out   pad   vdd 0 lyntap_iso
rpad    pad   0     1meg
vin     inp   0     dc {level} ac 1

* switch resistance, the open channels guarded from their own nodes
xswitch swin  @others@ ch0 @open@ pd_ana pd_n park node swout vdd 0 @mux@
vswin   swin  0     {level}
vdrop   swin  swout 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vin 0.05 0.5 5m
wrdata closed.txt v(out) v(xcore.out1) v(pad)

dc vswin 0.1 0.5 10m
let ron = 1m / i(vdrop)
wrdata switch.txt ron

op
let vout_op = v(out)
let v1q_op = v(xcore.out1)
print vout_op v1q_op

ac lin 1 100k 100k
let cin = -imag(i(vin)) / (2 * pi * 100k)
print cin
.endc
.end
