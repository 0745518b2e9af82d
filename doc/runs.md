# Run record

Sections 1 to 5 record the first circuit, whose core was not drawn. Every figure there comes from its schematic, simulated in ngspice 45 with the kit's models, junction areas and estimated wire loads. Sections 6 to 9 record the circuit whose output stage shares the boost of the rising side and whose core is drawn, with the first mux and model. Section 10 records the release, with the mux that holds a deselected node at either rail, the model fitted at every load, and the wake-up over the range and the load. Section 11 records the whole tap drawn, with the mux that neither loads nor kicks its nodes, the quiet power-down and every analog block extracted. Section 12 records the T-switch mux, the control that keeps the selected channel closed in power-down and parks the bus in reset, and the eight-channel tap signed off beside the four-channel one. Each figure names its run and whether it comes from the schematic, the extracted core or the model.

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

## 6. Crossings

The crossings pair ends of the process, supply, temperature and passive ranges that the four locked corners keep apart. Each adds a corner to the tap's configuration in doc/crossings.toml.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| cross_ss_cold_high    | ss | 1.32 V | -40 C | wcs |
| cross_ff_hot_low      | ff | 1.08 V | 125 C | bcs |
| cross_ss_bcs_hot_low  | ss | 1.08 V | 125 C | bcs |
| cross_ff_wcs_hot_high | ff | 1.32 V | 125 C | wcs |
| cross_sf_hot_low      | sf | 1.08 V | 125 C | wcs |
| cross_fs_hot_low      | fs | 1.08 V | 125 C | wcs |

They were run once on the schematic and once with the extracted core, with the route, settle, stability, wakeup, boost and operating benches and with 50 mismatch samples of the dc_error bench. The DC error row keeps its own temperatures, so its samples ran at -40 and 125 C at each crossing. The boost bench simulates the input stage's schematic in both runs, and the operating point holds no capacitance, so those rows agree between the two.

A first run on the schematic showed xm1 at 121 mV of V_SD at cross_sf_hot_low with 0.1 V in, under the 4 U_T of 137 mV, and the driver was widened (Design failures, section 8). On the present driver a second run stopped with 'timestep too small' on ibias in the route bench at cross_fs_hot_low, which rshunt in the whole-circuit transients mends (Design failures, section 12). The tables below are the runs after both changes.

The table below gives the crossings on the schematic. Run: `make crossings CROSSINGS_FLAGS=--schematic JOBS=4 CROSSINGS_OUT=build/crossings_schematic` (68 minutes of CPU, 17.7 minutes on 4 cores).

| Figure | cross_ss_cold_high | cross_ff_hot_low | cross_ss_bcs_hot_low | cross_ff_wcs_hot_high | cross_sf_hot_low | cross_fs_hot_low |
|---|---|---|---|---|---|---|
| Channels routed within 8 mV | 4 | 4 | 4 | 4 | 4 | 4 |
| settle_us, 5 pF | 3.55 | 4.41 | 4.57 | 5.25 | 5.23 | 5.52 |
| settle_us, 20 pF | 3.40 | 4.18 | 4.25 | 4.99 | 4.91 | 5.22 |
| settle_us, 50 pF | 3.31 | 4.20 | 4.48 | 4.74 | 4.65 | 4.98 |
| overshoot_mv, 5 pF | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| overshoot_mv, 20 pF | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| overshoot_mv, 50 pF | 0.2 | 0.2 | 9.0 | 0.3 | 0.2 | 0.4 |
| Worst phase margin over the range | 69.0 deg (50 pF) | 65.3 deg (50 pF) | 63.8 deg (50 pF) | 69.2 deg (50 pF) | 68.0 deg (50 pF) | 68.6 deg (50 pF) |
| Margin, tail held at 4 I_B, 50 pF | 59.1 deg | 57.9 deg | 47.5 deg | 61.9 deg | 54.1 deg | 58.1 deg |
| Margin, rise line held at its limit, 50 pF | 76.7 deg | 65.3 deg | 64.2 deg | 70.7 deg | 69.9 deg | 70.2 deg |
| wake_us | 3.93 | 4.34 | 4.27 | 6.09 | 4.79 | 5.27 |
| glitch_mv | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| k | 0.789 | 0.766 | 0.768 | 0.777 | 0.769 | 0.770 |
| tail_ratio | 3.56 | 3.11 | 3.13 | 3.27 | 2.99 | 3.29 |
| doubling_mv | 54.8 | 90.1 | 90.6 | 87.4 | 90.5 | 87.4 |
| V_SD xm1 and xm2, 0.1 V in | 209 and 263 mV | 202 and 183 mV | 185 and 202 mV | 233 and 213 mV | 148 and 155 mV | 242 and 231 mV |
| out1 and V_GS3, 0.43 V in | 378 and 340 mV | 150 and 194 mV | 251 and 259 mV | 150 and 195 mV | 225 and 243 mV | 174 and 209 mV |
| DC error yield within 8 mV, -40 and 125 C | 1.00 (100 runs) | 1.00 (100 runs) | 1.00 (100 runs) | 1.00 (100 runs) | 1.00 (100 runs) | 1.00 (100 runs) |
| Worst DC error | 2.98 mV | 4.17 mV | 2.86 mV | 4.26 mV | 3.12 mV | 3.63 mV |

The table below gives the crossings with the extracted core. Run: `make crossings JOBS=4 CROSSINGS_OUT=build/crossings_extracted` (76 minutes of CPU, 19.8 minutes on 4 cores), with the mux, bias and isolation resistor on their schematics.

