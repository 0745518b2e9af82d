* mux.sp  closed switch resistance and open switch leakage of the mux
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels. Its node steps across the input range
* in 24 steps with the bus 1 mV either side of it, so the gate current of the
* closed switch, common to both points, drops out of the resistance. out, the
* guard of the open middle nodes, follows the node on a source of its own. Two
* more muxes hold their deselected nodes at 0 V and at vdd, the selected node,
* the bus and out at the other end of the range.

.param vdd=1.2 vtop={vdd-0.65}
.include ../cells/lyntap_mux.spice

* supply and static control
vdd     vdd    0      {vdd}
vpd     pd_ana 0      0
vpdn    pd_n   0      {vdd}
vpark   park   0      0
vch0    ch0    0      {vdd}
vch1    ch1    0      0
vch2    ch2    0      0
vch3    ch3    0      0

* swept node and the bus step across the closed switch
vplace  place  0      0
enode   base   0      place 0  {(vtop - 0.1) / 24}
vnode   node   base   0.1
vbus    bus    node   0
eout    out    0      node 0 1
vfar    far    0      0.1
xsweep  node far far far ch0 ch1 ch2 ch3 pd_ana pd_n park out bus vdd 0 lyntap_mux

* deselected nodes at 0 V, selected node, bus and out at the top
vtoplo  toplo  0      {vtop}
vdeslo  deslo  0      0
vothlo  othlo  0      0
xlow    toplo deslo othlo othlo ch0 ch1 ch2 ch3 pd_ana pd_n park toplo toplo vdd 0 lyntap_mux

* deselected nodes at vdd, selected node, bus and out at the bottom
vbothi  bothi  0      0.1
vdeshi  deshi  0      {vdd}
vothhi  othhi  0      {vdd}
xhigh   bothi deshi othhi othhi ch0 ch1 ch2 ch3 pd_ana pd_n park bothi bothi vdd 0 lyntap_mux

* An abstol of 1e-17 leaves points of the sweep unconverged at -40 C, with
* nA of false leakage, so it is kept at 1e-15.
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
.control
set num_threads=1
dc vbus -1e-3 1e-3 2e-3 vplace 0 24 1
let current = i(vbus)
let r_kohm = vector(25)
let index = 0
while index < 25
  let r_kohm[index] = 2e-3 / abs(current[2 * index + 1] - current[2 * index]) / 1e3
  let index = index + 1
end
let r_max_kohm = vecmax(r_kohm)
let r_low_kohm = r_kohm[0]
let r_top_kohm = r_kohm[24]
let leak = vector(2)
let leak[0] = abs(i(vdeslo)[0])
let leak[1] = abs(i(vdeshi)[0])
let leak_na = 1e9 * vecmax(leak)
print r_low_kohm r_top_kohm r_max_kohm leak_na
.endc
.end
