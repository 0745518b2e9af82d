* switch.sp  closed switch resistance over the input range
* ----------------------------------------------------------------------------
* Channel 0 of three muxes is closed by static levels, with its node at the
* bottom, the middle and the top of the range. A fourth mux steps its node
* across the range in 12 steps, since at 1.08 V the thick-oxide NMOS and the
* PMOS are both weak between the middle and the top. The bus steps 1 mV
* either side of the node, so the gate current of the closed switch, common
* to both points, drops out of the resistance. The open channels sit at the
* far end of the range on sources of their own, and out, the guard of their
* middle nodes, sits at the node's level on a source of its own.

.param vdd=1.2 vtop={vdd-0.65}
.include ../../cells/lyntap_mux8.spice

* supply and static control
vdd     vdd   0     {vdd}
vpd     pd_ana 0    0
vpdn    pd_n  0     {vdd}
vpark   park  0     0
vch0    ch0   0     {vdd}
vch1    ch1   0     0
vch2    ch2   0     0
vch3    ch3   0     0
vch4    ch4   0     0
vch5    ch5   0     0
vch6    ch6   0     0
vch7    ch7   0     0

* bus step
vstep   step  0     0

* bottom of the range
vlow    low      0     0.1
vbuslow buslow   step  0.1
voutlow outlow   0     0.1
vfarlow farlow   0     {vtop}
xlow    low farlow farlow farlow farlow farlow farlow farlow ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 pd_ana pd_n park outlow buslow vdd 0 lyntap_mux8

* middle
vmid    mid      0     0.3
vbusmid busmid   step  0.3
voutmid outmid   0     0.3
vfarmid farmid   0     0.1
xmid    mid farmid farmid farmid farmid farmid farmid farmid ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 pd_ana pd_n park outmid busmid vdd 0 lyntap_mux8

* top
vtop    top      0     {vtop}
vbustop bustop   step  {vtop}
vouttop outtop   0     {vtop}
vfartop fartop   0     0.1
xtop    top fartop fartop fartop fartop fartop fartop fartop ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 pd_ana pd_n park outtop bustop vdd 0 lyntap_mux8

* sweep over the range
.param place=0
vsweep  sweep    0     {0.1 + (vtop - 0.1) * place / 12}
vbussw  bussweep step  {0.1 + (vtop - 0.1) * place / 12}
voutsw  outsweep 0     {0.1 + (vtop - 0.1) * place / 12}
vfarsw  farsweep 0     0.1
xsweep  sweep farsweep farsweep farsweep farsweep farsweep farsweep farsweep ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 pd_ana pd_n park outsweep bussweep vdd 0 lyntap_mux8

* The wells carry a few fA at -40 C, so the tolerances are tight. An abstol
* of 1e-17 left the operating point to ngspice's transient fallback at
* slow_cold, so it is 1e-15, a millionth of the nA that the 1 mV step drives.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
.control
set num_threads=1
dc vstep -1e-3 1e-3 2e-3
let r_low_kohm = 2e-3 / abs(i(vlow)[1] - i(vlow)[0]) / 1e3
let r_mid_kohm = 2e-3 / abs(i(vmid)[1] - i(vmid)[0]) / 1e3
let r_top_kohm = 2e-3 / abs(i(vtop)[1] - i(vtop)[0]) / 1e3
let each = vector(3)
let each[0] = r_low_kohm
let each[1] = r_mid_kohm
let each[2] = r_top_kohm
let r_ends_kohm = vecmax(each)
print r_low_kohm r_mid_kohm r_top_kohm
set worst = $&r_ends_kohm
set worst_place = 12
foreach place 1 2 3 4 5 6 7 8 9 10 11
  alterparam place=$place
  reset
  dc vstep -1e-3 1e-3 2e-3
  let r_kohm = 2e-3 / abs(i(vsweep)[1] - i(vsweep)[0]) / 1e3
  if r_kohm > $worst
    set worst = $&r_kohm
    set worst_place = $place
  end
end
let r_max_kohm = $worst
let r_max_at_v = 0.1 + (v(top)[0] - 0.1) * $worst_place / 12
print r_max_kohm r_max_at_v
.endc
.end