| Figure | cross_ss_cold_high | cross_ff_hot_low | cross_ss_bcs_hot_low | cross_ff_wcs_hot_high | cross_sf_hot_low | cross_fs_hot_low |
|---|---|---|---|---|---|---|
| Channels routed within 8 mV | 4 | 4 | 4 | 4 | 4 | 4 |
| settle_us, 5 pF | 3.75 | 4.56 | 4.79 | 5.39 | 5.39 | 5.72 |
| settle_us, 20 pF | 3.61 | 4.36 | 4.51 | 5.15 | 5.09 | 5.45 |
| settle_us, 50 pF | 3.62 | 4.60 | 4.79 | 5.04 | 5.00 | 5.29 |
| overshoot_mv, 5 pF | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| overshoot_mv, 20 pF | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| overshoot_mv, 50 pF | 1.0 | 1.5 | 11.7 | 0.3 | 0.5 | 0.4 |
| Worst phase margin over the range | 68.6 deg (50 pF) | 65.0 deg (50 pF) | 63.5 deg (50 pF) | 68.9 deg (50 pF) | 67.7 deg (50 pF) | 68.3 deg (50 pF) |
| Margin, tail held at 4 I_B, 50 pF | 58.7 deg | 57.4 deg | 47.1 deg | 61.4 deg | 53.8 deg | 57.8 deg |
| Margin, rise line held at its limit, 50 pF | 76.2 deg | 64.9 deg | 63.7 deg | 70.3 deg | 69.4 deg | 69.8 deg |
| wake_us | 4.15 | 4.54 | 4.50 | 6.29 | 4.96 | 5.50 |
| glitch_mv | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| k | 0.789 | 0.766 | 0.768 | 0.777 | 0.769 | 0.770 |
| tail_ratio | 3.56 | 3.11 | 3.13 | 3.27 | 2.99 | 3.29 |
| doubling_mv | 54.8 | 90.1 | 90.6 | 87.4 | 90.5 | 87.4 |
| V_SD xm1 and xm2, 0.1 V in | 209 and 263 mV | 202 and 183 mV | 185 and 202 mV | 233 and 213 mV | 148 and 155 mV | 242 and 231 mV |
| out1 and V_GS3, 0.43 V in | 378 and 340 mV | 150 and 194 mV | 251 and 259 mV | 150 and 195 mV | 225 and 243 mV | 174 and 209 mV |
| DC error yield within 8 mV, -40 and 125 C | 1.00 (100 runs) | 1.00 (100 runs) | 1.00 (100 runs) | 1.00 (100 runs) | 1.00 (100 runs) | 1.00 (100 runs) |
| Worst DC error | 2.77 mV | 3.84 mV | 2.65 mV | 3.94 mV | 2.91 mV | 3.37 mV |

Every row of the specification and every own row is met at the six crossings in both runs. The stretch row of 5 us is set at typical alone, so the settling above 5 us at cross_ff_wcs_hot_high, cross_sf_hot_low and cross_fs_hot_low misses no limit. Both pair drains keep at least 148 mV at 0.1 V in, and out1 keeps at least 150 mV at 0.43 V in, both above 4 U_T. No row covers the held boost: with the tail held at 4 I_B by a current into the tail node, the margin at 50 pF falls to 47.1 deg at cross_ss_bcs_hot_low (extracted core), while with the rise line held, which raises the output stage's share with the tail as a rising step does, it stays at 63.7 deg or more.

## 7. Drawn core

Every figure in this section comes from the CI run of `.ci/run` on a clean clone of commit 54e5fbd (8 cores, 7 minutes 2 seconds, 44 minutes of CPU), which builds the core's GDS with `make layout` and runs `signoff run` on signoff/lyntap_core.toml and then on signoff/lyntap.toml. Every bench that instantiates lyntap_core simulated the core as extracted (wiring capacitance only), with the control, mux, bias and isolation resistor on their schematics. The boost and bad_input benches instantiate the two stages on their own and simulate their schematics.

### 7.1 Layout

The core is 173.10 by 47.70 um, 8257 um2 against the plan's 9000 um2, and carries 371 fF of extracted wiring capacitance (signoff's pex). The input stage takes 64.5 by 32.2 um and the output stage, with its devices under the two C_c units, 96.6 by 47.7 um. The kit's main and extra DRC decks find nothing, and LVS matches. The planted fault that drops every substrate tie fails drc through LU.b (8 markers), and the fault that leaves one C_c unit out of the layout and the schematic leaves 52.8 deg at fast_hot and 50 pF.

![Layout of lyntap_core](lyntap_core.png)

The picture is made by `make layout-png` from the GDS that `make layout` writes.

### 7.2 Rising step at each load

The settle bench steps the node from 0.1 to 0.4 V at 5, 20 and 50 pF. The table below gives the settling time, the overshoot past the final value and the 20 to 80 % slew rate at the pad, extracted core.

| Corner | Load | settle_us | overshoot_mv | slew_v_per_us |
|---|---|---|---|---|
| typical | 5 pF | 4.01 | 0.0 | 0.212 |
| typical | 20 pF | 3.83 | 0.0 | 0.222 |
| typical | 50 pF | 3.97 | 8.5 | 0.215 |
| slow_cold | 5 pF | 3.78 | 0.0 | 0.206 |
| slow_cold | 20 pF | 3.64 | 0.0 | 0.216 |
| slow_cold | 50 pF | 3.62 | 0.5 | 0.216 |
| slow_hot | 5 pF | 5.69 | 0.0 | 0.175 |
| slow_hot | 20 pF | 5.38 | 0.0 | 0.185 |
| slow_hot | 50 pF | 5.22 | 0.4 | 0.183 |
| fast_hot | 5 pF | 4.49 | 0.0 | 0.193 |
| fast_hot | 20 pF | 4.29 | 0.0 | 0.197 |
| fast_hot | 50 pF | 4.55 | 1.6 | 0.179 |

The overshoot is 8.5 mV at most (typical, 50 pF), against the own row's 30 mV. The first circuit overshot by 103 mV there.

### 7.3 Ends of the input range

The stability bench measures the loop at 0.1 V, 0.3 V and VDD - 0.65 V in. The table below gives the loop gain (a0), the first-stage gain (a1) and the phase margin at 50 pF at each level, extracted core. The phase-margin row takes the worst of the three levels and the three loads.

| Corner | a0 at 0.1 V | a0 at 0.3 V | a0 at top | a1 at 0.1 V | a1 at 0.3 V | a1 at top | margin at 0.1 V | margin at 0.3 V | margin at top |
|---|---|---|---|---|---|---|---|---|---|
| typical | 55.8 dB | 62.3 dB | 65.0 dB | 37.0 dB | 38.1 dB | 38.3 dB | 68.0 deg | 66.4 deg | 65.9 deg |
| slow_cold | 60.4 dB | 65.0 dB | 66.6 dB | 37.9 dB | 39.6 dB | 39.9 dB | 69.8 deg | 69.2 deg | 69.0 deg |
| slow_hot | 48.1 dB | 58.9 dB | 60.2 dB | 34.1 dB | 36.5 dB | 36.5 dB | 71.2 deg | 68.1 deg | 67.8 deg |
| fast_hot | 42.3 dB | 47.5 dB | 46.4 dB | 28.2 dB | 24.5 dB | 20.0 dB | 67.8 deg | 64.8 deg | 65.2 deg |

The first stage gives least at fast_hot, where xm4 works with the least V_DS, so the loop gain there is 42 to 47 dB. The DC error row is met with all 50 samples at 1.08 V, slow, -40 and 125 C (CI run).

### 7.4 Boosted loop

