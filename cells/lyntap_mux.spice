* ----------------------------------------------------------------------------
* lyntap_mux.spice  four T-switch channels, written by cells/lyntap_mux.py
* ----------------------------------------------------------------------------
* Each channel is a T-switch. The node-side switch is a thick-oxide NMOS
* beside an lv PMOS in a well of its own, the well on the node while the
* channel is closed and on vdd while it is open. The bus-side switch has
* its PMOS in a second well, which a selector holds at the higher of the bus
* and the middle node, so that no p+ region of it stands above its well.
* While a channel is open its middle node is tied to the guard, which is
* out while the tap runs, so the open bus-side switch has almost no voltage
* across it, and vss in power-down. No thin-oxide NMOS touches a node or
* the bus.

.subckt lyntap_mux in0 in1 in2 in3 ch0 ch1 ch2 ch3 pd_ana pd_n park out bus vdd vss

* channel 0, node-side switch
xmh0    in0     ch0     mid0    vss     sg13_hv_nmos w=3u     l=0.45u $ thick oxide, no gate current into the node; the pair is 1.42 MOhm at 0.375 V at slow_cold, and it leaks 0.17 nA off at 0 V
xmp0    in0     ch0_n   mid0    well0   sg13_lv_pmos w=2u     l=2u    $ carries the top at slow_cold with its well on the node; L = 2 holds a node at vdd to 0.77 nA at fast_hot

* channel 0, node-side well, on the node while closed and on vdd while open
xmwq0   in0     ch0_n   well0   well0   sg13_lv_pmos w=0.15u  l=2u    $ well to node near the top; long, so the open well leaks little into a node at 0 V
xmwh0   in0     ch0     well0   vss     sg13_hv_nmos w=0.3u   l=0.45u $ well to node at the bottom and middle, where the PMOS beside it is off
xmwp0   well0   ch0     vdd     vdd     sg13_lv_pmos w=0.15u  l=4u    $ well to vdd when open; its off current enters the selected node, 0.07 nA at fast_hot

* channel 0, bus-side switch
xmb0    mid0    ch0     bus     vss     sg13_hv_nmos w=3u     l=0.9u  $ thick oxide on the bus; L = 0.9 cuts its power-down leakage from 0.18 to 0.04 nA, and W = 3 wins back the resistance
xmq0    mid0    ch0_n   bus     bwell0  sg13_lv_pmos w=1u     l=0.5u  $ its drain junction and GIDL set the power-down leakage, so it is narrow and short: 0.11 nA for the half at fast_hot

* channel 0, bus-side well selector, the higher of bus and middle node
xmsb0   bwell0  mid0    bus     bwell0  sg13_lv_pmos w=0.15u  l=1u    $ from the bus; a seventh of xmsm's W/L, so the bus supplies little of the well's junction current while the tap runs
xmsm0   bwell0  bus     sel0    bwell0  sg13_lv_pmos w=0.5u   l=0.5u  $ from the middle node; wide, so the middle node, on the guard, carries the well's junction current while the tap runs
xmsd0   sel0    pd_ana  mid0    bwell0  sg13_lv_pmos w=0.5u   l=0.5u  $ opens in power-down, where the middle node sits at vss and xmsm at V_SG = 0 would leak 0.13 nA from the bus

* channel 0, middle node tie to the guard
xmt0    mid0    ch0_n   guard   vss     sg13_hv_nmos w=0.3u   l=0.9u  $ carries leakage only; thick oxide and long, since the closed channel's tie has the node across it in power-down

* channel 0, control inverter
xminn0  ch0_n   ch0     vss     vss     sg13_lv_nmos w=0.15u  l=0.13u $ minimum inverter, drives three PMOS gates and the tie
xminp0  ch0_n   ch0     vdd     vdd     sg13_lv_pmos w=0.3u   l=0.13u $ twice the NMOS width for even edges

* channel 1, node-side switch
xmh1    in1     ch1     mid1    vss     sg13_hv_nmos w=3u     l=0.45u $ as channel 0
xmp1    in1     ch1_n   mid1    well1   sg13_lv_pmos w=2u     l=2u    $ as channel 0

* channel 1, node-side well, on the node while closed and on vdd while open
xmwq1   in1     ch1_n   well1   well1   sg13_lv_pmos w=0.15u  l=2u    $ as channel 0
xmwh1   in1     ch1     well1   vss     sg13_hv_nmos w=0.3u   l=0.45u $ as channel 0
xmwp1   well1   ch1     vdd     vdd     sg13_lv_pmos w=0.15u  l=4u    $ as channel 0

* channel 1, bus-side switch
xmb1    mid1    ch1     bus     vss     sg13_hv_nmos w=3u     l=0.9u  $ as channel 0
xmq1    mid1    ch1_n   bus     bwell1  sg13_lv_pmos w=1u     l=0.5u  $ as channel 0

* channel 1, bus-side well selector, the higher of bus and middle node
xmsb1   bwell1  mid1    bus     bwell1  sg13_lv_pmos w=0.15u  l=1u    $ as channel 0
xmsm1   bwell1  bus     sel1    bwell1  sg13_lv_pmos w=0.5u   l=0.5u  $ as channel 0
xmsd1   sel1    pd_ana  mid1    bwell1  sg13_lv_pmos w=0.5u   l=0.5u  $ as channel 0

