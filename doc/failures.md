# Design failures

Each entry gives what failed, its cause and the fix. Figures are from the schematic. Those of the finished circuit come from the benches named, run with `signoff sim` at the corner named. Those of a rejected circuit come from block runs of the input stage or the output stage while they were sized, which are not kept.

## 1. Standing boost of the NMOS rectifier at fast_hot

The difference generator of the plan compares the side currents with NMOS mirrors into NMOS excess diodes. At rest the excess diodes idle near zero V_GS, and their mirrors leak a few nA each at fast_hot, which the boost gain of 7.5 multiplies. The standing boost was 284 nA (28 % of I_B) as drawn and still 99 nA with a dead zone added. Longer NMOS devices barely help (0.5/10 um leaks 3.7 nA and 0.3/20 um leaks 1.9 nA at V_GS = 0).

Fix: the side currents are compared in the PMOS domain, where an idle lv PMOS leaks about 90 times less for the same W/L. Each gate line compares a copy of its own side with a PMOS source that can carry about 1.4 times the other side, so mismatch and drain-voltage errors below that ratio cannot turn it on. The standing boost is now 0.03 nA at typical and 9.4 nA at fast_hot (boost bench).

## 2. Sense finger share of a single wide device

With the main pair device drawn as one 20 um device, a 2.5 um sense finger carried 27 % of the main current instead of 1/8, because a narrow lv PMOS in weak inversion carries more current per um of width.

Fix: each main device is drawn as eight 2.5 um fingers (ng=8), the width of a sense finger.

## 3. Limiter drop on the boost mirror

The boost units draw through the three-unit limiter, while the excess diodes sat directly on vdd. The drop across the limiter cut k to 0.66 and tail_ratio to 2.2.

Fix: the excess diodes sit on replicas of the limiter (1.6/2 um, 2/15 of it), so the boost units and their diodes see the same source drop and the 15:2 ratio holds up to the limit.

## 4. out1 below V_GS3 at fast_hot

The first driver (16/0.5 um) set out1 at 0.10 to 0.12 V at fast_hot, against V_GS3 of 0.19 V. M4 went into triode, the first-stage gain fell to 13 to 17 dB, and the offset bench read -6.4 mV at fast_hot. The driver's short channel drifts 25 to 30 mV lower against the 12 um load from typical to fast_hot.

Fix: a 6/0.4 um driver, whose V_GS sits 34 mV above V_GS3 at typical and 2 mV above it at fast_hot (single devices at 8 uA and 0.4 uA).

## 5. First-stage gain below 40 dB

The plan asks for more than 40 dB in the first stage at every corner and 60 dB of loop gain. The stage gives 38.0 dB at typical, 36.6 dB at slow_hot and 30.3 dB at fast_hot, and the loop gain is 62.1, 58.9 and 53.1 dB there (stability bench, 0.3 V in). The kit's lv NMOS load has an Early voltage of only about 3 V at L = 12 um. Loads of 4/10, 6/24, 4/16 and 2/8 um and a 2 um pair were tried in block runs, and none beat 37 dB at slow_hot or 33 dB at fast_hot.

No fix in the first stage. The DC error row, which the loop gain serves, is met with a worst error of 2.85 mV against 8 mV (dc_error bench, 100 samples at 1.08 V slow, -40 and 125 C). The 40 dB and 60 dB figures are targets of the plan, not rows of the specification.

## 6. Operating point of the powered-down tap at slow_cold

The route and settle benches at slow_cold stopped before the transient with 'timestep too small' on node ibias. With the tap held in reset and powered down, most analog nodes hang on femtoampere leakage at -40 C, and gmin and source stepping both failed.

Fix: the whole-circuit benches ramp the supply and the reference from zero in the first microsecond with rst_n held low, as at power-up, so the operating point is that of an unpowered circuit.

## 7. Quiescent bench run time

With the clock free-running from the start, the quiescent bench had not finished after 13 minutes of CPU time at typical. Each clock edge costs many time points in the gate netlist.

Fix: the clock sets the state in one burst, stops while the buffer settles, and runs freely from 10 us through the 1.5 us average (75 cycles). The bench now takes 180 s of CPU time (CI run of signoff run, typical).

## 8. Pair headroom at 0.1 V in at sf, 125 C, 1.08 V

At cross_sf_hot_low (slow NMOS, fast PMOS, 1.08 V, 125 C, wcs) with 0.1 V in, xm1 keeps 121 mV of V_SD, under the 4 U_T of 137 mV that the pair drains must keep (operating bench, and Departures from the published micropower op-amp, section 2). The first-stage gain falls to 26.2 dB and the loop gain to 38.6 dB at 0.1 V in (stability bench). Against cross_ss_bcs_hot_low, which differs in the PMOS and the passives only, the fast PMOS pair sets the tail 63 mV lower (V_SD of the tail 680 mV against 617 mV), while out1, set by the slow NMOS driver, falls only from 305 to 279 mV, so the pair loses 37 mV of drain headroom. No row is missed: the DC error stays within 2.63 mV and the margin is 65.9 deg (Run record of the first circuit, section 6).

Fix: the driver xm6 is 10/0.4 um, drawn as two 5 um fingers, in place of one 6/0.4 um finger. Its lower V_GS sets out1 lower, so xm1 keeps 148 mV at cross_sf_hot_low with 0.1 V in, while out1, the V_DS of xm4, keeps 150 mV at fast_hot with 0.43 V in (operating bench, schematic, `signoff sim doc/crossings.toml operating --corner cross_sf_hot_low --schematic` and `signoff sim signoff/lyntap.toml operating --corner fast_hot --schematic`). Drivers of 9/0.4 um in three fingers and 12/0.4 um in four fingers gave 132 and 149 mV at sf, and 12/0.4 um in two fingers left out1 at 137 mV at fast_hot. The phase margin at fast_hot and 50 pF rose from 62.1 to 65.1 deg with the larger g_m6 (stability bench, schematic). The cost is first-stage gain at fast_hot, where xm4 now works with less V_DS: 24.5 dB against 30.3 dB at 0.3 V in, and a loop gain of 47.5 dB against 53.1 dB (stability bench, CI run of `make test`). The DC error stays within 2.9 mV at the DC error row's corner and within 4.3 mV at every crossing.

## 9. Overshoot of a rising step at 50 pF

The first circuit's pull-up was the load alone, eight 4/2 um units at 8 uA. At 50 pF the pad rose at I7/(C_L + C_c) while the boosted first stage drove out1 down to about 0.08 V, and out1 then had to climb back by V_GS6 while the load kept lifting the pad. A 0.1 to 0.4 V step overshot by 101 mV and settled in 6.39 us at typical (block runs of the core with its bias and isolation resistor, stepped from 10 kOhm, with no share in the output stage).

Fix: the pull-up shares the boost of the rising side. xmob, four 1.5/1 um fingers on the rise line, sources into out through its own limiter xmol of sixteen 4/2 um units, so the driver stays on at the end of the slew. The block runs gave at most 14.8 mV of overshoot over the four corners, both step directions and 5 to 50 pF. The overshoot row holds this on the extracted core.