The stability bench also holds the boost at 0.3 V in: a current into the tail node holds the tail at 2 I_B or at its limit of 4 I_B, and a sink of 0.16 uA or 1 uA on the rise line raises the tail and the output stage's share together, as a rising step does. The table below gives the phase margin in degrees in each state, extracted core. No row judges these figures.

| Corner | Load | At rest | Tail at 2 I_B | Tail at 4 I_B | Rise line, 0.16 uA | Rise line, 1 uA |
|---|---|---|---|---|---|---|
| typical | 5 pF | 84.1 | 81.3 | 77.5 | 83.7 | 88.2 |
| typical | 20 pF | 76.9 | 69.7 | 62.0 | 75.9 | 79.1 |
| typical | 50 pF | 66.4 | 58.0 | 52.2 | 73.4 | 70.1 |
| slow_cold | 5 pF | 85.8 | 84.4 | 83.0 | 85.7 | 93.1 |
| slow_cold | 20 pF | 79.0 | 73.5 | 68.1 | 79.3 | 84.3 |
| slow_cold | 50 pF | 69.2 | 62.4 | 58.6 | 79.6 | 76.1 |
| slow_hot | 5 pF | 84.4 | 81.4 | 77.3 | 89.0 | 87.4 |
| slow_hot | 20 pF | 78.0 | 70.8 | 62.9 | 82.3 | 78.9 |
| slow_hot | 50 pF | 68.1 | 58.8 | 52.3 | 77.9 | 69.4 |
| fast_hot | 5 pF | 82.7 | 79.4 | 76.1 | 80.0 | 83.4 |
| fast_hot | 20 pF | 75.3 | 68.5 | 63.9 | 71.6 | 74.1 |
| fast_hot | 50 pF | 64.8 | 57.9 | 57.3 | 68.7 | 64.8 |

The table below gives the supply current of the bias and core in each held state at 50 pF, which shows how far each state raises the currents.

| Corner | Supply current at rest | Tail at 2 I_B | Tail at 4 I_B | Rise line, 0.16 uA | Rise line, 1 uA |
|---|---|---|---|---|---|
| typical | 10.35 uA | 11.50 uA | 13.81 uA | 16.67 uA | 30.47 uA |
| slow_cold | 10.28 uA | 11.44 uA | 13.75 uA | 16.83 uA | 30.10 uA |
| slow_hot | 10.29 uA | 11.45 uA | 13.75 uA | 17.84 uA | 30.27 uA |
| fast_hot | 10.41 uA | 11.59 uA | 13.98 uA | 16.17 uA | 30.65 uA |

With the tail alone raised, as at the end of a falling step, the margin at 50 pF falls to 52.2 deg at typical and 52.3 deg at slow_hot. With the rise line held, the output stage's share raises g_m6 with the tail and the margin stays at 64.8 deg or more.

### 7.5 Wake-up

The table below gives the wake-up time to 1 mV at the pad, the pad's overshoot past its final value after power-down is left (glitch_mv), and the time for vbp to come within 1 % of its final value, extracted core.

| Corner | wake_us | glitch_mv | bias_start_us |
|---|---|---|---|
| typical | 4.19 | 0.0 | 0.69 |
| slow_cold | 3.22 | 41.3 | 0.91 |
| slow_hot | 5.20 | 0.0 | 0.82 |
| fast_hot | 5.30 | 0.0 | 0.66 |

On leaving power-down the pad passes its final value by 41 mV at slow_cold and by less than 0.1 mV elsewhere, against 0.17 to 0.31 V for the first circuit. No row judges the glitch. This bench woke only to the top of the range with 20 pF. Section 10.1 gives the release's six cases, in which the glitch reaches 256 mV.

### 7.6 Run times

The table below gives each bench's CPU time in the CI run of signoff/lyntap.toml, from the times of the files in its run folders (every run uses one thread). The core's own configuration took 7 seconds of spec runs, 7 seconds of DRC and 7 seconds for its fault.

| Bench | Runs | CPU time | Longest run |
|---|---|---|---|
| settle | 16 | 1355 s | 94.7 s |
| route | 4 | 445 s | 114.3 s |
| wakeup | 4 | 397 s | 103.1 s |
| quiescent | 1 | 151 s | 151.3 s |
| dc_error | 100 | 83 s | 1.5 s |
| stability | 12 | 47 s | 4.2 s |
| offset | 50 | 27 s | 0.6 s |
| bad_input | 4 | 3 s | 0.8 s |
| boost | 4 | 3 s | 0.7 s |
| leakage | 1 | 1 s | 0.8 s |

The whole-circuit transients take 90 % of the time. The extracted core does not slow them measurably against the first circuit's schematic (Run times, section 5).

## 8. Control

The control's testbench runs 20000 random cycles at each of the seeds 1 and 2 on the RTL and on the Yosys gate netlist with the kit's cell models, and compares every cycle with a reference model of the control. The table below gives its counts. Run: `make ctrl-bench` (`signoff sim signoff/lyntap.toml ctrl_bench`).

| Netlist | Cycles | Failures | Unknown outputs | Mismatches with the model | One-hot | Break-before-make | Power-down order | Wake-up order | Reset state |
|---|---|---|---|---|---|---|---|---|---|
| RTL   | 40000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| gates | 40000 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The planted fault no_break_cycle gave 18394 failures on the same runs.

The kit's stock OpenROAD flow places and routes the control at 50 MHz with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit and a 5 % derate, and times the routed block at each corner on its own. The table below gives its figures. Run: `make ctrl-flow` (`signoff sim signoff/lyntap.toml ctrl_flow`), 71 s on two threads.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 8.26 ns | 9.15 ns |
| Hold slack  | 0.547 ns | 0.198 ns |

The route leaves no violation. The control takes 707.6 um2 in 48 cells, fill and tap cells not counted, among them the clock gate, the clock tree buffers, 12 hold buffers, port buffers and tie cells. A first run with a hold margin of 0.1 ns left 0.088 ns at the fast corner, and the margin of 0.2 ns gives the 0.198 ns above. The flow times the block with one nominal RC extraction. rst_n, like the other inputs, is taken as launched by a register of the chip's digital core on the same clock, so its recovery and removal are timed against clk, and an asynchronous release of rst_n is left to the host's reset synchroniser.

## 9. Model

The model bench fits every parameter of the Verilog-A model to block runs of the extracted core at one corner, then steps the model and the whole circuit from 0.1 to 0.4 V through 10 kOhm into 5, 20 and 50 pF parallel with 1 MOhm. The table below gives the settling times to 1 mV and the model's error against the transistors. Run: `signoff sim signoff/lyntap.toml model --corner typical,slow_cold,slow_hot,fast_hot`, made by `make datasheet` (model against extracted core, with the mux, bias, isolation resistor and control as schematics).

