* dc_error.sp  untrimmed DC error from node to pad
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels. The node sweeps the input range twice,
* with the other nodes at the top and then at the bottom of the range.

.param vdd=1.2 vtop={vdd-0.65}
.include ../cells/lyntap_mux.spice
.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_core.spice
.include ../cells/lyntap_iso.spice

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0
vch0    ch0   0     {vdd}
vch1    ch1   0     0
vch2    ch2   0     0
vch3    ch3   0     0

* tap without its control
xmux    in0   in1   in2   in3   ch0   ch1   ch2   ch3   bus   vdd 0  lyntap_mux
xbias   ibias vbp   pd_ana pd_n vdd 0                              lyntap_bias
xcore   bus   out   out   vbp   pd_ana pd_n vdd 0                  lyntap_core
xiso    out   pad   0                                              lyntap_iso
rpad    pad   0     1meg

* nodes behind 10 kOhm
vsrc0   src0  0     0.3
vsrc1   src1  0     {vtop}
vsrc2   src2  0     {vtop}
vsrc3   src3  0     {vtop}
rsrc0   src0  in0   10k
rsrc1   src1  in1   10k
rsrc2   src2  in2   10k
rsrc3   src3  in3   10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsrc0 0.08 0.45 0.01
wrdata sweep_top.txt v(src0) v(pad)
alter vsrc1 dc=0.1
alter vsrc2 dc=0.1
alter vsrc3 dc=0.1
dc vsrc0 0.08 0.45 0.01
wrdata sweep_bottom.txt v(src0) v(pad)
.endc
.end