* channel 1, middle node tie to the guard
xmt1    mid1    ch1_n   guard   vss     sg13_hv_nmos w=0.3u   l=0.9u  $ as channel 0

* channel 1, control inverter
xminn1  ch1_n   ch1     vss     vss     sg13_lv_nmos w=0.15u  l=0.13u $ as channel 0
xminp1  ch1_n   ch1     vdd     vdd     sg13_lv_pmos w=0.3u   l=0.13u $ as channel 0

* channel 2, node-side switch
xmh2    in2     ch2     mid2    vss     sg13_hv_nmos w=3u     l=0.45u $ as channel 0
xmp2    in2     ch2_n   mid2    well2   sg13_lv_pmos w=2u     l=2u    $ as channel 0

* channel 2, node-side well, on the node while closed and on vdd while open
xmwq2   in2     ch2_n   well2   well2   sg13_lv_pmos w=0.15u  l=2u    $ as channel 0
xmwh2   in2     ch2     well2   vss     sg13_hv_nmos w=0.3u   l=0.45u $ as channel 0
xmwp2   well2   ch2     vdd     vdd     sg13_lv_pmos w=0.15u  l=4u    $ as channel 0

* channel 2, bus-side switch
xmb2    mid2    ch2     bus     vss     sg13_hv_nmos w=3u     l=0.9u  $ as channel 0
xmq2    mid2    ch2_n   bus     bwell2  sg13_lv_pmos w=1u     l=0.5u  $ as channel 0

* channel 2, bus-side well selector, the higher of bus and middle node
xmsb2   bwell2  mid2    bus     bwell2  sg13_lv_pmos w=0.15u  l=1u    $ as channel 0
xmsm2   bwell2  bus     sel2    bwell2  sg13_lv_pmos w=0.5u   l=0.5u  $ as channel 0
xmsd2   sel2    pd_ana  mid2    bwell2  sg13_lv_pmos w=0.5u   l=0.5u  $ as channel 0

* channel 2, middle node tie to the guard
xmt2    mid2    ch2_n   guard   vss     sg13_hv_nmos w=0.3u   l=0.9u  $ as channel 0

* channel 2, control inverter
xminn2  ch2_n   ch2     vss     vss     sg13_lv_nmos w=0.15u  l=0.13u $ as channel 0
xminp2  ch2_n   ch2     vdd     vdd     sg13_lv_pmos w=0.3u   l=0.13u $ as channel 0

* channel 3, node-side switch
xmh3    in3     ch3     mid3    vss     sg13_hv_nmos w=3u     l=0.45u $ as channel 0
xmp3    in3     ch3_n   mid3    well3   sg13_lv_pmos w=2u     l=2u    $ as channel 0

* channel 3, node-side well, on the node while closed and on vdd while open
xmwq3   in3     ch3_n   well3   well3   sg13_lv_pmos w=0.15u  l=2u    $ as channel 0
xmwh3   in3     ch3     well3   vss     sg13_hv_nmos w=0.3u   l=0.45u $ as channel 0
xmwp3   well3   ch3     vdd     vdd     sg13_lv_pmos w=0.15u  l=4u    $ as channel 0

* channel 3, bus-side switch
xmb3    mid3    ch3     bus     vss     sg13_hv_nmos w=3u     l=0.9u  $ as channel 0
xmq3    mid3    ch3_n   bus     bwell3  sg13_lv_pmos w=1u     l=0.5u  $ as channel 0

* channel 3, bus-side well selector, the higher of bus and middle node
xmsb3   bwell3  mid3    bus     bwell3  sg13_lv_pmos w=0.15u  l=1u    $ as channel 0
xmsm3   bwell3  bus     sel3    bwell3  sg13_lv_pmos w=0.5u   l=0.5u  $ as channel 0
xmsd3   sel3    pd_ana  mid3    bwell3  sg13_lv_pmos w=0.5u   l=0.5u  $ as channel 0

* channel 3, middle node tie to the guard
xmt3    mid3    ch3_n   guard   vss     sg13_hv_nmos w=0.3u   l=0.9u  $ as channel 0

* channel 3, control inverter
xminn3  ch3_n   ch3     vss     vss     sg13_lv_nmos w=0.15u  l=0.13u $ as channel 0
xminp3  ch3_n   ch3     vdd     vdd     sg13_lv_pmos w=0.3u   l=0.13u $ as channel 0

* guard: out while the tap runs, vss in power-down
xmgo    guard   pd_n    out     vss     sg13_hv_nmos w=0.3u   l=0.9u  $ carries every open channel's leakage into out, under 6 nA at fast_hot; L = 0.9 leaves room for its gate contact
xmgs    guard   pd_ana  vss     vss     sg13_hv_nmos w=0.3u   l=0.9u  $ pulls the open middle nodes to vss in power-down; same size as xmgo

* bus park in reset
xmpark  bus     park    vss     vss     sg13_hv_nmos w=0.3u   l=0.9u  $ thick oxide and long: off, it has the selected node across it, 0.005 nA at fast_hot

.ends lyntap_mux