| Corner | 5 pF model | 5 pF transistors | Error | 20 pF model | 20 pF transistors | Error | 50 pF model | 50 pF transistors | Error |
|---|---|---|---|---|---|---|---|---|---|
| typical   | 4.04 us | 4.01 us | 0.8 % | 3.84 us | 3.83 us | 0.1 % | 4.64 us | 3.97 us | 16.9 % |
| slow_cold | 3.81 us | 3.78 us | 0.7 % | 3.67 us | 3.64 us | 0.8 % | 3.13 us | 3.62 us | 13.6 % |
| slow_hot  | 5.92 us | 5.69 us | 4.1 % | 5.66 us | 5.38 us | 5.2 % | 5.68 us | 5.22 us | 8.7 % |
| fast_hot  | 4.60 us | 4.49 us | 2.5 % | 4.35 us | 4.29 us | 1.5 % | 5.48 us | 4.55 us | 20.4 % |

The row holds at typical with 20 pF. The 5 % aim is met at 5 and 20 pF at every corner but slow_hot, where 20 pF gives 5.2 %, and missed at 50 pF, where the end of the slew and the ring after it differ from the transistors' (design failures note, section 13). The model settles late there at three corners and early at slow_cold. The fit matches the transistors' unity-gain frequency and phase margin at 20 pF exactly through gm1 and the mirror's delay tm (35.7 to 57.4 ns over the corners). The first-stage fit leaves 0.9 % (typical) to 5.8 % (fast_hot) of the largest current as rms residue, and the lag fit 2.2 to 3.4 %. Each corner takes 6 to 8 minutes on one thread, of which the three transistor steps take about 85 %.

The planted fault model_without_boost gives 7.2 % at typical and 20 pF (4.11 against 3.83 us), 13.0 % at 5 pF and 32.6 % at 50 pF (the patched model against the transistor steps of the typical run, outside signoff, not kept). It was a listed miss here, and is caught by the release's model (section 10.6).

## 10. Release

Every figure in this section comes from the CI run of `.ci/run` on a clean clone of commit c4098a3 with an empty HOME, on 8 cores, unless another run is named. That run builds the control netlist, the core's GDS and the model, runs pytest (202 passed), then `signoff run` on signoff/lyntap_core.toml (SIGNOFF PASS) and on signoff/lyntap.toml (SIGNOFF PASS, every row met and all 7 planted faults caught, signoff/pending empty). `make test` took 1666 s. Every bench that instantiates lyntap_core simulated its extraction (wiring capacitance only), with the control, mux, bias and isolation resistor on their schematics.

### 10.1 Wake-up over the range and the load

The wakeup bench wakes the tap six times at each corner, to a node at 0.1 V (low) and at VDD - 0.65 V (high), each with 5, 20 and 50 pF at the pad. The table below gives the wake-up time to 1 mV in us and the glitch in mV, extracted core. The wakeup row judges the largest wake-up time of the six.

| Corner | low 5 pF | low 20 pF | low 50 pF | high 5 pF | high 20 pF | high 50 pF | wake_us | glitch_mv | bias_start_us |
|---|---|---|---|---|---|---|---|---|---|
| typical   | 3.22 / 166.6 | 2.17 / 145.0 | 4.18 / 106.7 | 4.30 / 0.0 | 4.18 / 0.0 | 5.10 / 43.3 | 5.10 | 166.6 | 0.81 |
| slow_cold | 3.38 / 256.2 | 2.57 / 215.2 | 4.30 / 150.6 | 3.45 / 9.5 | 3.33 / 53.3 | 5.60 / 110.5 | 5.60 | 256.2 | 1.00 |
| slow_hot  | 4.32 / 138.5 | 3.97 / 126.3 | 5.20 / 101.9 | 5.42 / 0.0 | 5.17 / 0.0 | 5.44 / 24.2 | 5.44 | 138.5 | 0.99 |
| fast_hot  | 3.20 / 50.0 | 2.86 / 52.8 | 4.36 / 44.8 | 5.44 / 0.0 | 5.29 / 0.0 | 5.80 / 0.5 | 5.80 | 52.8 | 0.78 |

The wake-up time is at most 5.80 us against 30 us. Waking to 0.1 V the pad first climbs towards V_GS6, by up to 256 mV at slow_cold with 5 pF. Waking to the top of the range with 50 pF it overshoots by up to 110 mV at slow_cold. The ibias pin carries 1 pF in every whole-circuit bench, which adds about 0.1 us to the bias start-up at typical (0.70 to 0.81 us).

### 10.2 Power-down

The powerdown bench holds the pad of the powered-down tap at 0.1 V and at VDD - 0.65 V. The table below gives the current that the tap sinks from the pad, in nA.

| Corner | Pad at 0.1 V | Pad at VDD - 0.65 V |
|---|---|---|
| typical   | 1.27 | 2.41 |
| slow_cold | 0.035 | 0.037 |
| slow_hot  | 12.7 | 25.3 |
| fast_hot  | 190.5 | 403.8 |

At slow_cold the operating point converged only through ngspice's transient fallback, because the powered-down nodes hang on femtoampere leakage at -40 C (as in Design failures, section 6), so the figures there are estimates. The off driver carries the current at the other corners.

### 10.3 Switches

The bad_input bench holds a deselected node at 0 V and at vdd with the selected node at the top of the range, and at vdd once more with the selected node at the bottom. The switch bench measures a closed switch at three levels of the range. The table below gives both, schematic of the mux.

| Corner | Node at 0 V | Node at vdd | Node at vdd, bottom selected | R_on at 0.1 V | R_on at 0.3 V | R_on at VDD - 0.65 V |
|---|---|---|---|---|---|---|
| typical   | 0.0064 nA | 0.0009 nA | 0.0011 nA | 12.0 kOhm | 26.5 kOhm | 236 kOhm |
| slow_cold | 0.00004 nA | 0.00002 nA | 0.00002 nA | 17.5 kOhm | 280 kOhm | 1692 kOhm |
| slow_hot  | 0.067 nA | 0.019 nA | 0.021 nA | 27.3 kOhm | 98.5 kOhm | 519 kOhm |
| fast_hot  | 1.03 nA | 0.34 nA | 0.41 nA | 11.3 kOhm | 17.3 kOhm | 70.1 kOhm |

bad_input_leak reads 1.03 nA at fast_hot against 2 nA, and the leakage row with the nodes inside the range 0.11 nA (0.56 nA with the first switch). The route bench routes 4 channels at every corner with a worst error of 2.82 mV (fast_hot). With the selected node at 0 V the tail stays at 1.005 to 1.036 uA.

