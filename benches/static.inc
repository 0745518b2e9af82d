* ----------------------------------------------------------------------------
* static.inc  tap without its control, channel 0 closed
* ----------------------------------------------------------------------------
* Each bench sets vtop, near (node 0), far (every other node) and pdown,
* which powers the buffer down with channel 0 still closed.

.include ../cells/lyntap_mux.spice
.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_core.spice
.include ../cells/lyntap_iso.spice

* supply, reference and static control
vdd     vdd    0     {vdd}
ibias   ibias  0     1u
vpd     pd_ana 0     {pdown ? vdd : 0}
vpark   park   0     0
vch0    ch0    0     {vdd}
vch1    ch1    0     0
vch2    ch2    0     0
vch3    ch3    0     0

* tap, unity-gain wire and pad resistance
xmux    in0   in1   in2   in3   ch0   ch1   ch2   ch3   pd_ana pd_n park out bus vdd 0 lyntap_mux
xbias   ibias vbp   pd_ana pd_n vdd 0                              lyntap_bias
xcore   bus   out   out   vbp   pd_ana pd_n vdd 0                  lyntap_core
xiso    out   pad   vdd 0 lyntap_iso
rpad    pad   0     1meg

* node levels and source impedance
vsrc0   src0  0     {near}
vsrc1   src1  0     {far}
vsrc2   src2  0     {far}
vsrc3   src3  0     {far}
rsrc0   src0  in0   10k
rsrc1   src1  in1   10k
rsrc2   src2  in2   10k
rsrc3   src3  in3   10k
