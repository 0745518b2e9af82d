* ----------------------------------------------------------------------------
* lyntap_mux.spice  four transmission gates onto the buffer input
* ----------------------------------------------------------------------------
* Every PMOS of a switch sits in an n-well of its own channel. The well is
* tied to vdd while the channel is open, so a deselected node at vdd cannot
* forward-bias its drain, and follows the node while the channel is closed,
* so the PMOS has no body effect at the top of the range. No thin-oxide NMOS
* touches a node, so a closed switch draws no gate current from it.

.subckt lyntap_mux in0 in1 in2 in3 ch0 ch1 ch2 ch3 bus vdd vss

* channel 0
xmh0    in0    ch0    bus    vss    sg13_hv_nmos w=1u    l=0.45u $ thick oxide: carries the bottom and middle, 0.07 nA off at 0 V, no gate current
xmp0    in0    ch0_n  bus    well0  sg13_lv_pmos w=1u    l=1u    $ carries the top at slow_cold with no body effect; 0.8 nA off at vdd, fast_hot
xmwq0   in0    ch0_n  well0  well0  sg13_lv_pmos w=0.15u l=2u    $ well to node near the top; long, so the open well leaks little into a node at 0 V
xmwh0   in0    ch0    well0  vss    sg13_hv_nmos w=0.3u  l=0.45u $ well to node at the bottom and middle, where the PMOS beside it is off
xmwp0   well0  ch0    vdd    vdd    sg13_lv_pmos w=0.15u l=2u    $ well to vdd when open; long, since its off current reaches the selected node
xminn0  ch0_n  ch0    vss    vss    sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives two PMOS gates
xminp0  ch0_n  ch0    vdd    vdd    sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

* channel 1
xmh1    in1    ch1    bus    vss    sg13_hv_nmos w=1u    l=0.45u $ as channel 0
xmp1    in1    ch1_n  bus    well1  sg13_lv_pmos w=1u    l=1u    $ as channel 0
xmwq1   in1    ch1_n  well1  well1  sg13_lv_pmos w=0.15u l=2u    $ as channel 0
xmwh1   in1    ch1    well1  vss    sg13_hv_nmos w=0.3u  l=0.45u $ as channel 0
xmwp1   well1  ch1    vdd    vdd    sg13_lv_pmos w=0.15u l=2u    $ as channel 0
xminn1  ch1_n  ch1    vss    vss    sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives two PMOS gates
xminp1  ch1_n  ch1    vdd    vdd    sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

* channel 2
xmh2    in2    ch2    bus    vss    sg13_hv_nmos w=1u    l=0.45u $ as channel 0
xmp2    in2    ch2_n  bus    well2  sg13_lv_pmos w=1u    l=1u    $ as channel 0
xmwq2   in2    ch2_n  well2  well2  sg13_lv_pmos w=0.15u l=2u    $ as channel 0
xmwh2   in2    ch2    well2  vss    sg13_hv_nmos w=0.3u  l=0.45u $ as channel 0
xmwp2   well2  ch2    vdd    vdd    sg13_lv_pmos w=0.15u l=2u    $ as channel 0
xminn2  ch2_n  ch2    vss    vss    sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives two PMOS gates
xminp2  ch2_n  ch2    vdd    vdd    sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

* channel 3
xmh3    in3    ch3    bus    vss    sg13_hv_nmos w=1u    l=0.45u $ as channel 0
xmp3    in3    ch3_n  bus    well3  sg13_lv_pmos w=1u    l=1u    $ as channel 0
xmwq3   in3    ch3_n  well3  well3  sg13_lv_pmos w=0.15u l=2u    $ as channel 0
xmwh3   in3    ch3    well3  vss    sg13_hv_nmos w=0.3u  l=0.45u $ as channel 0
xmwp3   well3  ch3    vdd    vdd    sg13_lv_pmos w=0.15u l=2u    $ as channel 0
xminn3  ch3_n  ch3    vss    vss    sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, drives two PMOS gates
xminp3  ch3_n  ch3    vdd    vdd    sg13_lv_pmos w=0.3u  l=0.13u $ twice the NMOS width for even edges

.ends lyntap_mux