### 10.4 Tail boost

The boost bench gives k of 0.768 to 0.782 and a largest tail of 3.13 (slow_hot) to 3.50 (typical) times its rest value, inside both boost_doubles (at least 2) and boost_ceiling (at most 4). The doubling difference runs from 57.0 mV (slow_cold) to 90.6 mV (slow_hot).

### 10.5 Step, loop and model

The settle bench gives 3.83 us at typical and 5.36 us at slow_hot with 20 pF, 5.68 us at worst (slow_hot, 5 pF), and an overshoot of at most 8.3 mV (typical, 50 pF). The worst phase margin over the input range is 64.8 deg (fast_hot, 50 pF), and 52.2 deg with the tail held at 4 I_B at typical and 50 pF.

The model bench fits the model at each corner from block runs of the extracted core and settles model and transistors at each load. The table below gives the model's settling error against the transistors in percent, and the fitted model's own phase margin at 50 pF. model_agreement takes the worst of the three loads at typical.

| Corner | 5 pF | 20 pF | 50 pF | Worst | Model margin, 50 pF |
|---|---|---|---|---|---|
| typical   | 3.4 | 5.5 | 4.7 | 5.5 | 65.6 deg |
| slow_cold | 7.5 | 8.4 | 0.3 | 8.4 | 68.4 deg |
| slow_hot  | 4.6 | 7.8 | 4.8 | 7.8 | 67.3 deg |
| fast_hot  | 3.4 | 3.9 | 4.7 | 4.7 | 64.3 deg |

The row holds with 5.5 % against 15 %. The 5 % aim is met at 8 of 12 points and missed at 20 pF at typical, slow_cold and slow_hot and at 5 pF at slow_cold, where the model settles 0.2 to 0.4 us late (Design failures, section 21).

### 10.6 Planted faults

Each fault is planted in a copy of the project by signoff and must fail its row. The table below gives the figure that each fault moved.

| Fault | Row | Figure with the fault | Limit |
|---|---|---|---|
| one_cc_unit | phase_margin | 52.8 deg at fast_hot, 50 pF | at least 55 deg |
| one_cc_unit_model | model_margin | 52.3 deg at fast_hot, 53.7 deg at typical | at least 55 deg |
| boost_ratio_doubled | boost_k | 1.21 to 1.26 | 0.5 to 1 |
| limiter_on_vss | boost_ceiling | 7.36 to 19.7 | at most 4 |
| first_switch | bad_input_leak | 7.79 nA at fast_hot | at most 2 nA |
| model_without_boost | model_agreement | 33.3 % at typical | at most 15 % |
| no_break_cycle | ctrl_bench | 18394 failures | 0 |
| no_substrate_ties (core) | drc | 8 LU.b markers | none |

### 10.7 Run times

The table below gives each bench's CPU time in the CI run of signoff/lyntap.toml, from the times of the files in its run folders (every run uses one thread).

| Bench | Runs | CPU time | Longest run |
|---|---|---|---|
| settle     |  16 | 1351 s |  88.9 s |
| model      |   4 | 1077 s | 276.1 s |
| wakeup     |   4 |  439 s | 112.6 s |
| route      |   4 |  402 s | 102.2 s |
| quiescent  |   1 |  149 s | 148.6 s |
| dc_error   | 100 |  107 s |   1.2 s |
| stability  |  12 |   51 s |   4.6 s |
| ctrl_flow  |   1 |   46 s |  45.9 s |
| offset     |  50 |   30 s |   0.9 s |
| powerdown  |   4 |    7 s |   3.7 s |
| bad_input  |   4 |    6 s |   1.5 s |
| ctrl_bench |   1 |    3 s |   3.3 s |
| boost      |   4 |    3 s |   0.7 s |
| switch     |   4 |    1 s |   0.3 s |
| leakage    |   1 |    1 s |   0.9 s |

The spec check took 595 s of wall time and the faults 1044 s. The faults are set by one_cc_unit_model, whose model bench ran 520 s a corner on the faulted circuit (265 s at slow_cold), against 261 s for model_without_boost at typical and under a minute for every other fault.

## 11. Whole tap drawn

Every figure in this section comes from the CI run of `.ci/run` on a clean clone of commit 1c9e729 with an empty HOME and shared/ beside it, on 8 cores, unless another run is named. That run builds the control netlist, the GDS of every drawn block and the model, runs `make sim` (routing, step, loop and boost at typical), then pytest (210 passed), `signoff run` on the configuration of each drawn block (SIGNOFF PASS on lyntap_bias, lyntap_core, lyntap_iso and lyntap_mux) and on signoff/lyntap.toml (SIGNOFF PASS, 27 of 27 rows met and all 7 planted faults caught). Every bench that instantiates the mux, the bias, the core or the isolation resistor simulated its extraction by Magic (wiring capacitance only), as each run folder's cells.spice says, and the control its gate netlist.

### 11.1 Drawn blocks

Each block's own configuration runs the kit's main and extra DRC decks, LVS and extraction, and one row on the block alone. The table below gives each block's figures from that run.

| Block | Area | Wiring | Own row | Value over the corners |
|---|---|---|---|---|
| lyntap_mux | 320.3 um2 | 29.0 fF | mux_resistance, at most 2000 kOhm | 21.7 to 1127 kOhm (slow_cold, 0.375 V) |
| lyntap_bias | 104.5 um2 | 6.6 fF | bias_diode, V_SG at 1 uA, at most 680 mV | 328 to 507 mV (slow_cold) |
| lyntap_core | 8256.9 um2 | 389.0 fF | core_loop_gain, at least 45 dB; core_margin, at least 58 deg | 47.5 to 65.0 dB; 64.8 to 70.7 deg |
| lyntap_iso | 396.8 um2 | 11.5 fF | iso_resistance, 1.2 to 1.8 kOhm | 1.40 to 1.70 kOhm (slow_hot) |

With the control's routed 707.6 um2 the blocks take 9786 um2. The top level is not drawn, so the wiring between the blocks is not counted. The core's planted fault no_substrate_ties fails its drc.

### 11.2 Selected node, rails and channel change

The selected bench holds channel 0 closed with its node at 0.1 V and at VDD - 0.65 V. The change bench changes channel 0 to 1 (both nodes at 0.1 V), 1 to 2 (0.1 V to the top) and 2 to 3 (both at the top), each node behind 10 kOhm with 1 pF. The table below gives the current into the selected node, the largest charge into a released or newly selected node between nodes at one level, the charge of the step from 0.1 V to the top, the bus's lowest level in the breaks and the pad's excursion, and the bad_input bench's largest current into a deselected node at either rail, extracted tap (bad_input with the stages' schematics).

