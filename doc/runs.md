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
