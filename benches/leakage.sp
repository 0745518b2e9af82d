* leakage.sp  leakage into the deselected nodes
* ----------------------------------------------------------------------------
* Channel 0 is closed by static levels and the buffer runs in unity gain on
* the bus. The open channels sit at the opposite end of the range, once with
* node 0 at the bottom and once at the top.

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

* nodes behind 10 kOhm, swapped between the two runs
.param swap=0
vsrc0   src0  0     {swap ? vtop : 0.1}
vsrc1   src1  0     {swap ? 0.1 : vtop}
vsrc2   src2  0     {swap ? 0.1 : vtop}
vsrc3   src3  0     {swap ? 0.1 : vtop}
rsrc0   src0  in0   10k
rsrc1   src1  in1   10k
rsrc2   src2  in2   10k
rsrc3   src3  in3   10k

.control
set num_threads=1
op
let leak = vector(3)
let leak[0] = abs(i(vsrc1))
let leak[1] = abs(i(vsrc2))
let leak[2] = abs(i(vsrc3))
let leak_na = 1e9 * vecmax(leak)
print leak_na
alterparam swap=1
reset
op
let leak = vector(3)
let leak[0] = abs(i(vsrc1))
let leak[1] = abs(i(vsrc2))
let leak[2] = abs(i(vsrc3))
let leak_na = 1e9 * vecmax(leak)
print leak_na
.endc
.end