| Corner | Selected node | Charge, one level | Charge, step | Bus lowest | Pad excursion | Rail leakage |
|---|---|---|---|---|---|---|
| typical   | 0.0079 nA | 3.30 fC | 34.4 fC | 91.6 mV | 0.85 mV | 0.0022 nA |
| slow_cold | 0.0018 nA | 2.53 fC | 23.2 fC | 93.9 mV | 0.46 mV | 0.00008 nA |
| slow_hot  | 0.29 nA | 3.17 fC | 24.3 fC | 93.2 mV | 0.44 mV | 0.12 nA |
| fast_hot  | 0.58 nA | 5.05 fC | 46.5 fC | 89.2 mV | 1.18 mV | 0.80 nA |

The selected_current row holds at most 0.58 nA against 2 nA, of which about 0.42 nA is the junction leakage of the three open PMOS's bus-side drains (Design failures, section 24). The step's charge is the bus's own capacitance charged through the step. The leakage row with the nodes in the range gives 0.27 nA at fast_hot, and the switch bench 1.13 MOhm at slow_cold, 0.375 V.

### 11.3 Wake-up and power-down

The wakeup bench wakes the tap after power-up, powers the running tap down at 11.6 us and wakes it again at 14.6 us, with the node at each end of the range and 5, 20 and 50 pF. The table below gives, for each corner, the slowest wake-up of each wake, the largest excursion of each wake and of the entry, the bias start-up and the powerdown bench's pad currents, extracted tap.

| Corner | First wake | Second wake | First excursion | Second excursion | Entry | vbp start-up | Pad, range | Pad at vdd |
|---|---|---|---|---|---|---|---|---|
| typical   | 5.06 us | 3.22 us | 159.3 mV | 26.1 mV | 16.4 mV | 0.78 us | 0.16 nA | 0.26 nA |
| slow_cold | 5.29 us | 2.47 us | 249.5 mV | 26.1 mV | 11.2 mV | 0.97 us | 0.006 nA | 0.025 nA |
| slow_hot  | 5.46 us | 4.22 us | 131.9 mV | 28.7 mV | 10.6 mV | 0.96 us | 3.4 nA | 2.0 nA |
| fast_hot  | 5.79 us | 3.55 us | 50.5 mV | 21.1 mV | 22.1 mV | 0.76 us | 31.3 nA | 52.2 nA |

The first wake's excursion is the climb towards V_GS6 waking to a node at 0.1 V with 5 or 20 pF, which C_c's switch cannot remove, since C_c holds no charge after power-up. The entry is the pad's start into its 1 MOhm load. At slow_cold the powerdown bench's operating point converges through ngspice's transient fallback, so its figures there are estimates.

### 11.4 Step, loop, model and supply

The settle bench gives 3.84 us at typical and 5.42 us at slow_hot with 20 pF, 5.73 us at worst (slow_hot, 5 pF), and an overshoot of at most 8.0 mV (typical, 50 pF). The worst phase margin over the input range is 64.8 deg (fast_hot, 50 pF), and 52.8 deg with the tail held at 4 I_B at typical and 50 pF. The model bench at typical gives 3.4, 5.6 and 4.8 % against the transistors at 5, 20 and 50 pF, and the fit alone gives the model's own margin at 50 pF of 65.8 deg at typical, 70.3 at slow_cold, 67.6 at slow_hot and 64.2 at fast_hot. The supply current is 10.97 uA at typical, 0.62 uA of it the control's. The DC error yield is 1.00 at -40 and 125 C, with a worst error of 3.29 mV over the 100 runs, and the offset sigma is 0.82 mV.

### 11.5 Planted faults

The table below gives the figure that each fault moved.

| Fault | Row | Figure with the fault | Limit |
|---|---|---|---|
| one_cc_unit | phase_margin | 52.7 deg at fast_hot, 50 pF | at least 55 deg |
| one_cc_unit_model | model_margin | 52.3 deg at fast_hot | at least 55 deg |
| boost_ratio_doubled | boost_k | 1.21 to 1.26 | 0.5 to 1 |
| limiter_on_vss | boost_ceiling | 7.36 to 19.7 | at most 4 |
| first_switch (channel 2, in the layout and the schematic) | bad_input_leak | 32.6 nA at fast_hot | at most 2 nA |
| model_without_boost | model_agreement | 33.4 % at typical | at most 15 % |
| no_break_cycle | ctrl_bench | 18394 failures | 0 |
| no_substrate_ties (core) | drc | LU.b markers | none |

### 11.6 Run times

