* ----------------------------------------------------------------------------
* lyntap_core.spice  two-stage op-amp core, input and output stages
* ----------------------------------------------------------------------------

.include lyntap_input.spice
.include lyntap_output.spice

.subckt lyntap_core inp inn out vbp pd_ana pd_n vdd vss
xinput  inp   inn   out1  rise  vbp   pd_n   vdd vss lyntap_input
xoutput out1  rise  out   vbp   pd_ana vdd   vss     lyntap_output
.ends lyntap_core