## 10. A wide single finger in the kit's PMOS model

The first cut of the share drew xmob as one 22.5/3 um finger and xmol as one 120/2 um finger. The share then carried 0.17 uA instead of about 15 uA, and the overshoot at 50 pF stayed at 72 mV. Single devices at typical on the vbp mirror showed the cause: a lone 120/2 um lv PMOS carries 0.14 uA and a 40/2 um one 0.8 uA, where 30 fingers of 4/2 um carry 30 uA. The kit's lv MOS model is not valid for a finger much wider than about 10 um.

Fix: every finger of xmob and xmol is at most 4 um wide (ng = 4 and 16), and the layout never draws a finger wider than the schematic's.

## 11. Mirror load of one finger a device

The first layout of the input stage drew the load as one row of dummy, xm3, xm4 and dummy, each one 3/12 um finger. That row is symmetric but has no common centroid, which one finger a device cannot have.

Fix: xm3 and xm4 are each two 1.5/12 um fingers, in two rows of dummy, A, B, dummy over dummy, B, A, dummy. The narrower fingers raise V_GS3 by 4 to 10 mV over the corners and leave the first-stage gain and the phase margin unchanged (operating and stability benches, schematic, typical, slow_cold and fast_hot).

## 12. Route bench at fs, 125 C, 1.08 V

With the present driver, the route bench at cross_fs_hot_low (fs, 1.08 V, 125 C, wcs) stopped at 22.1 us, during the clock burst that selects channel 2, with 'timestep too small' on node ibias (schematic, `make crossings CROSSINGS_FLAGS=--schematic`). The same deck run by hand with gmin = 1e-13 stopped there too. The run with the extracted core passed that crossing.

Fix: the whole-circuit transients (route, settle, wakeup and quiescent) set rshunt = 1e12, which puts 1 TOhm from every node to ground and adds about 1 pA a node at the supply. The route bench at cross_fs_hot_low then routes 4 channels with a worst error of 1.22 mV.

## 13. Model settling against the transistors

The model's settling time must lie within 15 % of the extracted core's at typical with 20 pF (model_agreement), with 5 % as the aim at every corner and load. Each attempt below was fitted by the model bench and compared on the same 0.1 to 0.4 V step from 10 kOhm. Figures of attempts 1 to 4 come from block runs of the model bench while the model was written, which are not kept.

1. Boost lines as single exponential lags with no dead zone gave 38 % at 20 pF. The model boosted from the first millivolt of difference, where the PMOS rectifier of the difference generator does nothing until the side currents part by about a fifth.
2. A dead zone xdz on each line brought it to 10 %.
3. The rest current from the slew before the boost builds, with the lags fitted jointly as two cascaded stages, gave 26 %, because the joint fit pinned k at 0.95.
4. A gate line's lag that shortens as its current grows (C n U_T / I, with a standing current of 2 % of I_B) gave the late, steep onset of the transistors. With the out1 capacitance fitted to the loop's phase margin it gave 8.0 % at 20 pF, 9.6 % at 5 pF and 29.8 % at 50 pF (model bench, typical, first run on the extracted core). The fit set the out1 capacitance at 2.4 pF against 0.097 pF measured, and that slow node delayed the end of every slew.

Fix: out1 keeps its measured capacitance, and the load mirror's pole becomes a lag tm on the first stage's current, fitted with gm1 to the unity-gain frequency and phase margin of the transistors (44 ns at typical, a pole at 3.6 MHz). The model bench then gives 0.1 % at 20 pF, 0.8 % at 5 pF and 16.9 % at 50 pF at typical. A faster release of the lines than their onset was tried as a fifth attempt: the lag fit put the release ratio at its bound of 1, so it was left out. At 50 pF and typical the model still ends the slew about 0.3 us late and overshoots by 11 mV against 8.5 mV, so the 50 pF agreement stays above the aim (13.6 to 20.4 % over the corners, Run record, section 9).

## 14. First-stage fit at slow_cold

The model bench stopped at slow_cold with 'first-stage fit failed: the maximum number of function evaluations is exceeded'. The fit of k, the dead zone and the limiters has corners where the limiters start, and at slow_cold it needed more than the 500 evaluations that scipy allows five parameters by default.

Fix: the fit may take 5000 evaluations and still fails if it does not converge. It converges at every locked corner.

## 15. Layout builds side by side

In a CI run on a clean clone of commit 474ae3f, the model_without_boost fault was not simulated: its copy's `make layout model` stopped with 'No such file or directory' for via_stack_code_pre.py in the temporary folder, from the kit's PCell library. The library preprocesses its via_stack module into a file of fixed name in the temporary folder and deletes it after loading, and sign-off builds the fault copies side by side, so one build deleted the other's file. Four builds at once, three times over, failed 2 of 12 times on that commit.

Fix: the layout script gives each process a temporary folder of its own before it loads the kit's library, and removes it on exit. Five rounds of four builds at once then all passed, and each gave the same geometry as before.

## 16. A deselected node at either rail

The first mux switch was an lv NMOS of 0.15/4 um beside an lv PMOS of 0.15/0.13 um. A deselected node at 0 V drew 7.7 nA and one at vdd 3.2 nA at fast_hot, against 2 nA for each node (bad_input bench and a static deck, extracted core). Single devices at fast_hot (`python3 sizing/switch_leakage.py`, ff, 125 C, 1.32 V) give the mechanism at each rail. The node current of each device was split by its gate and bulk terminals and by a second run with the gate 0.4 V further off, which stops the channel and leaves the junction and the gate edge.

The table below gives the node current with the bus at the top of the range (0.67 V).

| Rail | Device | Node current | Channel | Gate | Bulk | 0.1 V across | vdd across | Swing |
|---|---|---|---|---|---|---|---|---|
| 0 V | lv NMOS 0.15/4 | 7.72 nA | 7.72 nA | 0.4 pA | 0.1 pA | 6.59 nA | 8.27 nA | 102 mV/dec |
| 0 V | lv PMOS 0.15/0.13 | 19 pA | none | 1.1 pA | 28 pA | | | |
| vdd | lv NMOS 0.15/4 | 3 pA | none | 2.9 pA | 0.4 pA | | | |
| vdd | lv PMOS 0.15/0.13 | 1.83 nA | 1.83 nA | 0.2 pA | 9 pA | 1.18 nA | 2.81 nA | 119 mV/dec |

At 0 V the leakage is subthreshold current of the NMOS channel at V_GS = 0, with little DIBL, since the device is long. At vdd it is the subthreshold current of the short PMOS at V_SG = 0, with strong DIBL, so the worst case there has the bus at the bottom of the range: 2.64 nA in the PMOS and 0.59 nA in the NMOS, whose V_GS to the bus is then -0.1 V. Junction and gate currents stay below 30 pA at either rail. The off gate of a switch cannot go below vss or above vdd, so only the device itself can hold a node at a rail.

The table below gives the scaling of single devices off at their rail, with their on-resistance at the top of the range at slow_cold and slow_hot and their gate current when on at 0.1 V and fast_hot.

