* ----------------------------------------------------------------------------
* lyntap.spice  test-bus tap, top level, four channels
* ----------------------------------------------------------------------------

.include lyntap_ctrl.spice
.include lyntap_mux.spice
.include lyntap_bias.spice
.include lyntap_core.spice
.include lyntap_iso.spice

.subckt lyntap in0 in1 in2 in3 pad ibias sel0 sel1 pd clk rst_n vdd vss
xctrl   clk   rst_n sel0  sel1  pd    ch0   ch1  ch2  ch3  pd_ana park vdd vss  lyntap_ctrl
xmux    in0   in1   in2   in3   ch0   ch1   ch2  ch3  pd_ana pd_n park out bus vdd vss lyntap_mux
xbias   ibias vbp   pd_ana pd_n vdd   vss                                       lyntap_bias

* The unity-gain wire is made here, as the second out on xcore (its inn),
* so that the stability bench can break the loop with the same blocks.
xcore   bus   out   out   vbp   pd_ana pd_n vdd vss                             lyntap_core
xiso    out   pad   vdd vss                                                     lyntap_iso
.ends lyntap
