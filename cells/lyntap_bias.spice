* ----------------------------------------------------------------------------
* lyntap_bias.spice  reference diode, vbp line and power-down
* ----------------------------------------------------------------------------

.subckt lyntap_bias ibias vbp pd_ana pd_n vdd vss

* reference diode, one unit of the vbp mirrors
xmref   ibias ibias vdd   vdd sg13_lv_pmos w=4u    l=2u    $ unit 4/2: saturated at 0.12 V V_SD, 0.51 V V_SG at ss -40 C

* pass switch and pull-up
xmpass  ibias pd_ana vbp  vdd sg13_lv_pmos w=2u    l=0.13u $ short and wide: V_SG is only about 0.55 V at slow_cold
xmnpass ibias pd_n  vbp   vss sg13_lv_nmos w=1u    l=0.13u $ helps the PMOS where vbp sits low at fast_hot
xmpull  vbp   pd_n  vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u $ holds vbp at vdd in power-down, carries no current

* pd_n for this block and the core
xminvn  pd_n  pd_ana vss  vss sg13_lv_nmos w=0.3u  l=0.13u $ minimum logic inverter, static load only
xminvp  pd_n  pd_ana vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u $ twice the NMOS width for a symmetric switch point

.ends lyntap_bias