| Device | Off at its rail | On, top, slow_cold | On, top, slow_hot | Gate current on |
|---|---|---|---|---|
| lv NMOS 0.15/4 | 7.72 nA | 196 kOhm | 317 kOhm | 4.2 nA |
| lv NMOS 0.15/10 | 3.92 nA | 447 kOhm | 752 kOhm | 10.4 nA |
| lv NMOS 3 x 0.15/10 | 1.26 nA | 1.34 MOhm | 2.26 MOhm | 30.9 nA |
| lv NMOS 4 x 0.15/10 | 0.94 nA | 1.79 MOhm | 3.01 MOhm | 40.9 nA |
| lv NMOS 0.3/10 | 3.52 nA | 206 kOhm | 375 kOhm | 14.3 nA |
| lv NMOS 4 x 0.3/10 | 0.78 nA | 824 kOhm | 1.50 MOhm | 56.5 nA |
| lv NMOS 1/10 | 6.69 nA | 56 kOhm | 111 kOhm | 34.7 nA |
| lv NMOS 2/10 | 13.2 nA | 27 kOhm | 55 kOhm | 64.7 nA |
| lv PMOS 0.15/1 | 0.22 nA | 162 MOhm | 4.5 MOhm | |
| lv PMOS 0.3/1 | 0.34 nA | 45 MOhm | 1.7 MOhm | |
| hv NMOS 0.3/0.45 | 0.04 nA | 457 MOhm | 1.7 MOhm | none |
| hv NMOS 0.5/0.45 | 0.05 nA | 109 MOhm | 997 kOhm | none |
| hv NMOS 1/0.45 | 0.07 nA | 30 MOhm | 469 kOhm | none |
| hv PMOS 0.3/0.4 | 0.15 nA | over 1 GOhm | over 1 GOhm | none |

Four facts follow. First, the lv NMOS off current does not scale with width: 0.15 um leaks 3.9 nA and 2 um leaks 13.2 nA at L = 10 um, so about 3 nA of every device runs along its channel edges, and a minimum-width device keeps little of its width's advantage. Second, a stack of n devices with a floating middle leaks about 1/n as much, the same as one device n times as long (the kit's lv model is valid to L = 10 um, so longer channels are drawn as stacks). Third, the thick-oxide hv NMOS leaks 100 times less than the lv NMOS, but at 1.08 V with the node at the top of the range its V_GS of 0.65 V leaves it nearly off at slow_cold, and the hv PMOS conducts nowhere in the range. Fourth, the lv NMOS carries gate tunnelling current of about 5 to 7 nA per um2 when on at fast_hot with the node at 0.1 V.

## 17. Gate current of a long lv NMOS stack

An lv-only switch of four 0.3/10 um NMOS in series beside a 0.3/1 um PMOS holds a node at 0 V to 0.82 nA and a node at vdd to 0.39 nA at fast_hot. Its 12 um2 of gate then carries 56 nA of tunnelling current when on, which leaves the bus only through the channel and the 10 kOhm source, and the bus stands 16.1 mV above a 0.1 V source at fast_hot (single devices, `python3 sizing/switch_leakage.py`). The same holds for every lv stack long enough for the leakage: its offset grows with the square of the length and fails the 8 mV of the route row at fast_hot.

Fix: a thick-oxide hv NMOS in parallel. It carries the bottom and middle of the range (11 to 27 kOhm at 0.1 V for 0.5/0.45 um), so the stack's gate current returns through it, while it leaks 0.05 nA at 0 V and draws no gate current. The lv stack still carries the top of the range at slow_cold, where the hv NMOS is nearly off. With the final sizes of section 18 (hv NMOS 0.5/0.45 um, four lv NMOS of 0.15/10 um in series, lv PMOS 0.3/1 um) the offset from gate current at 0.1 V and fast_hot is 0.64 mV, against 0.29 mV with the first switch (single devices).

## 18. Stack charge on the open bus at slow_cold

With the four 0.3/10 um devices and a 1/0.45 um hv NMOS, the route bench at slow_cold stopped at 12.12 us with 'timestep too small' on ibias, as the second channel closed (route bench on a copy of the cell with those sizes, `signoff sim` at slow_cold). The 12 um2 of lv gate release their channel charge onto the bus when the channel opens, and the stack's inner nodes, coupled below ground, keep draining the bus through the break cycle. The open bus fell from 0.10 V to -0.21 V in 20 ns, and the simulator failed as the hv NMOS of the next channel closed onto it. Without the hv NMOS, or with the first 0.15/4 um NMOS beside it, the same deck ran past that point.

Fix: the stack is four 0.15/10 um devices, half the gate area, since the edge leakage of section 16 makes a narrow stack leak little more (0.94 nA against 0.78 nA), and the hv NMOS is 0.5/0.45 um. Sizes were tried in the route deck at slow_cold, run by hand from the bench's run folder:

| Stack | hv NMOS | Route at slow_cold |
|---|---|---|
| 4 x 0.3/10 um | 1/0.45, 0.5/0.45 or 1/0.6 um | stops at 12.12 us |
| 3 x 0.3/10 um | 1/0.45 um | runs past 14 us (deck cut there) |
| 4 x 0.15/10 um | 1/0.45 um | stops at 22.14 us |
| 4 x 0.15/10 um | 0.5/0.45 or 2/0.45 um | routes 4 channels |

The open bus still falls by up to 240 mV in a break cycle (to -142 mV from 0.10 V), against 31 mV with the first switch, and passes the next node by 22 mV as that channel closes. In the first change of channel the pad moves by at most 3.3 mV, against 4.8 mV before, and the route bench routes 4 channels at every corner. The stop with the 1/0.45 um hv NMOS shows that the deck runs close to the simulator's limit at slow_cold.

The table below gives the final switch against the first one in the benches. The bad_input and route figures of the first switch come from the new decks run by hand on the first cell at fast_hot, its on-resistance from `sizing/switch_leakage.py` and its settling from the README's CI run.

| Figure | First switch | Final switch |
|---|---|---|
| Deselected node at 0 V, selected at the top, fast_hot | 7.72 nA | 1.03 nA |
| Deselected node at vdd, selected at the top, fast_hot | 1.83 nA | 0.34 nA |
| Deselected node at vdd, selected at the bottom, fast_hot | 3.21 nA | 0.41 nA |
| Deselected nodes in the range, fast_hot (leakage bench) | 0.56 nA | 0.11 nA |
| Largest on-resistance over the range | 292 kOhm (slow_hot) | 1.69 MOhm (slow_cold, top) |
| Settling, typical and slow_hot, 20 pF | 3.83 and 5.38 us | 3.83 and 5.36 us |
| Route, worst error at fast_hot | 2.90 mV | 2.82 mV |

## 19. Wake-up glitch at the bottom of the input range

Waking to a node at 0.1 V, the pad first climbs towards V_GS6 and then falls back to the node level. The glitch is 167 mV at typical with 5 pF, 256 mV at slow_cold with 5 pF, 139 mV at slow_hot and 53 mV at fast_hot (wakeup bench, extracted core, `signoff sim` at each corner with the mux of commit 5b4c8f8). Waking to the top of the range gives no glitch but an overshoot at 50 pF, 99 mV at slow_cold and 42 mV at typical. The wake-up time stays at 5.8 us or less, against 30 us.

