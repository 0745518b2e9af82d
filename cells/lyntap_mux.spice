* ----------------------------------------------------------------------------
* lyntap_mux.spice  four transmission gates onto the buffer input
* ----------------------------------------------------------------------------

.subckt lyntap_mux in0 in1 in2 in3 ch0 ch1 ch2 ch3 bus vdd vss

* channel 0
xmn0    in0   ch0   bus   vss sg13_lv_nmos w=0.15u l=4u    $ narrow and long: 0.55 nA off at fast_hot, 194 kOhm on at the top of the range
xmp0    in0   ch0_n bus   vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum: halves the on-resistance near the top of the range, pA off
xminn0  ch0_n ch0   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives one PMOS gate
xminp0  ch0_n ch0   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

* channel 1
xmn1    in1   ch1   bus   vss sg13_lv_nmos w=0.15u l=4u    $ narrow and long: 0.55 nA off at fast_hot
xmp1    in1   ch1_n bus   vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum: conducts near the top of the range only
xminn1  ch1_n ch1   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives one PMOS gate
xminp1  ch1_n ch1   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

* channel 2
xmn2    in2   ch2   bus   vss sg13_lv_nmos w=0.15u l=4u    $ narrow and long: 0.55 nA off at fast_hot
xmp2    in2   ch2_n bus   vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum: conducts near the top of the range only
xminn2  ch2_n ch2   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives one PMOS gate
xminp2  ch2_n ch2   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

* channel 3
xmn3    in3   ch3   bus   vss sg13_lv_nmos w=0.15u l=4u    $ narrow and long: 0.55 nA off at fast_hot
xmp3    in3   ch3_n bus   vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum: conducts near the top of the range only
xminn3  ch3_n ch3   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives one PMOS gate
xminp3  ch3_n ch3   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

.ends lyntap_mux
