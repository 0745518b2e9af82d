* bad_input.sp  nodes outside the input range
* ----------------------------------------------------------------------------
* First run: the selected node sits at 0 V, below the range. The buffer
* follows it as far down as its output goes, and the tail current must stay
* within the limit that the limiter sets. Then a deselected node sits at 0 V
* and at vdd while the selected one is at the top of the range, and at vdd
* once more with the selected one at the bottom, where the off PMOS sees
* the most drain voltage.
*
* The two stages are instantiated here on their own, not through lyntap_core,
* because the tail current is read from device probes, which only the
* schematic keeps. The row is a schematic row.

.param vdd=1.2 vtop={vdd-0.65}
.include ../cells/lyntap_mux.spice
.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_input.spice
.include ../cells/lyntap_output.spice
.include ../cells/lyntap_iso.spice

* supply, reference and static control
vdd     vdd   0     {vdd}
ibias   ibias 0     1u
vpd     pd_ana 0    0
vch0    ch0   0     {vdd}
vch1    ch1   0     0
vch2    ch2   0     0
vch3    ch3   0     0

* tap in unity gain, channel 0 closed
xmux    in0   in1   in2   in3   ch0   ch1   ch2   ch3   bus   vdd 0  lyntap_mux
xbias   ibias vbp   pd_ana pd_n vdd 0                              lyntap_bias
xinput  bus   out   out1  rise  vbp   pd_n  vdd 0                  lyntap_input
xoutput out1  rise  out   vbp   pd_ana vdd  0                      lyntap_output
xiso    out   pad   vdd 0 lyntap_iso
rpad    pad   0     1meg

* node source impedance
rsrc0   src0  in0   10k
rsrc1   src1  in1   10k
rsrc2   src2  in2   10k
rsrc3   src3  in3   10k

* node levels: node 0 at 0 V, then node 1 at 0 V, at vdd, at vdd
.param case=0
vsrc0   src0  0     {case == 0 ? 0 : (case == 3 ? 0.1 : vtop)}
vsrc1   src1  0     {case == 0 ? 0.2 : (case == 1 ? 0 : vdd)}
vsrc2   src2  0     0.3
vsrc3   src3  0     {vtop}

.control
set num_threads=1
op
let boost = @n.xinput.xmlim1.nsg13_lv_pmos[ids] + @n.xinput.xmlim2.nsg13_lv_pmos[ids] + @n.xinput.xmlim3.nsg13_lv_pmos[ids]
let tail_ua = 1e6 * abs(@n.xinput.xmtail.nsg13_lv_pmos[ids] + boost)
let pad_mv = 1e3 * v(pad)
print tail_ua pad_mv
alterparam case=1
reset
op
let leak_zero_na = 1e9 * abs(i(vsrc1))
print leak_zero_na
set zero = $&leak_zero_na
alterparam case=2
reset
op
let leak_vdd_na = 1e9 * abs(i(vsrc1))
print leak_vdd_na
set top = $&leak_vdd_na
alterparam case=3
reset
op
let leak_vdd_low_na = 1e9 * abs(i(vsrc1))
let leak = vector(3)
let leak[0] = $zero
let leak[1] = $top
let leak[2] = leak_vdd_low_na
let leak_bad_na = vecmax(leak)
print leak_vdd_low_na leak_bad_na
.endc
.end