In power-down xmpd holds out1 at vss and the pad load pulls out to vss, so C_c holds no charge. When vbp falls, the load turns on with the driver still off, and out1 follows out through the uncharged C_c. In a probe run of the wakeup deck at typical with 5 pF, before the ibias capacitor, which is not kept, out was at 0.17 V with out1 at 0.17 V at 3.5 us, and at 0.27 V with out1 at 0.29 V at 3.7 us. The driver turns on only when out1 reaches V_GS6 (0.30 V at typical), so the pad peaks near V_GS6 before the loop pulls it back. The first stage cannot hold out1 down while out rises, because it would have to sink about C_c/(C_c + C_L) of the 8 uA load current, 4.5 uA at 5 pF. The glitch is therefore largest at 5 pF and at slow_cold, where V_GS6 is highest.

The bias block reaches only vbp and pd_n, and vbp sets the tail and the load together, so no change in lyntap_bias can lift out1 ahead of the load. Holding out1 near V_GS6 in power-down would turn the driver on and make the pad sink several uA in power-down.

Tried: a 1 pF cap_cmim (25.8/25.8 um) from pd_n to out1 in copies of the stages, so the rising pd_n lifts out1 as power-down ends (wakeup, stability and settle benches with `--schematic` on a patched copy of the cells, against the same copy unpatched). The glitch at typical fell from 164 to 39 mV at 5 pF and from 101 to 46 mV at 50 pF, and the overshoot of the top node at 50 pF from 42 to 29 mV. At fast_hot every case stayed under 1 mV. At slow_cold the glitch fell only from 253 to 150 mV at 5 pF and from 141 to 98 mV at 50 pF, and the overshoot of the top node at 50 pF from 110 to 65 mV, because the kicked out1 drains while vbp falls. The capacitor lowers the phase margin at fast_hot with 50 pF from 65.1 to 62.8 degrees and slows settling at slow_hot with 20 pF from 5.14 to 5.18 us, and it adds 670 um2 to the core (8924 of 9000 um2). It was not taken, because it does not remove the glitch at slow_cold and its lift depends on the load.

No fix. The glitch is stated as measured in the datasheet and the run record, 256 mV at worst (slow_cold, 0.1 V node, 5 pF).

## 20. Pad current in power-down at fast_hot

With the tap powered down, the pad held at VDD - 0.65 V sinks 404 nA at fast_hot, 25 nA at slow_hot, 2.4 nA at typical and 0.009 nA at slow_cold (powerdown bench, extracted core). The off driver xm6 (10/0.4 um, V_GS = 0) carries it, 2.45 nA at typical of the 2.41 nA at the pad (schematic operating point).

Tried: a 20/0.13 um NMOS foot switch (four fingers) between the source of xm6 and vss, gated by pd_n, in copies of the stages (schematic). The stack cut the pad current at fast_hot to 31 nA (20 nA with the pad at 0.1 V), at slow_hot to 3.4 nA sourced and at typical to 0.15 nA. A 10/0.4 um foot left 124 nA. The phase margin at fast_hot with 50 pF moved from 65.13 to 65.01 degrees. The settle, wakeup, offset and DC error benches were not run with the foot switch.

Not taken: the foot switch is a change to the drawn output stage, and its layout, extraction and the benches it touches were not redone. The powerdown bench prints the pad current of the present circuit at every corner.

## 21. Model settling at 50 pF

The model of section 13 settled within 0.8 % and 0.1 % of the transistors at 5 and 20 pF at typical, but 16.9 % late at 50 pF (20.4 % at fast_hot). Probes on the limiter and on the output share's mirror in a copy of the extracted core (typical, 50 pF) showed the cause. The transistors' tail boost starts 0.55 us after the edge, peaks at 1.6 uA at 1.65 us and is gone at 2.6 us, and the output share follows it. The model's rise line started at the edge, peaked at 1.2 uA at 1.5 us and then decayed as 1/t, so the end of the slew came late and the ring was slow.

Each attempt below was fitted to the block runs of one model bench run at typical, which is not kept, with the model steps rerun against that run's transistor steps. The figures are the errors at 5, 20 and 50 pF.

1. Below the dead zone the side difference pulls the line back at the rate of the PMOS source's excess, so the release is exponential rather than 1/t: 5.1, 5.0 and 9.7 %.
2. The line node holds its diode's overdrive, with the EKV current form and a fitted idle current and knee: 2.9, 3.3 and 9.2 %, lag fit residue 1.5 %. The first-stage current no longer shows the boost once the input difference is small, so the lag fit could not see the release.
3. The output share in the lag fit, read from the rise line's voltage (v(xcore.rise)) through the forced sweep's map of line voltage to share: 3.0, 3.9 and 12.3 %, residue 7.6 %. The line alone could not match both the current and the share.
4. A lag on the side difference that the rectifiers see (the sense mirrors), started in each window at the value just after the edge: 13.4, 15.9 and 14.5 %. The lag saw no onset delay in the fit, and in closed loop the boost came late.
5. The same lag started from rest before the edge: 5.6, 8.1 and 6.6 %, residue 2.8 %, with tau_sense of 0.46 us.
6. In place of the lag of attempt 5, each side's copy as a diode node whose lag falls as its current grows: residue 4.1 %, not run further. Separate lags for the push and pull paths converged to one value (0.46 us), and so did separate lags for the onset and the release (0.47 and 0.48 us).
7. Attempt 5 with the share compared as its square root in the lag fit, since the last millivolt settles while the share dies away and a plain difference leaves that tail almost unweighted: 3.4, 5.5 and 4.7 % (on the block runs of a later run at typical, after the two fixes below).

Fix: attempt 7. The idle current went to the fit's lower bound at every corner and made the fit take 500 to 700 evaluations (85 to 112 s), and on the one_cc_unit circuit it stopped at the evaluation limit, so the idle is held at 1e-5 times i1b and the fit converges in 2 to 3 s. The fit steps the lines with an exponential midpoint rule, since a plain exponential-Euler step was 1 % off a known release after 500 steps.

At fast_hot the fit set the knee at 1e-4 of i1b, where the line's overdrive reaches 300 n U_T. The model took ln(1 + limexp(v/2)), and limexp runs linear far below that, so the compiled model carried about a third of the fitted line current and slewed at 0.155 against 0.205 V/us (20.7 % at 50 pF). The soft-plus is now computed without the exponential of a large argument, which gave 4.6, 5.6 and 7.3 % on the same fast_hot fit.

The table below gives the model bench's figures after these fixes (`signoff sim` of the model bench at the four corners, extracted core, cells of commit 07b60d1). The row takes the worst of the three loads at typical.

