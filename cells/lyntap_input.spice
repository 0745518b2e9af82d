* ----------------------------------------------------------------------------
* lyntap_input.spice  input pair, mirror load and tail boost
* ----------------------------------------------------------------------------

.subckt lyntap_input inp inn out1 vbp pd_n vdd vss

* tail
xmtail  tail  vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u    $ unit 4/2 from vbp: I_B

* input pair, side 1 on inp
xm1     out1  inp   tail  vdd sg13_lv_pmos w=20u   l=1u    ng=8 $ 20 um2 for 3 mV offset at 3 sigma, weak inversion at 0.4 uA
xm1a    sense1 inp  tail  vdd sg13_lv_pmos w=2.5u  l=1u    $ sense finger, 1/8 of the main width
xm1b    excess1 inp tail  vdd sg13_lv_pmos w=2.5u  l=1u    $ sense finger, 1/8 of the main width

* input pair, side 2 on inn
xm2     diode inn   tail  vdd sg13_lv_pmos w=20u   l=1u    ng=8 $ matches xm1
xm2a    sense2 inn  tail  vdd sg13_lv_pmos w=2.5u  l=1u    $ matches xm1a
xm2b    excess2 inn tail  vdd sg13_lv_pmos w=2.5u  l=1u    $ matches xm1b

* mirror load
xm3     diode diode vss   vss sg13_lv_nmos w=4u    l=10u   $ 40 um2, 1 uA per square like a 2/4 at 0.5 uA
xm4     out1  diode vss   vss sg13_lv_nmos w=4u    l=10u   $ matches xm3

* copies of the sense currents
xmcopy1 sense1 sense1 vss vss sg13_lv_nmos w=0.5u  l=20u   $ generator unit: load density at 50 nA, long and narrow for leakage
xmcopy2 sense2 sense2 vss vss sg13_lv_nmos w=0.5u  l=20u   $ generator unit

* rectifiers, max(0, I1 - I2) and max(0, I2 - I1)
xmsink1 excess1 sense2 vss vss sg13_lv_nmos w=0.5u l=13u   $ generator unit
xmsink2 excess2 sense1 vss vss sg13_lv_nmos w=0.5u l=13u   $ generator unit
xmdio1  excess1 excess1 vss vss sg13_lv_nmos w=0.5u l=20u  $ generator unit
xmdio2  excess2 excess2 vss vss sg13_lv_nmos w=0.5u l=20u  $ generator unit

* excess mirrors into the summing node, 1:3 each side
xmsum1a sum   excess1 vss vss sg13_lv_nmos w=0.5u  l=20u   $ generator unit
xmsum1b sum   excess1 vss vss sg13_lv_nmos w=0.5u  l=20u   $ generator unit
xmsum1c sum   excess1 vss vss sg13_lv_nmos w=0.5u  l=20u   $ generator unit
xmsum2a sum   excess2 vss vss sg13_lv_nmos w=0.5u  l=20u   $ generator unit
xmsum2b sum   excess2 vss vss sg13_lv_nmos w=0.5u  l=20u   $ generator unit
xmsum2c sum   excess2 vss vss sg13_lv_nmos w=0.5u  l=20u   $ generator unit

* summing diode, two boost units
xmdsum1 sum   sum   vdd   vdd sg13_lv_pmos w=1u    l=2u    $ boost unit, small for a fast gate line
xmdsum2 sum   sum   vdd   vdd sg13_lv_pmos w=1u    l=2u    $ boost unit

* limiter, three tail units from vbp
xmlim1  limit vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u    $ tail unit, caps the boost at 3 I_B
xmlim2  limit vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u    $ tail unit
xmlim3  limit vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u    $ tail unit

* boost, five units: m = 3 x 5/2 = 7.5
xmbst1  tail  sum   limit vdd sg13_lv_pmos w=1u    l=2u    $ boost unit
xmbst2  tail  sum   limit vdd sg13_lv_pmos w=1u    l=2u    $ boost unit
xmbst3  tail  sum   limit vdd sg13_lv_pmos w=1u    l=2u    $ boost unit
xmbst4  tail  sum   limit vdd sg13_lv_pmos w=1u    l=2u    $ boost unit

* power-down pull-up
xmpdsum sum   pd_n  vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u $ holds the boost gate at vdd, carries no current

* wire load
cout1   out1  vss   30f                                     $ estimated out1 wire to the driver and Miller network
ctail   tail  vss   20f                                     $ estimated tail node wire

.ends lyntap_input
