# Run record of the first circuit

Every figure here comes from the schematic, simulated in ngspice 45 with the kit's models, junction areas and estimated wire loads. No core is drawn and no model exists yet.

## 1. Operating point

The buffer runs in unity gain with 20 pF on out and the input at 0.1 V and at 0.43 V. The table below gives the pair's V_SD on each side (xm1 drives out1, xm2 the diode), V_GS3, the out1 level, the tail's V_SD and the tail current. Run: `make optable` (operating bench, every corner).

| Corner | Input | V_SD xm1 | V_SD xm2 | V_GS3 | out1 | V_SD tail | Tail |
|---|---|---|---|---|---|---|---|
| typical   | 0.10 V | 189 mV | 239 mV | 270 mV | 319 mV | 691 mV | 1.013 uA |
| typical   | 0.43 V | 496 mV | 525 mV | 269 mV | 299 mV | 405 mV | 0.998 uA |
| slow_cold | 0.10 V | 164 mV | 244 mV | 330 mV | 410 mV | 506 mV | 1.000 uA |
| slow_cold | 0.43 V | 467 mV | 531 mV | 329 mV | 392 mV | 221 mV | 0.969 uA |
| slow_hot  | 0.10 V | 158 mV | 212 mV | 251 mV | 305 mV | 617 mV | 1.008 uA |
| slow_hot  | 0.43 V | 467 mV | 494 mV | 250 mV | 277 mV | 336 mV | 0.994 uA |
| fast_hot  | 0.10 V | 205 mV | 218 mV | 191 mV | 203 mV | 911 mV | 1.019 uA |
| fast_hot  | 0.43 V | 518 mV | 504 mV | 190 mV | 177 mV | 625 mV | 1.010 uA |

Both pair drains keep more than 4 U_T at every corner, and out1 lies between 4 U_T and Vin + V_SG1 - 4 U_T. The tail keeps 221 mV at slow_cold with 0.43 V in.

## 2. Boost and its planted fault

The boost bench holds out1 at 0.26 V and sweeps the input difference by 300 mV both ways around 0.3 V. The table below gives its figures on the circuit and on a copy with the planted fault that doubles the boost mirror ratio (15:2 to 15:1). Run: `signoff sim signoff/lyntap.toml boost`, in the project and in a patched copy.

| Corner | k | tail_ratio | doubling_mv | k, fault | tail_ratio, fault |
|---|---|---|---|---|---|
| typical   | 0.782 | 3.49 | 66.7 | 1.251 | 3.91 |
| slow_cold | 0.770 | 3.39 | 57.0 | 1.208 | 3.91 |
| slow_hot  | 0.768 | 3.12 | 90.4 | 1.230 | 3.82 |
| fast_hot  | 0.778 | 3.27 | 87.1 | 1.262 | 3.87 |

With the fault, k leaves its row at every corner while the limiter holds the tail under 4 I_B. The standing boost at zero difference is 0.03 nA at typical and 9.4 nA at fast_hot.

## 3. Bad input

The bad_input bench closes channel 0 with static levels. With the selected node at 0 V the buffer follows it down to 16 mV at the pad, and the tail stays at 1.03 to 1.08 uA over the corners, well under the 4 uA that the limiter allows. With a deselected node at 0 V and the selected one at the top of the range, the off NMOS switch has no negative V_GS and leaks 7.7 nA at fast_hot, against the 2 nA limit and 0.56 nA for a node inside the range. That case is kept as the listed miss bad_input_leak. Run: `signoff sim signoff/lyntap.toml bad_input`.

## 4. Quiescent current

With clk at 50 MHz during the average, the tap draws 10.97 uA at typical, of which the control takes 0.62 uA (a second lyntap_ctrl on its own supply sees the same inputs). Run: `make sim` (quiescent).

## 5. Run times

The CI run of `make test` on a clean clone took 5 minutes 13 seconds on 8 cores (26 minutes 43 seconds of CPU), of which `signoff run` took 310 seconds. The table below gives each bench's CPU time in that run, from the times of the files in its run folders (every run uses one thread).

| Bench | Runs | CPU time | Longest run |
|---|---|---|---|
| route      |   4 | 474 s | 124 s |
| wakeup     |   4 | 406 s | 106 s |
| settle     |   4 | 387 s | 106 s |
| quiescent  |   1 | 180 s | 180 s |
| dc_error   | 100 | 100 s | 1.4 s |
| offset     |  50 |  27 s | 0.8 s |
| stability  |  12 |  12 s | 1.2 s |
| boost      |   4 | 3.5 s | 1.1 s |
| bad_input  |   4 | 3.3 s | 1.0 s |
| leakage    |   1 | 0.8 s | 0.8 s |