| Corner | 5 pF model | 5 pF transistors | Error | 20 pF model | 20 pF transistors | Error | 50 pF model | 50 pF transistors | Error | Worst |
|---|---|---|---|---|---|---|---|---|---|---|
| typical   | 4.14 us | 4.00 us | 3.4 % | 4.04 us | 3.83 us | 5.5 % | 4.13 us | 3.95 us | 4.7 % | 5.5 % |
| slow_cold | 3.97 us | 3.69 us | 7.5 % | 3.89 us | 3.59 us | 8.4 % | 3.77 us | 3.76 us | 0.3 % | 8.4 % |
| slow_hot  | 5.94 us | 5.68 us | 4.6 % | 5.78 us | 5.36 us | 7.8 % | 5.47 us | 5.22 us | 4.8 % | 7.8 % |
| fast_hot  | 4.63 us | 4.48 us | 3.4 % | 4.45 us | 4.28 us | 3.9 % | 4.75 us | 4.54 us | 4.7 % | 4.7 % |

The 5 % aim is met at fast_hot and missed at 20 pF at the other corners, and at 5 pF at slow_cold. The model settles late there. The transistors' output share ends sharply about 0.7 us after the slew, while the model's rise line keeps a small share for longer, which slows the final approach. In an experiment with the model of attempt 5 that left out the share below 5 % of i1b, the errors at typical fell to 0.6, 0.7 and 4.5 %, but the forced sweep gives no such threshold (the share is 8.8 times the line current at small line currents), so it was not kept.

## 22. The model fault was not caught

The planted fault model_without_boost moved the model's settling time at 20 pF by 7.2 %, inside the 15 % of model_agreement. The transistors' ring after the slew cost about as much as the unboosted model's slower slew at 20 pF. Fix: the row takes the worst of 5, 20 and 50 pF. With the model of section 21 the fault gives 13.1, 7.4 and 33.3 % at typical (4.53, 4.11 and 5.26 us against 4.00, 3.83 and 3.95 us), so model_agreement reads 33.3 % and fails (`signoff sim` of the model bench at typical in a copy of the tracked files with the patch applied and `make layout model`).

## 23. No circuit fault moved a figure of the model

The circuit faults failed transistor rows only. The model bench now prints the phase margin of the fitted model's own loop at 50 pF (pm_model_50p_deg), from an .ac of the compiled model with the fitted card, and the row model_margin holds it to at least 55 deg at every corner. The fault one_cc_unit (one C_c unit left out of the layout and the schematic) is planted a second time against this row. The table below gives the model's margin at 50 pF on the good circuit (the run of the table of section 21) and with the fault (`signoff sim` of the model bench at the four corners in a copy of the tracked files with the patch applied and `make layout model`).

| Corner | Good circuit | one_cc_unit | Fitted C_c, good and faulted |
|---|---|---|---|
| typical   | 65.6 deg | 53.7 deg | 6.52 and 3.26 pF |
| slow_cold | 68.4 deg | 57.3 deg | 7.14 and 3.56 pF |
| slow_hot  | 67.3 deg | 55.1 deg | 7.17 and 3.58 pF |
| fast_hot  | 64.3 deg | 52.3 deg | 5.87 and 2.93 pF |

The fault fails model_margin at typical and fast_hot. The fit reads the halved C_c from the forced run's admittance and matches the transistors' unity-gain frequency and margin at 20 pF through gm1 and the mirror's lag, so the model's own margin at 50 pF falls with the circuit's.

## 24. Gate current of the closed lv NMOS stack

With channel 0 closed by static levels and its node at 0.1 V from 10 kOhm, the selected node drew 41.2 nA at fast_hot and 3.46 nA at typical (selected bench, the released mux of a thick-oxide NMOS 0.5/0.45 um, four lv NMOS 0.15/10 um in series and an lv PMOS 0.3/1 um, schematic mux, extracted core). With the node at the top of the range it drew 2.03 nA at fast_hot and 0.29 nA at typical. The current is gate tunnelling of the closed stack's 6 um2 of thin oxide, whose only DC return is the host's node. A closed lv NMOS 0.15/10 um with its channel at 0.1 V draws 10.4 nA of gate current at fast_hot with 1.32 V on the gate, 2.32 nA with 1.0 V, 0.41 nA with 0.7 V and 0.10 nA with 0.5 V, and 0.87 nA at typical, 0.07 nA at slow_cold and 0.23 nA at slow_hot with vdd on the gate (single devices, `python3 sizing/switch_leakage.py`). The hv NMOS and the lv PMOS draw under 1 pA.

A gate drive for the stack that tracks the buffer output does not close the problem. The stack's W/L is set near 1/270 by its off current at fast_hot, and a minimum width then fixes its gate area at 6 um2. At the top of the range at slow_cold its gate sits at vdd and still gives 1.79 MOhm, so the drive cannot be lowered there, while at the top at fast_hot the same vdd on the gate (0.65 V over the channel) already draws 2.03 nA. The drive would have to fall with the corner as well as follow the node, from a replica that needs its own current.

Fix: the lv NMOS stack is removed. The thick-oxide NMOS grows to 1/0.45 um and the lv PMOS to 1/1 um, and each channel's PMOS sits in an n-well of its own. While the channel is closed the well is tied to the node (an hv NMOS 0.3/0.45 um and an lv PMOS 0.15/2 um in the well), so the PMOS has no body effect, and while it is open a PMOS 0.15/2 um pulls the well to vdd, so a node at vdd cannot forward-bias the drain. With its bulk on the bus the PMOS 1/1 um gives 373 kOhm at the top of the range at slow_cold, against 45 MOhm for the 0.3/1 um PMOS with its bulk at vdd. The thick-oxide NMOS and the PMOS are both weak near 0.375 V at slow_cold, where the switch reaches its largest resistance, 1.13 MOhm (single devices and switch bench, schematic). The selected node then draws 0.58 nA at fast_hot with the node at 0.1 V and 0.27 nA at the top (selected bench, schematic mux, extracted core), of which 0.42 nA is the junction leakage of the three open PMOS's bus-side drains into the bus, their wells being at vdd, and 0.13 nA is the off current of the selected channel's well pull-up (mux alone with every node and the bus at 0.1 V, fast_hot). The pair's gate draws 0.02 nA of it.

The sizes of the new switch were set against the dead band between the two devices at 1.08 V and -40 C, where the thick-oxide NMOS (V_GS about 0.7 V) and the PMOS (V_SG about 0.35 V) are both in weak inversion. The table below gives the largest on-resistance over the range (0.25 to 0.43 V in 15 steps) at slow_cold, single devices with the PMOS bulk on the bus.

| Thick-oxide NMOS | lv PMOS 0.5/0.5 um | 1/1 um | 1/2 um | 2/2 um |
|---|---|---|---|---|
| 0.5/0.45 um | 2.68 MOhm | 2.01 MOhm | 2.52 MOhm | 1.81 MOhm |
| 1/0.45 um | 1.52 MOhm | 1.10 MOhm | 1.45 MOhm | 1.01 MOhm |
| 2/0.45 um | 0.99 MOhm | 0.72 MOhm | 0.96 MOhm | 0.65 MOhm |

