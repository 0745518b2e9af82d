* ----------------------------------------------------------------------------
* lyntap_mux.spice  four transmission gates onto the buffer input
* ----------------------------------------------------------------------------

.subckt lyntap_mux in0 in1 in2 in3 ch0 ch1 ch2 ch3 bus vdd vss

* channel 0
xmh0    in0       ch0    bus       vss sg13_hv_nmos w=0.5u  l=0.45u $ thick oxide: at most 27 kOhm at 0.1 V, 0.05 nA off at 0 V, no gate current; 1 um stopped the route deck at slow_cold
xmn0a   in0       ch0    stack0_1  vss sg13_lv_nmos w=0.15u l=10u   $ four in series make one 40 um channel, past the model's 10 um: 0.94 nA off at 0 V
xmn0b   stack0_1  ch0    stack0_2  vss sg13_lv_nmos w=0.15u l=10u   $ carries the top of the range at slow_cold, 1.8 MOhm
xmn0c   stack0_2  ch0    stack0_3  vss sg13_lv_nmos w=0.15u l=10u   $ minimum width: the channel edges leak 3 nA at any width
xmn0d   stack0_3  ch0    bus       vss sg13_lv_nmos w=0.15u l=10u   $ 6 um2 of gate: its charge at turn-off pulls the open bus down
xmp0    in0       ch0_n  bus       vdd sg13_lv_pmos w=0.3u  l=1u    $ long: 0.34 nA off at vdd, conducts near the top of the range
xminn0  ch0_n     ch0    vss       vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives one PMOS gate
xminp0  ch0_n     ch0    vdd       vdd sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

* channel 1
xmh1    in1       ch1    bus       vss sg13_hv_nmos w=0.5u  l=0.45u $ thick oxide, as channel 0
xmn1a   in1       ch1    stack1_1  vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmn1b   stack1_1  ch1    stack1_2  vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmn1c   stack1_2  ch1    stack1_3  vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmn1d   stack1_3  ch1    bus       vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmp1    in1       ch1_n  bus       vdd sg13_lv_pmos w=0.3u  l=1u    $ as channel 0
xminn1  ch1_n     ch1    vss       vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives one PMOS gate
xminp1  ch1_n     ch1    vdd       vdd sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

* channel 2
xmh2    in2       ch2    bus       vss sg13_hv_nmos w=0.5u  l=0.45u $ thick oxide, as channel 0
xmn2a   in2       ch2    stack2_1  vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmn2b   stack2_1  ch2    stack2_2  vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmn2c   stack2_2  ch2    stack2_3  vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmn2d   stack2_3  ch2    bus       vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmp2    in2       ch2_n  bus       vdd sg13_lv_pmos w=0.3u  l=1u    $ as channel 0
xminn2  ch2_n     ch2    vss       vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives one PMOS gate
xminp2  ch2_n     ch2    vdd       vdd sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

* channel 3
xmh3    in3       ch3    bus       vss sg13_hv_nmos w=0.5u  l=0.45u $ thick oxide, as channel 0
xmn3a   in3       ch3    stack3_1  vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmn3b   stack3_1  ch3    stack3_2  vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmn3c   stack3_2  ch3    stack3_3  vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmn3d   stack3_3  ch3    bus       vss sg13_lv_nmos w=0.15u l=10u   $ stack
xmp3    in3       ch3_n  bus       vdd sg13_lv_pmos w=0.3u  l=1u    $ as channel 0
xminn3  ch3_n     ch3    vss       vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives one PMOS gate
xminp3  ch3_n     ch3    vdd       vdd sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

.ends lyntap_mux
