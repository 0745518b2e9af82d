* ----------------------------------------------------------------------------
* lyntap8.spice  test-bus tap, top level, eight channels
* ----------------------------------------------------------------------------

.include lyntap_ctrl8.spice
.include lyntap_mux8.spice
.include lyntap_bias.spice
.include lyntap_core.spice
.include lyntap_iso.spice

.subckt lyntap8 in0 in1 in2 in3 in4 in5 in6 in7 pad ibias sel0 sel1 sel2 pd clk rst_n vdd vss
xctrl   clk   rst_n sel0  sel1  sel2  pd    ch0   ch1   ch2   ch3   ch4   ch5   ch6   ch7   pd_ana park vdd vss lyntap_ctrl8
xmux    in0   in1   in2   in3   in4   in5   in6   in7   ch0   ch1   ch2   ch3   ch4   ch5   ch6   ch7
+       pd_ana pd_n park out  bus   vdd   vss                                                                     lyntap_mux8
xbias   ibias vbp   pd_ana pd_n vdd   vss                                                                        lyntap_bias

* unity-gain wire, as in the four-channel tap
xcore   bus   out   out   vbp   pd_ana pd_n vdd vss                                                              lyntap_core
xiso    out   pad   vdd vss                                                                                      lyntap_iso
.ends lyntap8