Off at fast_hot, the PMOS 1/1 um leaks 0.79 nA from a node at vdd (0.43 nA for 1/2 um, 0.76 nA for 2/2 um) and 0.16 nA from a node at 0 V through its drain junction, and the thick-oxide NMOS 1/0.45 um leaks 0.07 nA at 0 V (0.12 nA for 2/0.45 um). The 1/0.45 um NMOS with the 1/1 um PMOS was taken, and the switch bench now sweeps the whole range in 12 steps, since its three points missed the dead band.

## 25. A rail fault on a channel the bench did not drive

The bad_input bench drove only node 1 to the rails, so the first switch's lone lv NMOS planted on channel 2 passed at fast_hot. The bench now takes every deselected node in turn to 0 V and to vdd, with channel 0 selected for nodes 1 to 3 and channel 1 selected for node 0, and gives the largest current. With the new mux every node draws at most 0.80 nA at vdd and 0.41 nA at 0 V (fast_hot, schematic stages). With the slip on channel 2 (tests/faults/first_switch.patch on a copy), node 2 draws 8.05 nA at 0 V and bad_input_leak fails, while the other nodes stay at 0.80 nA.

## 26. Charge of the stack at a change of channel

A new change bench (whole tap, each node 10 kOhm with 1 pF, nodes 0 and 1 at 0.1 V and nodes 2 and 3 at the top of the range, channel changed 0 to 1, 1 to 2 and 2 to 3) gave 37.2 fC into the newly selected node and 28.1 fC into the released node at the bottom of the range with the released mux, and the open bus fell to -170 mV in the break (typical, schematic mux, extracted core). The charge is the channel charge of the stack's 6 um2 of lv gate. Without the stack the same changes move at most 2.3 fC at typical, 1.6 fC at slow_cold, 2.3 fC at slow_hot and 4.0 fC at fast_hot (the hot corners with the iso cell's first clamp taken out, section 27), the bus falls by at most 13 mV in the break, and the pad moves by at most 1.1 mV, against 3.1 mV with the stack at typical. The change from 0.1 V to the top moves 33.5 fC into the new node at typical (22.7 fC at slow_cold), which is the bus's own capacitance charged through the step and not the switch's.

The schematic has no n-well to substrate junction, so the charge of each channel's own well is missing from the change bench until the mux is extracted. The well swings from vdd to the node's level as its channel closes and returns that charge into the node. With 10 fF from each well to ground added by hand to the typical run, the newly selected node takes 13.4 fC at 0.1 V and 5.9 fC at the top of the range, against 2.3 and 0.7 fC without it, and the released node is unchanged. With the mux extracted the change bench gave 3.3 fC at typical and 5.0 fC at fast_hot into a node at one level (CI run, Run record, section 11), but signoff's extraction through Magic gives no n-well to substrate junction, so each well net carried only its wiring capacitance of about 2 fF, and those figures are two to three times low (design review, finding 31). The change bench now adds each drawn well's junction capacitance on its extracted net (section 41).

## 27. The dantenna clamp stops the whole-tap transients