The whole-circuit transients take 90 % of the time, because every clock edge of the gate netlist costs many time points.

## 6. Crossings on the schematic

The crossings pair ends of the process, supply, temperature and passive ranges that the four locked corners keep apart. They run once outside CI, on the circuit whose output stage shares the boost of the rising side and whose estimated wire loads are taken out. The table below gives each crossing against the rows. Runs: `signoff sim doc/crossings.toml route settle stability wakeup boost operating --corner CROSSINGS --schematic` and `signoff sim doc/crossings.toml dc_error --corner CROSSINGS --samples 50 --schematic`, schematic, where CROSSINGS names the six crossings. These are the two parts of `make crossings CROSSINGS_FLAGS=--schematic`. The target itself was stopped after 28 minutes, because its `--samples 50` also draws 50 mismatch samples of every other bench at every crossing, about 27 hours of CPU. The DC error row keeps its own temperatures, so its 50 samples run at -40 and 125 C at each crossing.

| Row | cross_ss_cold_high | cross_ff_hot_low | cross_ss_bcs_hot_low | cross_ff_wcs_hot_high | cross_sf_hot_low | cross_fs_hot_low |
|---|---|---|---|---|---|---|
| Process, supply, temperature | ss, 1.32 V, -40 C | ff, 1.08 V, 125 C | ss, 1.08 V, 125 C | ff, 1.32 V, 125 C | sf, 1.08 V, 125 C | fs, 1.08 V, 125 C |
| Passives (res, cap, hbt) | wcs | bcs | bcs | wcs | wcs | wcs |
| Channels routed within 8 mV | 4 | 4 | 4 | 4 | 4 | 4 |
| settle_us, 5 pF | 3.59 | 4.32 | 4.60 | 5.14 | 5.26 | 5.50 |
| settle_us, 20 pF | 3.40 | 4.03 | 4.23 | 4.79 | 4.87 | 5.12 |
| settle_us, 50 pF | 3.37 | 3.04 | 4.65 | 4.58 | 4.69 | 4.96 |
| overshoot_mv, 5 pF | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| overshoot_mv, 20 pF | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| overshoot_mv, 50 pF | 1.0 | 5.0 | 12.4 | 0.3 | 0.8 | 0.5 |
| Worst phase margin | 66.5 deg (50 pF) | 62.2 deg (50 pF) | 61.6 deg (50 pF) | 66.3 deg (50 pF) | 65.9 deg (50 pF) | 66.1 deg (50 pF) |
| wake_us | 3.90 | 4.12 | 4.17 | 5.72 | 4.65 | 5.08 |
| k | 0.789 | 0.766 | 0.768 | 0.777 | 0.769 | 0.770 |
| tail_ratio | 3.56 | 3.11 | 3.13 | 3.27 | 2.99 | 3.29 |
| doubling_mv | 54.8 | 90.1 | 90.6 | 87.4 | 90.5 | 87.4 |
| DC error yield within 8 mV | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| Worst DC error | 2.53 mV | 3.00 mV | 2.41 mV | 3.07 mV | 2.63 mV | 2.67 mV |
| V_SD xm1 and xm2, 0.1 V in | 194 and 263 mV | 175 and 184 mV | 158 and 203 mV | 205 and 214 mV | 121 and 156 mV | 214 and 232 mV |

Every row of the specification and every own row that these benches judge is met at the six crossings. The stretch row of 5 us is set at typical alone, so the 5.50 us of cross_fs_hot_low at 5 pF misses no limit. One design condition is missed: at cross_sf_hot_low with 0.1 V in, xm1 keeps 121 mV of V_SD, under the 4 U_T (137 mV at 125 C) that the pair drains must keep (Departures from the published micropower op-amp, section 2). There the first-stage gain falls to 26.2 dB and the loop gain to 38.6 dB, against 36.3 and 58.7 dB at 0.3 V in (stability bench), while the DC error stays within 2.63 mV. No row covers the held boost, and with the tail held at 4 I_B the margin at 50 pF is 44.2 deg at cross_ss_bcs_hot_low and 50.2 to 56.3 deg at the other crossings.

The plain runs took 3,450 s of CPU and 14.7 minutes on 4 cores, and the DC error samples 580 s and 2.6 minutes. Route, settle and wakeup took 3,370 s of that, with the longest run 128 s (route).
