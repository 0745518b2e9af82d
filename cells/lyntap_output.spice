* ----------------------------------------------------------------------------
* lyntap_output.spice  NMOS second stage with Miller compensation
* ----------------------------------------------------------------------------

.subckt lyntap_output out1 rise out vbp pd_ana vdd vss

* driver
xm6     out   out1  foot  vss sg13_lv_nmos w=10u   l=0.4u ng=2 $ two 5 um fingers: out1 keeps 150 mV at fast_hot with 0.43 V in, and xm1 keeps 148 mV of V_SD at sf, 125 C, 1.08 V with 0.1 V in, both above 4 U_T
xmfoot  foot  pdn   vss   vss sg13_lv_nmos w=20u   l=0.13u ng=4 $ foot switch, off in power-down: the stack holds the pad current under 50 nA at fast_hot; short and wide, so it drops only a few mV

* load, eight units of the vbp mirror
xm7a    out   vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u    $ unit 4/2 of lyntap_bias, 1 uA each
xm7b    out   vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u
xm7c    out   vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u
xm7d    out   vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u
xm7e    out   vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u
xm7f    out   vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u
xm7g    out   vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u
xm7h    out   vbp   vdd   vdd sg13_lv_pmos w=4u    l=2u
xmdum1  vdd   vdd   vdd   vdd sg13_lv_pmos w=4u    l=2u    $ dummy at the left end of the mirror row, off
xmdum2  vdd   vdd   vdd   vdd sg13_lv_pmos w=4u    l=2u    $ dummy at the right end of the mirror row, off

* The pull-up shares the boost of the rising side, so the driver stays on
* at the end of a rising slew. Keep the fingers of xmob and xmol under
* about 10 um: a single wide lv PMOS in the kit's model carries far less than
* its width (120/2 um gives 0.14 uA where 30 fingers of 4/2 um give 30 uA).

* boost share of the pull-up
xmol    olim  vbp   vdd   vdd sg13_lv_pmos w=64u   l=2u  ng=16 $ sixteen 4/2 units of the vbp mirror cap the share at 16 uA
xmob    out   rise  olim  vdd sg13_lv_pmos w=6u    l=1u  ng=4  $ 12 to 14 uA at full boost, about 4 times the tail's share; small gate on the rise line

* The C_c switch opens in power-down, so C_c keeps its charge and the step
* of out1 to vss does not reach the pad. Its on-resistance adds to R_z.

* Miller network
xmcs    out1  pdn   zin   vss sg13_lv_nmos w=2u    l=0.13u $ 0.65 kOhm at typical, 1.4 kOhm at slow_cold, small against R_z
xrz     zin   comp  vss       rppd         w=0.5u  l=12.5u b=0 $ 6.5 kOhm near 1/g_m6, moves the zero into the left half plane
xcc1    comp  out             cap_cmim     w=46.5u l=46.5u     $ 3.25 pF, half of C_c; bottom plate on out, the low-impedance side
xcc2    comp  out             cap_cmim     w=46.5u l=46.5u     $ second equal unit

* local pd_n for the two switches
xminvn  pdn   pd_ana vss  vss sg13_lv_nmos w=0.3u  l=0.13u $ minimum logic inverter, gate load only
xminvp  pdn   pd_ana vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u $ twice the NMOS width for a symmetric switch point

* power-down clamp
xmpd    out1  pd_ana vss  vss sg13_lv_nmos w=0.3u  l=0.5u  $ long, so its leakage at 125 C is far below the first-stage current

.ends lyntap_output
