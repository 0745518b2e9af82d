* ----------------------------------------------------------------------------
* lyntap_input.spice  input pair, mirror load and tail boost
* ----------------------------------------------------------------------------

.subckt lyntap_input inp inn out1 rise vbp pd_n vdd vss

* tail
xmtail  tail    vbp     vdd   vdd sg13_lv_pmos w=4u    l=2u         $ unit 4/2 from vbp: I_B

* The main devices are drawn as eight 2.5 um fingers, the width of a sense
* finger. Against one 20 um device a sense finger carried 27% of the main
* current instead of 1/8, since a narrow lv PMOS in weak inversion carries
* more current per um of width.

* input pair, side 1 on inp
xm1     out1    inp     tail  vdd sg13_lv_pmos w=20u   l=1u  ng=8   $ 20 um2 for 3 mV offset at 3 sigma, weak inversion at 0.4 uA
xm1a    sense1a inp     tail  vdd sg13_lv_pmos w=2.5u  l=1u         $ sense finger, 1/8 of xm1
xm1b    sense1b inp     tail  vdd sg13_lv_pmos w=2.5u  l=1u         $ sense finger, 1/8 of xm1

* input pair, side 2 on inn
xm2     diode   inn     tail  vdd sg13_lv_pmos w=20u   l=1u  ng=8   $ matches xm1
xm2a    sense2a inn     tail  vdd sg13_lv_pmos w=2.5u  l=1u         $ matches xm1a
xm2b    sense2b inn     tail  vdd sg13_lv_pmos w=2.5u  l=1u         $ matches xm1b

* mirror load
xm3     diode   diode   vss   vss sg13_lv_nmos w=3u    l=12u ng=2   $ 36 um2 for offset, V_GS mid-window: 0.19 V at fast_hot, 0.34 V at slow_cold, two 1.5 um fingers for the common centroid
xm4     out1    diode   vss   vss sg13_lv_nmos w=3u    l=12u ng=2   $ matches xm3, two 1.5 um fingers for the common centroid

* copies of the sense currents
xmc1a   sense1a sense1a vss   vss sg13_lv_nmos w=0.5u  l=20u        $ long and narrow: at 50 nA its V_GS sits near V_GS3
xmc1b   sense1b sense1b vss   vss sg13_lv_nmos w=0.5u  l=20u        $ matches xmc1a
xmc2a   sense2a sense2a vss   vss sg13_lv_nmos w=0.5u  l=20u        $ matches xmc1a
xmc2b   sense2b sense2b vss   vss sg13_lv_nmos w=0.5u  l=20u        $ matches xmc1a

* The side currents are compared in the PMOS domain. An NMOS excess diode
* idles near zero V_GS, and its mirror leaks a few nA at fast_hot, which the
* boost gain makes about 10% of I_B. An idle lv PMOS leaks about 90 times
* less for the same W/L.

* copies into the PMOS domain
xmt1    copy1   sense1b vss   vss sg13_lv_nmos w=0.5u  l=40u        $ twice the length of xmc1b: 0.6 of its current, saves idle current
xmt2    copy2   sense2b vss   vss sg13_lv_nmos w=0.5u  l=40u        $ matches xmt1
xmd1    copy1   copy1   vdd   vdd sg13_lv_pmos w=1u    l=16u        $ weak inversion at 30 nA
xmd2    copy2   copy2   vdd   vdd sg13_lv_pmos w=1u    l=16u        $ matches xmd1

* Each gate line compares a 1:1 copy of its own side with a PMOS source
* that can carry about 1.4 times the opposite side (1.38 to 1.56 over the
* corners). At rest the source stays in triode, the gate line sits about
* 60 mV below vdd and no boost flows. Mismatch and drain-voltage errors
* below about 35% cannot turn a gate line on.

* rectifier for side 1 ahead
xmn1    fall    sense1a vss   vss sg13_lv_nmos w=0.5u  l=20u        $ 1:1 with xmc1a
xmp2    fall    copy2   vdd   vdd sg13_lv_pmos w=1u    l=6u         $ 8/3 of xmd2, about 1.4 times side 2
xme1a   fall    fall    rep1  vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xme1b   fall    fall    rep1  vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit

* rectifier for side 2 ahead
xmn2    rise    sense2a vss   vss sg13_lv_nmos w=0.5u  l=20u        $ 1:1 with xmc2a
xmp1    rise    copy1   vdd   vdd sg13_lv_pmos w=1u    l=6u         $ 8/3 of xmd1, about 1.4 times side 1
xme2a   rise    rise    rep2  vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xme2b   rise    rise    rep2  vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit

* The excess diodes sit on replicas of the limiter, so the boost units see
* the same source drop and the 15:2 ratio holds up to the limit.

* limiter replicas
xmr1    rep1    vbp     vdd   vdd sg13_lv_pmos w=1.6u  l=2u         $ 2/15 of the limiter for two of fifteen units
xmr2    rep2    vbp     vdd   vdd sg13_lv_pmos w=1.6u  l=2u         $ matches xmr1

* limiter
xmlim1  limit   vbp     vdd   vdd sg13_lv_pmos w=4u    l=2u         $ three tail units cap the boost at 3 I_B
xmlim2  limit   vbp     vdd   vdd sg13_lv_pmos w=4u    l=2u         $ tail unit
xmlim3  limit   vbp     vdd   vdd sg13_lv_pmos w=4u    l=2u         $ tail unit

* boost from fall, 15 units over the 2 of xme1a and xme1b
xmb1_1  tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit: small gate, gm/ID near 7 at 0.2 uA
xmb1_2  tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_3  tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_4  tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_5  tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_6  tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_7  tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_8  tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_9  tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_10 tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_11 tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_12 tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_13 tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_14 tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb1_15 tail    fall    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit

* boost from rise
xmb2_1  tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_2  tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_3  tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_4  tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_5  tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_6  tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_7  tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_8  tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_9  tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_10 tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_11 tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_12 tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_13 tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_14 tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit
xmb2_15 tail    rise    limit vdd sg13_lv_pmos w=0.15u l=3u         $ boost unit

* power-down pull-ups on both gate lines
xmpd1   fall    pd_n    vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u      $ switch only, carries no current
xmpd2   rise    pd_n    vdd   vdd sg13_lv_pmos w=0.5u  l=0.13u      $ switch only, carries no current

* dummies at the row ends of the pair and the mirror load
xdp1    sense1a vdd     sense1a vdd sg13_lv_pmos w=2.5u  l=1u       $ pair dummy beside xm1a, both strips on its drain
xdp2    sense2a vdd     sense2a vdd sg13_lv_pmos w=2.5u  l=1u       $ pair dummy beside xm2a, both strips on its drain
xdp3    sense2b vdd     sense2b vdd sg13_lv_pmos w=2.5u  l=1u       $ pair dummy beside xm2b, both strips on its drain
xdp4    sense1b vdd     sense1b vdd sg13_lv_pmos w=2.5u  l=1u       $ pair dummy beside xm1b, both strips on its drain
xdn1    diode   vss     diode vss sg13_lv_nmos w=1.5u  l=12u        $ load dummy beside xm3, both strips on its drain
xdn2    out1    vss     out1  vss sg13_lv_nmos w=1.5u  l=12u        $ load dummy beside xm4, both strips on its drain
xdn3    diode   vss     diode vss sg13_lv_nmos w=1.5u  l=12u        $ load dummy beside xm3 in the other row
xdn4    out1    vss     out1  vss sg13_lv_nmos w=1.5u  l=12u        $ load dummy beside xm4 in the other row

.ends lyntap_input