The whole `.ci/run` took 15 minutes 3 seconds on 8 cores and 90.2 minutes of CPU (89.2 user and 1.0 system, from the shell's `times`), of which `make sim` and `make test` took 899 s. The tap's spec check took 579 s of wall time and its faults 132 s. The table below gives each bench's time in the tap's sign-off run, from the times of the files in its run folders. Every ngspice run uses one thread, but runs share the 8 cores with up to seven others, so these are wall times of each run, a little above its CPU time. The model bench runs up to four simulations side by side, so its figure is its wall time.

| Bench | Runs | Time | Longest run |
|---|---|---|---|
| wakeup     |   4 | 1659 s | 425.6 s |
| settle     |  12 |  823 s |  85.6 s |
| route      |   4 |  546 s | 153.5 s |
| change     |   4 |  329 s |  84.9 s |
| quiescent  |   1 |  273 s | 273.4 s |
| dc_error   | 100 |  241 s |   2.9 s |
| model_fit  |   4 |  136 s |  38.6 s |
| stability  |  12 |   99 s |  11.9 s |
| model      |   1 |   82 s |  82.5 s |
| ctrl_flow  |   1 |   70 s |  70.4 s |
| offset     |  50 |   63 s |   2.4 s |
| bad_input  |   4 |   26 s |   6.8 s |
| switch     |   4 |   14 s |   3.6 s |
| ctrl_bench |   1 |    9 s |   9.1 s |
| powerdown  |   4 |    8 s |   2.7 s |
| selected   |   4 |    6 s |   1.4 s |
| boost      |   4 |    4 s |   1.1 s |
| leakage    |   1 |    2 s |   2.1 s |

`make sim` ran route, settle (three loads), stability (three loads) and boost at typical in 294 s of run time. Against the release (1666 s for `make test` and 92 CPU minutes), the whole-circuit decks take a largest step of 5 ns instead of 2 ns, which gives the same figures within 0.1 % (3.826 against 3.825 us of settling and 8.34 against 8.32 mV of overshoot at typical, 2.32 against 2.33 fC in the change bench), the settle bench steps at 14 us and ends at 30 us, the overshoot at 20 pF is judged on the settling row's own run, the model bench runs only at typical with its step runs side by side, four at a time, and the fit alone (model_fit) serves model_margin and the fault one_cc_unit_model in 34 to 39 s a corner, where the model bench on the faulted circuit took 520 s. The wakeup bench costs about three times the release's, for its second wake and the power-down entry (Design failures, section 32).

The datasheet was written by `python3 scripts/datasheet.py` from the runs of `make datasheet` on commit 467f8b6 (17.5 minutes on four cores) and a run of the model_fit bench at the four corners on the same tree, which the script did not list yet, added to its manifest before `--replot`.


## 12. T-switch mux and eight channels

Every figure in this section comes from the CI run of `.ci/run` on a clean clone of commit 630cf45 with an empty HOME and shared/ beside it, on 8 cores, unless another run is named. That run builds both control netlists, the GDS of every drawn block, the well junctions and the model, runs `make sim` (routing, step, loop and boost at typical), then pytest, `signoff run` on the configuration of each drawn block (lyntap_bias, lyntap_core, lyntap_iso, lyntap_mux and lyntap_mux8) and on signoff/lyntap.toml and signoff/lyntap8.toml side by side. Every bench that instantiates the mux, the bias, the core or the isolation resistor simulated its extraction by Magic (wiring capacitance only), and the control its gate netlist. The same figures came from `signoff run --only faults` on both taps outside CI on commit 630cf45, whose clean runs hold every row.

### 12.1 Drawn blocks

The table below gives each block's figures from its own configuration.

| Block | Area | Wiring | Own row | Value over the corners |
|---|---|---|---|---|
| lyntap_mux | 1061.6 um2 | 105.7 fF | mux_resistance, both switches in series, at most 2000 kOhm | 28.2 to 1420 kOhm (slow_cold, 0.375 V) |
| lyntap_mux8 | 2023.5 um2 | 205.5 fF | mux_resistance, the same | 28.2 to 1420 kOhm (slow_cold, 0.375 V) |
| lyntap_bias | 104.5 um2 | 6.6 fF | bias_diode, V_SG at 1 uA, at most 680 mV | 328 to 507 mV (slow_cold) |
| lyntap_core | 8256.9 um2 | 389.0 fF | core_loop_gain, at least 45 dB; core_margin, at least 58 deg | 47.5 to 65.0 dB; 64.8 to 70.7 deg |
| lyntap_iso | 433.6 um2 | 13.2 fF | iso_resistance, 1.2 to 1.8 kOhm | 1.40 to 1.70 kOhm (slow_hot) |

With the routed control the four-channel tap takes 10597 um2 (740 um2 of control in 50 cells) and the eight-channel tap 11740 um2 (922 um2 in 63 cells). The top level is not drawn, so the wiring between the blocks is not counted.

### 12.2 Selected node and channel change

The selected bench holds channel 0 closed with its node at 0.1 V and at VDD - 0.65 V, the open nodes at 0 V, inside the range and at vdd, for the running and the powered-down tap. The change bench changes channel 0 to 1 (both nodes at 0.1 V), 1 to 2 (0.1 V to the top) and 2 to 3 (both at the top), each node behind 10 kOhm with 1 pF, with each mux well's junction capacitance added on its extracted net. The table below gives, for each corner and count, the current into the selected node running and powered down, the largest charge into a node at a change between nodes at one level, the charge of the step from 0.1 V to the top, the bus's lowest level in the breaks and the pad's excursion at the changes between nodes at one level.

| Corner | Count | Selected, running | Selected, powered down | Charge, one level | Charge, step | Bus lowest | Pad excursion |
|---|---|---|---|---|---|---|---|
| typical   | 4 | 0.013 nA | 0.021 nA | 23.3 fC | 69.4 fC | 64.8 mV | 0.83 mV |
| typical   | 8 | 0.013 nA | 0.021 nA | 23.2 fC | 109.2 fC | 72.3 mV | 0.58 mV |
| slow_cold | 4 | 0.0018 nA | 0.0010 nA | 18.9 fC | 27.3 fC | 77.9 mV | 0.78 mV |
| slow_cold | 8 | 0.0021 nA | 0.0009 nA | 18.8 fC | 37.1 fC | 82.6 mV | 0.78 mV |
| slow_hot  | 4 | 0.015 nA | 0.20 nA | 19.5 fC | 50.4 fC | 71.9 mV | 0.41 mV |
| slow_hot  | 8 | 0.016 nA | 0.47 nA | 19.5 fC | 82.8 fC | 78.1 mV | 0.28 mV |
| fast_hot  | 4 | 0.155 nA | 0.62 nA | 26.5 fC | 122.4 fC | 48.9 mV | 1.14 mV |
| fast_hot  | 8 | 0.195 nA | 1.22 nA | 26.5 fC | 191.8 fC | 59.9 mV | 0.81 mV |

With every node at 0.375 V, where the closed channel is weakest, the change moves 9.9 fC at slow_cold. The step's charge is the bus's own capacitance charged through the step, larger with eight channels for the larger bus. The leakage row gives 0.42 nA at fast_hot and the bad_input bench 0.78 nA into a deselected node at either rail, for both counts.

### 12.3 Wake-up, power-down and hold

The wakeup bench releases reset with the bus parked, wakes the tap with channel 0 closing on the same clock edge, powers it down at 11.6 us with channel 0 left closed and wakes it again at 14.6 us, with the node at each end of the range and 5, 20 and 50 pF. The table below gives, for each corner, the slowest wake-up, the largest excursion of each wake and of the entry, the largest charge into node 0 at the entry or the second wake and at the first close after reset, and C_c's hold time from the hold bench, for the four-channel tap (eight channels in brackets where the figure differs by more than a tenth).

| Corner | Wake-up | First excursion | Second excursion | Entry | Wake charge | Reset charge | Hold time |
|---|---|---|---|---|---|---|---|
| typical   | 5.06 us | 158.6 mV | 26.4 mV | 16.4 mV | 15.3 fC (24.5) | 75.8 fC (101.4) | 13.9 us |
| slow_cold | 5.30 us | 248.3 mV | 26.4 mV | 11.2 mV | 11.4 fC (17.3) | 50.3 fC (66.5) | 1356 us |
| slow_hot  | 5.44 us | 131.4 mV | 29.0 mV | 10.6 mV | 12.7 fC (19.8) | 57.6 fC (78.8) | 20.6 us |
| fast_hot  | 5.79 us | 49.7 mV | 21.5 mV | 21.7 mV | 17.2 fC (32.4) | 119.1 fC (168.4) | 2.9 us |

The bus stood within 0.04 mV of vss at the end of reset at every corner. The hold time is the shorter of the two ends of the range, with 5 pF at the pad, extrapolated from the droop of the run's last 5 us at slow_cold and slow_hot. The powerdown bench gives the pad current in power-down as 31.4 nA at fast_hot with the pad in the range and 52.2 nA with it at vdd.

### 12.4 Step, loop, model and supply

The settle bench gives 3.84 us at typical and 5.40 us at slow_hot with 20 pF, 5.72 us at worst (slow_hot, 5 pF), and an overshoot of at most 8.2 mV (typical, 50 pF), and the eight-channel tap 3.84 and 5.39 us. The worst phase margin over the input range is 64.8 deg (fast_hot, 50 pF), and 52.8 deg with the tail held at 4 I_B at typical and 50 pF. The eight-channel stability bench, whose loop runs through the mux with its middle nodes guarded from out, gives 64.7 deg at fast_hot and 50 pF. The model bench at typical gives 3.7, 5.8 and 4.8 % against the transistors at 5, 20 and 50 pF (3.8, 5.9 and 4.6 % on the eight-channel tap), and the fit alone gives the model's own margin at 50 pF of 64.2 to 70.3 deg. The supply current is 10.98 uA at typical for both counts, 0.63 uA of it the control's. The DC error yield is 1.00 at -40 and 125 C for both counts, with a worst error of 2.14 mV over the four-channel tap's 100 runs and 3.12 mV over the eight-channel tap's, and the offset sigma is 0.82 mV.

### 12.5 Planted faults

The table below gives the figure that each fault moved.

| Fault | Configuration | Row | Figure with the fault | Limit |
|---|---|---|---|---|
| one_cc_unit | four channels | phase_margin | 52.7 deg at fast_hot, 50 pF | at least 55 deg |
| one_cc_unit_model | four channels | model_margin | 52.3 deg at fast_hot | at least 55 deg |
| boost_ratio_doubled | four channels | boost_k | 1.21 to 1.26 | 0.5 to 1 |
| limiter_on_vss | four channels | boost_ceiling | 7.36 to 19.7 | at most 4 |
| first_switch (channel 2, layout and schematic) | four channels | bad_input_leak | 101.0 nA at fast_hot | at most 2 nA |
| model_without_boost | four channels | model_agreement | 33.3 % at typical | at most 15 % |
| no_break_cycle | four channels | ctrl_bench | 82552 failures | 0 |
| first_switch8 (channel 5, layout and schematic) | eight channels | bad_input_leak | 101.1 nA at fast_hot | at most 2 nA |
| no_break_cycle8 | eight channels | ctrl_bench | 95426 failures | 0 |
| no_substrate_ties | the core's own | drc | LU.b markers | none |

### 12.6 Run times

The whole `.ci/run` took 20 minutes 5 seconds on 8 cores and 139.1 minutes of CPU (137.6 user and 1.5 system, from the shell's `times`), of which `make sim` and `make test` took 1196 s. pytest passed 235 cases in 18 s. The two taps' sign-off runs went side by side, each with -j 8: the four-channel spec check took 917 s of wall time and its faults 103 s, and the eight-channel spec check 1013 s and its faults 18 s. The table below gives each bench's time in the two runs, from the times of the files in its run folders. Every ngspice run uses one thread, but up to sixteen runs shared the 8 cores, so these are wall times of each run, up to about twice its CPU time. Over all runs the wall times add up to 241 minutes against 139 minutes of CPU for the whole of CI, so a bench's CPU time is a little over half its figure here. The model bench runs up to four simulations side by side, so its figure is its wall time.

| Bench | Runs, four | Time, four | Longest, four | Runs, eight | Time, eight | Longest, eight |
|---|---|---|---|---|---|---|
| wakeup          |   4 | 2593 s | 669.3 s |   4 | 2786 s | 717.4 s |
| settle          |  12 | 1171 s | 106.7 s |   4 |  489 s | 125.3 s |
| change          |   4 |  785 s | 202.1 s |   4 | 1000 s | 290.0 s |
| route           |   4 |  640 s | 161.6 s |   4 | 1427 s | 361.4 s |
| quiescent       |   1 |  438 s | 437.9 s |   1 |  559 s | 558.7 s |
| dc_error        | 100 |  311 s |   3.5 s | 100 |  438 s |   7.0 s |
| model_fit       |   4 |  182 s |  46.2 s |     |        |         |
| stability       |  12 |  112 s |  10.6 s |  12 |  230 s |  24.1 s |
| model           |   1 |  109 s | 109.1 s |   1 |  134 s | 134.4 s |
| change_deadband |   1 |  100 s | 100.3 s |     |        |         |
| hold            |   4 |   81 s |  22.6 s |     |        |         |
| offset          |  50 |   69 s |   2.6 s |  50 |   65 s |   1.9 s |
| ctrl_flow       |   1 |   54 s |  53.7 s |   1 |   52 s |  51.6 s |
| switch          |   4 |   51 s |  17.8 s |     |        |         |
| selected        |   4 |   50 s |  13.4 s |   4 |   72 s |  19.1 s |
| bad_input       |   4 |   46 s |  12.2 s |   4 |  122 s |  34.1 s |
| powerdown       |   4 |   18 s |   5.3 s |     |        |         |
| ctrl_bench      |   1 |    9 s |   8.7 s |   1 |   13 s |  12.7 s |
| boost           |   4 |    6 s |   1.6 s |   4 |    6 s |   1.6 s |
| leakage         |   1 |    2 s |   2.4 s |   1 |    3 s |   3.0 s |

`make sim` ran route, settle (three loads), stability (three loads) and boost at typical in 259 s of run time. The eight-channel configuration leaves out the benches whose blocks do not change with the count (model_fit, hold, switch, powerdown and the settle runs at 5 and 50 pF) and runs stability through the mux. Against the drawn tap's CI run (15 minutes and 90.2 CPU minutes for four channels), the whole CI costs 49 CPU minutes more, for the second count, the hold and dead-band benches and the change bench's smaller trtol, and on a 2-core machine it would take roughly 70 minutes.

The whole CI was run a second time on a clean clone of commit 483f5b7, after the documents, the datasheet generator's wording and an import of the input stage's layout script (with the same geometry) had changed: rc 0 in 19 minutes 5 seconds on 8 cores and 132.7 minutes of CPU, with the same verdicts and the same value for every row of both taps.

The datasheet was written by `python3 scripts/datasheet.py --cores 4` from its own runs on commit 630cf45 (25.7 minutes on four cores); its generator's wording of the wake charges and of the control's timing table was changed after those runs and the datasheet written again from them with `--replot`.
