* ----------------------------------------------------------------------------
* lyntap_mux.spice  four transmission gates onto the buffer input
* ----------------------------------------------------------------------------

.subckt lyntap_mux in0 in1 in2 in3 ch0 ch1 ch2 ch3 bus vdd vss

* channel 0
xmn0    in0   ch0   bus   vss sg13_lv_nmos w=0.15u l=4u    $ narrow and long: 0.55 nA off at fast_hot, three into one node stay under 2 nA
xmp0    in0   ch0_n bus   vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum: halves the on-resistance at the top of the range, pA off
xminn0  ch0_n ch0   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives one PMOS gate only
xminp0  ch0_n ch0   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u

* channel 1
xmn1    in1   ch1   bus   vss sg13_lv_nmos w=0.15u l=4u    $ same as channel 0
xmp1    in1   ch1_n bus   vdd sg13_lv_pmos w=0.15u l=0.13u $ same as channel 0
xminn1  ch1_n ch1   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ same as channel 0
xminp1  ch1_n ch1   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u

* channel 2
xmn2    in2   ch2   bus   vss sg13_lv_nmos w=0.15u l=4u    $ same as channel 0
xmp2    in2   ch2_n bus   vdd sg13_lv_pmos w=0.15u l=0.13u $ same as channel 0
xminn2  ch2_n ch2   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ same as channel 0
xminp2  ch2_n ch2   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u

* channel 3
xmn3    in3   ch3   bus   vss sg13_lv_nmos w=0.15u l=4u    $ same as channel 0
xmp3    in3   ch3_n bus   vdd sg13_lv_pmos w=0.15u l=0.13u $ same as channel 0
xminn3  ch3_n ch3   vss   vss sg13_lv_nmos w=0.15u l=0.13u $ same as channel 0
xminp3  ch3_n ch3   vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u

.ends lyntap_mux
