* ----------------------------------------------------------------------------
* input.inc  buffer input through the eight-channel mux
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels and its middle node, like those of
* the open channels, is guarded from out, so the loop holds the mux's path
* from out back onto the bus. The open nodes sit at the rails.

.include ../../cells/lyntap_mux8.spice
.include ../../cells/lyntap_bias.spice
.include ../../cells/lyntap_core.spice
.include ../../cells/lyntap_iso.spice

vch0    ch0   0     {vdd}
vopen   open  0     0
vpark   park  0     0
vhigh   high  0     {vdd}
rsrc0   src   in0   10k
rsrc1   high  in1   10k
rsrc2   0     in2   10k
rsrc3   high  in3   10k
rsrc4   0     in4   10k
rsrc5   high  in5   10k
rsrc6   0     in6   10k
rsrc7   high  in7   10k
xmux    in0   in1   in2   in3   in4   in5   in6   in7   ch0   open  open  open  open  open  open  open
+       pd_ana pd_n park  out   inp   vdd   0     lyntap_mux8