The first cut of the secondary clamp put the kit's dantenna (w 1.26 um, l 27.78 um) from vss to out, beside a dpantenna from out to vdd. With it, whole-tap transients at 125 C either crawled or stopped with 'Timestep too small' on the dantenna's internal node (d.xdut.xiso.xdcln.d1#internal): the settle bench at fast_hot did not finish a 6 us run in 300 s, where the same deck without the diodes took 16 s; the wakeup bench stopped at 6.22 us at slow_hot and at 12.94 us at typical while the pad passed through about 0.104 V and 0.078 V; the change bench did not finish within 30 minutes at slow_hot and fast_hot. With the node at 0.2 V instead of 0.1 V the same settle deck ran in 16 s.

Cause: the dantenna model (darea: tt 0.7 us with rs and nbv 48.9) fails in an ngspice transient when its reverse voltage passes 3 n V_T, where ngspice's diode changes from its forward to its reverse equation: 104 mV at 125 C and 78 mV at 27 C. A lone dantenna fed by a ramp from 0.12 to 0.09 V stopped at 0.10386 V at 125 C. A copy of the model with tt, rs or nbv removed ran; method=trap, reltol 1e-3, gmin, abstol, vntol, chgtol, trtol, itl4, maxord, bypass, the sparse solver, cshunt and rshunt changed nothing. A node at 0.1 V puts out on this level at 125 C. The dpantenna (tt 1 ps) ran through the same ramps and through slow ramps across that level (0.12 to 0.09 V, 0.08 to 0.11 V, 0.3 to -0.3 V) at -40, 27 and 125 C.

Fix: the lower diode is a second dpantenna, with its p+ on vss and its well, with an ntap1, on out. It clamps out below vss as the dantenna would. The well-to-substrate junction is a second diode from vss to out, which the extraction does not give, so its leakage and capacitance are in no simulation. lyntap_iso signs off with it (drc, lvs, pex, iso_resistance). This departs from the kit's own secondary protection, which uses a dantenna on that side.

## 28. Gate bars that missed the shorter gate ends

The first draft joined each row's gates with the input stage's bar helper. It draws every gate out to the bar from the row's lowest (or highest) poly end, which in a row that mixes the thick-oxide NMOS (poly 0.18 um past the active) with 0.15 um lv devices (0.105 um past) stops 0.065 um short of the lv gates. LVS (signoff extract, layout) found the gates of xminn, xmwq and xmwp of every channel unconnected. Fix: a bar helper in lyntap_mux.py that draws each gate out from its own end. LVS matched after it.

## 29. Mux bench tolerances at slow_cold

The mux's own bench first took the switch bench's tolerances (reltol 1e-6, vntol 1e-10, abstol 1e-17). At slow_cold on the extracted mux the operating point needed ngspice's transient fallback and several points of the nested dc sweep did not converge: the deselected node showed 15.4 nA of leakage (a converged point gives 0.08 pA) and the bus current carried a 7 nA offset, so r_max_kohm read 1159 kOhm. The schematic showed the same at one point of the sweep. Fix: abstol 1e-15, at which every point converges with no fallback at all four corners; r_max_kohm is 1127 kOhm at slow_cold (extracted), at 0.375 V on the node.

## 30. Settle bench stop at slow_cold with the extracted mux

With the mux simulated from its extraction, the settle bench at slow_cold and 50 pF stopped at 2.06 us, on the fourth clock edge of the select burst, with 'Timestep too small' on ibias, while the settle, route and change benches ran with a largest step of 10 ns (taken to cut their run time, which the 2 ns step of the released benches had set). The same run with the mux's schematic finished (3.67 us, overshoot 2.83 mV). Without the mux's coupling capacitors it finished, and maxord=2 or itl4=100 did not help.

Fix: the settle, route and change benches take a largest step of 5 ns. The failing deck then finishes with the extracted mux at 3.67 us and 2.82 mV. Against the 2 ns step of the released bench the 10 ns step had given the same figures (3.826 against 3.825 us at typical, 8.34 against 8.32 mV of overshoot at 50 pF) in a fifth of the time.

## 31. Power-down entry through C_c

Entering power-down, xmpd pulled out1 to vss and C_c coupled the step into out, so the pad fell to -123 mV with the node at 0.1 V and 5 pF, and by 267 mV with the node at the top (wakeup deck with power-down entry, slow_cold, extracted core). Waking again overshot by 167 mV.

Fix: a switch in series with C_c (xmcs, 2/0.13 um NMOS between out1 and R_z) opens in power-down, so C_c keeps the charge of the running tap, and a foot switch (xmfoot, 20/0.13 um in four fingers) under xm6 holds the off driver. Both are driven by a minimum inverter inside lyntap_output, because the benches that instantiate the output stage on its own (bad_input and the datasheet's tail operating point) use its seven ports. xmcs adds 0.65 kOhm at typical and 1.4 kOhm at slow_cold to R_z, and the model fit reads R_z as 7.05 kOhm. In the first 0.2 us of power-down the pad now moves by at most 17.0 mV at typical, 11.7 mV at slow_cold, 11.0 mV at slow_hot and 22.8 mV at fast_hot, all of it the pad's fall into its 1 MOhm load, and after the 3 us power-down it leaves its span by at most 30 mV (wakeup bench, extracted core, with the first clamp's diodes left out of a copy of lyntap_iso). The pad current in power-down falls from 404 nA to 31 nA at fast_hot with the pad at VDD - 0.65 V, and 52 nA with the pad at vdd (powerdown bench, extracted core).

Not found: a way to charge C_c towards V_GS6 before the first wake after power-up. In power-down the first stage and vbp are off, so no node of the core sits near V_GS6, and a clamp from vdd would either charge comp to an undefined level or draw static current. The first wake keeps its excursion of up to 250 mV at slow_cold (0.1 V node, 5 pF), against the 50 mV aim.

## 32. Wakeup bench step and length

The wakeup bench with the power-down entry and the second wake runs 22.6 us a case instead of 14 us. With the largest step raised from 5 ns to 20 ns it stopped at slow_cold with 'Timestep too small' on ibias at 3.06 us, and on the first clamp's diodes during the supply ramp, so the 5 ns step is kept and the bench costs about three times the released one (361 s for the slow_cold run, extracted core). With the run ending 6 us after the second wake, the node at the top with 50 pF at slow_hot had not stayed 2 us in the band, so the measurement refused the run. The run now ends 8 us after the second wake.

## 33. Second wake at fast_hot on ibias

On the copy without the first clamp's diodes, the second wake at fast_hot with the top node and 50 pF stopped with 'Timestep too small' on ibias at the edge that closes the channel (the symptom of the design review, finding 17). Moving both bursts by 0.1 us only moved the stop. On the tree with the dpantenna clamp the same case ran to the end at every corner (wakeup bench, extracted tap), so the stop is a step-control hazard of the deck that this tree does not meet. It is recorded here because the cause was not found.

## 34. Open channels leaking into the selected node

Three deselected nodes at vdd pushed 2.96 nA out of a selected node at 0.1 V at fast_hot (design review, finding 28): each open PMOS of the released mux leaked 0.80 nA into the bus, whose only DC return is the closed switch, and seven would have pushed 5.6 nA. A switch between a node and the bus cannot be made to leak less than its off current with vdd across it, so the bus is kept away from every open node's voltage.

Fix: each channel is a T-switch. A node-side switch of the released kind (thick-oxide NMOS 3/0.45 um beside an lv PMOS 2/2 um in a well on the node while closed and on vdd while open) and a bus-side switch (thick-oxide NMOS 3/0.9 um beside an lv PMOS 1/0.5 um) meet at a middle node, which a thick-oxide tie holds at a guard rail while the channel is open. The guard is out while the tap runs, so an open bus-side switch has only the buffer's offset across it, and vss in power-down. The bus-side PMOS's well follows the higher of the bus and the middle node through a well selector (finding 32), so no p+ region stands above its well when out slews away from the bus. The sizes were found with single devices (`python3 sizing/tswitch.py`), against a pair of switches in series at slow_cold and each open half at fast_hot. The table below gives the largest series resistance over the range at slow_cold and the open halves' leakage at fast_hot.

| Node side, bus side | Largest R, slow_cold | Node at vdd | Node at 0 V | Bus side in power-down, bus at 0.67 V | Bus side running |
|---|---|---|---|---|---|
| 1/0.45 + 1/1, 1/0.45 + 1/1 (released halves) | 2255 kOhm | 0.80 nA | 0.22 nA | 0.144 nA | 0.011 nA |
| 2/0.45 + 2/2, 2/0.45 + 2/2 | 1210 kOhm | 0.77 nA | 0.44 nA | 0.278 nA | 0.026 nA |
| 2/0.45 + 2/2, 2/0.9 + 2/1 | 1399 kOhm | 0.77 nA | 0.44 nA | 0.181 nA | 0.020 nA |
| 2/0.45 + 2/2, 2/0.9 + 1/0.5 | 1683 kOhm | 0.77 nA | 0.44 nA | 0.102 nA | 0.009 nA |
| 3/0.45 + 2/2, 3/0.9 + 1/0.5 (taken) | 1420 kOhm | 0.78 nA | 0.50 nA | 0.112 nA | 0.009 nA |

The open bus-side switch in power-down leaks through its p+ drain on the middle node (at vss) into a well on the bus, junction current and GIDL with vdd on the gate, which scales with the PMOS width and not its length (0.181 nA for both 2/1 and 2/2 um). The NMOS part falls from 0.12 to 0.03 nA as its length goes from 0.45 to 0.9 um, and the wider NMOS on both sides wins back the resistance. The node-side well's pull-up is 0.15/4 um, since its off current (0.127 nA at 0.15/2 um) flows into the selected node.

## 35. The well selector leaked the bus in power-down

A plain cross-coupled selector of two lv PMOS 0.15/2 um has, in an open channel in power-down, its middle-node side at vss and its well on the bus, so the PMOS from the middle node, with its gate on the bus, leaked 0.127 nA from a bus at 0.67 V at fast_hot (single devices), 0.9 nA for seven channels against the 2 nA aim. Fix: the middle-node branch is two PMOS 0.5/0.5 um in series, the second gated by pd_ana, so it is off in power-down and on while the tap runs. It is the wider branch (against 0.15/1 um from the bus), so while the tap runs the well's junction current is fed mostly from the guard and not from the bus.

With the plan's bus-side sizes (thick-oxide NMOS 2/0.9 um and PMOS 2/1 um) the powered-down selected node at 0.67 V drew 1.75 nA with seven open channels at fast_hot (a plain deck of the mux alone outside the benches, schematic). With the sizes of section 34 it drew 1.21 nA.

## 36. Well junctions in power-down with eight channels

With each drawn well's junction added (the diodes of benches/eight/wells.inc on a copy of the eight-channel selected deck, extracted mux, fast_hot), the powered-down selected node at 0.67 V drew 2.04 nA against 1.24 nA without them. The nine wells at the bus's level (eight bus-side wells and the closed channel's node-side well) carry about 0.09 nA each at 125 C, most of it on their perimeter. Fix: the selector's bus-side PMOS went from 0.15/2 to 0.15/1 um, so the bus-side well shrank from 19.2 to 16.8 um2 (perimeter 20.6 to 18.6 um), and the same copy gave 1.95 nA in power-down and 0.49 nA running (1.02 and 0.37 nA with four channels). The committed selected bench does not carry the junctions, since the extraction gives none (signoff/pending, row nwell_junctions).

## 37. Mux layout slips

The first draw left the three Metal2 rails of the slice 0.20 um apart (DRC M2.b, 0.21 um), now 0.25 um. LVS found the two guard drivers drawn at L = 0.9 um against 0.45 um in the netlist; they were drawn long so that the gate contact clears both strips, and the netlist followed, since they carry leakage only. Lowering the bus-side well's tap by 0.15 um put it on the selector PMOS's pSD (DRC pSD.e and Cnt.g1, and LVS found a pnp in every channel), so it went back. One pitch left the bus-side well of a slice 1.72 um from the node-side well of the next, under NW.b1 (1.8 um), and the DRC decks passed it, so the slice pitch now keeps 1.8 um by construction.

## 38. Control for either channel count

A chparam after read_slang found no parameter to set, because read_slang elaborates the design while reading it. The eight-channel synthesis passes CHANNELS = 8 to read_slang with -G, renames the module to lyntap_ctrl8 and runs the shared mapping of scripts/ctrl_synth.ys through Yosys' `script FILE LABEL`. The OpenROAD flow takes the count through VERILOG_TOP_PARAMS.

CI's check that the committed gate netlist equals its generator's output used `git diff --exit-code`, which passes a file that git does not track. .ci/run now also requires each of the two netlists to be tracked.

The bench's power-down and wake checkers wanted every channel open at the edge that saw pd high and the channel closed only at the second edge out of power-down. With the selected channel kept closed in power-down (design review, findings 29 and 34) both failed on a correct design. They now check that pd_ana follows pd and that a closed channel on the present select stays closed, and a break-length checker requires three edges on one select to close that channel from any state out of reset.

A slip that loads the code at the same edge as the enable falls keeps every zero-delay checker but the model comparison quiet, because the outputs are open after that edge either way and the break shrinks to one cycle, while the decoding glitch it makes has no delay in Icarus to show. The reference model's exact two-cycle break is the guard against it.

## 39. Hold time of C_c

The hold bench powers the running tap down and watches the voltage across C_c (extracted core, 5 pF at the pad, where the pad and the floating top plate fall fastest). Opening xmcs moves the held voltage by about 2.9 mV at once at typical, its channel charge. With a node at the top of the range the held voltage is negative, so the top plate follows the pad below vss as the pad decays into 1 MOhm, and once it passes about -0.2 V the drain junction of xmcs drains C_c (3.3 mV/us at typical near 14 us). That sets the hold time at every corner but slow_cold: 13.9 us at typical, 20.6 us at slow_hot, 2.9 us at fast_hot and 1360 us at slow_cold (extrapolated from the droop of the last 5 us where the 20 us run does not reach 10 mV, `signoff sim signoff/lyntap.toml hold`). At the cold corners that droop is mostly the pad's decay coupled through the top plate's parasitic capacitance, so the extrapolated figures err short. A 20 pF run at typical extrapolated to 309 us and missed the junction onset beyond its window, so the row uses 5 pF.

The extracted core takes its inner net names from the schematic through LVS. A schematic change without its layout made LVS fail, the top plate came out as net_171_9_8_74, and the hold bench stopped with 'no such vector xcore.xoutput_comp' at every corner. The bench runs only on a core whose layout matches its schematic.

## 40. Start-up of out1 at the first wake

After a power-down longer than the hold time C_c holds about 0 V, out1 is at vss and out at 0 V. At the wake the load turns on as vbp falls while the driver is off, and the first stage cannot hold out1 down, so out1 rides up with out through the empty C_c and the driver takes the pad only when out1 reaches V_GS6. Any charge put on C_c while the driver is off leaves through out, which rises by C_c/(C_c + C_L) of out1's level first, 0.57 of it with 5 pF, so a lift of out1 alone cannot bring the smallest load to the 50 mV aim. Only a sink on out would, and it would pull the pad down at a wake after a short power-down.

Attempt: four devices in lyntap_output. A follower (lv NMOS 1/0.13 um from vdd) lifts out1 while a node start is high, a replica of a driver finger at an eighth of its current density (lv NMOS 1/0.4 um on out1) pulls start low just below V_GS6, and a weak pull-up (lv PMOS 0.15/20 um, off in power-down) with a power-down clamp sets start. On the schematics at slow_cold (`signoff sim signoff/lyntap.toml wakeup --corner slow_cold --schematic`) the first wake's excursion to a node at 0.1 V fell from 247.5 to 104.7 mV with 5 pF, from 201.5 to 23.5 mV with 20 pF and from 138.0 to 13.8 mV with 50 pF, the slowest wake-up from 5.07 to 4.22 us, and no wake after a short power-down grew by more than 0.8 mV. Phase margin (65.16 to 65.20 deg at fast_hot, 50 pF), the pad current in power-down and settling were unchanged, and the supply current rose by 0.3 uA. It was not run at the other corners, with mismatch or on the extracted core, and the core's layout does not carry the four devices, so it is not in this release. The first wake's excursion, which stands for every power-down longer than the hold time, stays as stated.

## 41. Change bench stops with the well junctions and the new mux

With the T-switch mux, the eight-channel count and the well junctions, the change bench stopped with 'Timestep too small' in one or two of its twelve runs (four corners, two counts, and the dead-band case; `signoff sim` of the change and change_deadband benches on the extracted tap, outside CI), each time at a select or clock edge and on a different node: the clamp diodes at the select edge at 22 us (typical), the park line at the first clock edge at 2 us (fast_hot), nodes of the control, and ibias at 12 us with every node at 0.375 V (slow_cold). Route, settle, wakeup and quiescent ran at every corner for both counts.

Two causes were separated. First, the kit's n-well diode (ddnwpsub) on the extracted well nets stopped the run wherever a well sat near 0.1 V of reverse bias: a bus-side well of a parked bus at fast_hot (the run went through with the bus-side diodes taken out, and with linear capacitors in place of all of them), and a node-side well at 0.1 V at slow_cold. This is the fault of the dantenna model in section 27, in the same model family. The change bench therefore adds each well's junction as a linear capacitor of its zero-bias capacitance (15.4 fF for a node-side well and 15.6 fF for a bus-side well, from the kit's capacitance coefficients and the drawn boxes), the largest value the junction takes, so the charges are on the high side and the wells' leakage stays out of the bench. Second, the remaining stops moved with every small change of the deck. Each of these carried the failing runs through, and none carried all of them alone: 10 ns select edges in place of 1 ns, an abstol of 0.1 pA, a cshunt of 0.1 fF, a trtol of 1, clock edges of 1 ns in place of 0.2 ns, a largest step of 4 ns, and a reltol of 1e-3 (gmin of 10 pS, itl4 of 100 and maxord of 2 did not). The change bench takes 10 ns select edges, 1 ns clock edges, a cshunt of 0.1 fF and a trtol of 1, and the other whole-tap transients take the cshunt. The charges moved by less than 0.1 fC between the variants that ran.
