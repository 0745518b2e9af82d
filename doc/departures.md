# Departures from the published micropower op-amp

## 1. Reference form

The micropower op-amp with dynamic biasing of the tail current (Maloberti, CMOS Operational Amplifiers, section Dynamic biasing of the tail current) is a single-stage symmetric OTA. Its pair runs in weak inversion from a small tail, and the diode loads of both sides give I1 and I2 directly. A current-difference generator returns k |I1 - I2| to the tail, so the tail is I_B/(1 - k |tanh(dV/2nU_T)|) and grows only while the amplifier slews. The Lyntap buffer keeps that loop and changes the circuit around it for four reasons.

## 2. Headroom at 1.08 V and -40 C

The PMOS pair has its bulk on vdd, so the body effect raises V_SG at the top of the input range. At slow_cold with 0.43 V in, the tail keeps 0.22 V of V_SD (operating bench, schematic). The tail, limiter and mirror loads are therefore unit 4/2 um PMOS devices that saturate at 0.12 V, and no cascode fits anywhere in the first stage. At 0.1 V in the pair drains must keep 4 U_T, which bounds V_GS3 and the out1 level to a window of about 0.14 to 0.25 V at fast_hot. The mirror load runs in moderate inversion (3/12 um at 0.4 uA) to sit in that window at every corner.

## 3. Lower intrinsic gain

The kit's lv NMOS has an Early voltage of about 3 V even at L = 12 um, and its output conductance falls only as the square root of L. The first stage with its mirror load gives 38.1 dB at typical, 36.5 dB at slow_hot and 24.5 dB at fast_hot, short of the 40 dB planned (stability bench, 0.3 V in, extracted core, CI run of `make test`). At fast_hot xm4 works with only about 160 mV of V_DS, which the pair's headroom at sf leaves to it (section 4). Loads from 2/8 to 6/24 um were tried in block runs of the input stage while it was sized, and none did better. A single stage cannot reach the 60 dB of loop gain that the DC error budget needs.

## 4. The second stage this forces

An NMOS common-source stage (10/0.4 um driver in two fingers, 8 uA PMOS load) follows the pair and supplies the remaining gain. It brings the usual Miller compensation with it: 6.5 pF of cap_cmim in two equal units in series with a 6.5 kOhm rppd nulling resistor. The driver is short, so it adds little capacitance on out1, and its V_GS sets out1 inside the window of section 2 at every corner and crossing: xm1 keeps 148 mV of V_SD at sf, 125 C, 1.08 V with 0.1 V in, and out1 keeps 150 mV at fast_hot with 0.43 V in (operating bench). The isolation resistor in front of the pad bounds the phase lag of a large load. The loop gain at 0.3 V in is 62.3 dB at typical, 65.0 dB at slow_cold, 58.9 dB at slow_hot and 47.5 dB at fast_hot (stability bench, extracted core, CI run of `make test`).

A class-A load alone would limit every rising step to I7/(C_L + C_c), 0.14 V/us at 50 pF, while the boosted first stage pulled out1 to vss behind it. The pull-up therefore shares the boost of the rising side: xmob, on the rise line, sources into out through its own limiter xmol of sixteen tail units, so the pull-up grows with the tail and the driver stays on at the end of the slew. At rest the rise line carries nothing, and the quiescent current is unchanged (10.96 uA at typical, quiescent bench).

## 5. How the boost grows with input difference

A mirror load offers only I1, so each pair device carries two sense fingers of 1/8 of its width. The side currents are compared in the PMOS domain. An NMOS rectifier as planned idled its excess diodes near zero V_GS, and their mirrors leaked enough at fast_hot for a standing boost of 28 % of I_B. Each rectifier now compares a copy of its own side with a PMOS source that can carry about 1.4 times the other side (1.38 to 1.56 over the corners, in block runs of the input stage). Below that ratio the gate line stays near vdd and no boost flows. Above it the boost rises with k of about 0.78 (15:2 over the excess diodes, boost bench, schematic) until a limiter of three tail units caps it at 3 I_B.

The boost therefore has a dead zone. The tail doubles at 67 mV of input difference at typical, 57 mV at slow_cold and about 90 mV at 125 C (boost bench), against 54 mV for the ideal weak-inversion form with k = 0.75. Small signals see the quiescent tail alone, so the small-signal GBW and phase margin are those of the 1 uA tail.

## 6. What the boost buys

The boost was first drawn in the input stage alone. The output stage now shares the boost of the rising side, so its pull-up grows with the tail. The table below gives the rising step of the settle bench at typical for three circuits: the first circuit, the present circuit, and the present circuit without any boost. In the copy without boost, the thirty boost units of the input stage (xmb1_1 to xmb2_15) and the output stage's share (xmob, with its limiter xmol) were removed, and the rectifiers and the tail limiter were left idle. Runs: `signoff sim signoff/lyntap.toml settle --corner typical --at cload=20p,50p --schematic`, schematic, in three copies of the project with the present benches and configuration, one holding the cells of the first circuit (with its estimated wire loads), one the present cells and one those cells without the boost.

| Circuit | Load | Slew rate, 20 to 80 % | Settling to 1 mV | Overshoot |
|---|---|---|---|---|
| First circuit       | 20 pF | 0.204 V/us | 3.58 us |  24.1 mV |
| First circuit       | 50 pF | 0.125 V/us | 6.42 us | 102.8 mV |
| Present circuit     | 20 pF | 0.247 V/us | 3.62 us |   0.0 mV |
| Present circuit     | 50 pF | 0.234 V/us | 3.54 us |   6.7 mV |
| Present, no boost   | 20 pF | 0.110 V/us | 4.00 us |   0.0 mV |
| Present, no boost   | 50 pF | 0.102 V/us | 5.14 us |  10.7 mV |

The boost more than doubles the rising slew rate, to 0.247 V/us at 20 pF and 0.234 V/us at 50 pF against about 0.1 V/us without it. With the boost in the input stage alone, the slew rate falls to 0.125 V/us at 50 pF, and the step overshoots by 103 mV and settles later than with no boost at all. Shared with the output stage, the boost settles a 50 pF step in 3.54 us against 5.14 us, while at 20 pF it gains only 0.38 us, because the last millivolt is set by the small-signal loop, which the boost leaves alone.
