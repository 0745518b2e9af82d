# Lyntap

Lyntap is an analog test-bus tap in IHP SG13G2. It connects one of four internal nodes of a sensor-interface chip to an analog test pad for production test and field diagnostics, and its eight-channel variant one of eight. A multiplexer of T-switches selects the node, a micropower two-stage Miller op-amp in unity gain buffers it, and a series rppd resistor isolates the buffer from the pad load (20 pF parallel with 1 MOhm, 5 to 50 pF allowed), with a secondary ESD clamp behind it. The op-amp's first stage carries dynamic biasing of the tail current: a current-difference generator adds k times the difference of the pair currents to a 1 uA tail, so the tail grows only while the buffer slews, and the second stage's pull-up shares that boost on a rising step. A small clock-gated control registers the select and power-down pins, with the channel count as its one parameter. The tap runs from 1.08 to 1.32 V and -40 to 125 C, for inputs from 0.1 V to VDD - 0.65 V, while the nodes it does not observe may sit anywhere from 0 V to vdd. It neither loads nor kicks the nodes it observes. No thin-oxide NMOS touches a node, and each open channel holds its middle node at the buffer output, so the open nodes' leakage cannot reach the selected node. In power-down the selected channel stays closed, so the bus follows its node, and reset parks the bus at vss. Every analog block (the mux for four and for eight channels, the bias, the op-amp core and the isolation resistor with its clamp) is drawn by a gdstk script of its own, clean in the kit's DRC and in LVS, and every whole-circuit bench simulates their extraction. A Verilog-A model of the signal path, fitted to block runs of the extracted tap at each corner, serves system simulation, and the datasheet (doc/datasheet.md) gives the full characteristics.

## 1. Block diagram

The signal path runs from left to right. The unity-gain wire from out to inn and the guard from out to the mux are made in the top cell, outside the core. N is 4 for lyntap and 8 for lyntap8.

```
 in0 ───┐                       ┌──────────────── lyntap_core ────────────────┐            lyntap_iso
 in1 ───┤      lyntap_mux       │                                             │        ┌──────────────────────┐
  ..    ├── N x T-switch ─ bus ─┼─► inp  lyntap_input ── out1 ─► lyntap_output├─ out ─┬┼─┬─[ R_iso ]──────────┼── pad
 inN-1 ─┘     ▲    ▲    ▲       │   inn ◄────────────────────────────────────┐│       ││ ├─|>|─ vdd           │
              │    │    │       └──────────▲─────────────────────────────────┘┴───────┤│ └─|<|─ vss           │
              │    │    │                  │ vbp, pd_ana, pd_n                        │└──────────────────────┘
              │    │    └── guard ─────────┼──────────────────────────────────────────┘
              │    │ park                  │
 sel ───────┐ │    │                       │
 pd ────────┼─► lyntap_ctrl ── pd_ana ─────► lyntap_bias ◄── ibias (1 uA drawn out of the pin)
 clk ───────┤   ch[N-1:0]
 rst_n ─────┘
```

## 2. Pins

The table below lists the pins of the top cell lyntap in the order of its subcircuit. lyntap8 has in0 to in7 and sel0 to sel2 in the same places.

| Pin | Type | Function |
|---|---|---|
| in0 .. in3 | analog input | Internal nodes, one of which is routed to the pad. In use 0.1 V to VDD - 0.65 V behind up to 10 kOhm; an unobserved node may sit anywhere from 0 V to vdd |
| pad | analog output | Buffered node, through the isolation resistor to the test pad. High impedance in power-down |
| ibias | bias | Reference of the bias block. An external sink draws 1 uA out of the pin |
| sel0, sel1 | digital input | Channel select, registered on clk. A change opens every channel for two clock cycles before the new one closes, in power-down too |
| pd | digital input | Power-down, active high, registered on clk. Turns the buffer off and leaves the selected channel closed, so the bus follows its node. From the pin, the wake-up time is longer by up to one clock period, so with a slow clock it exceeds the specification's 30 us |
| clk | digital input | Control clock, up to 50 MHz, gated inside the control |
| rst_n | digital input | Asynchronous reset, active low. Opens every channel, turns the buffer off and parks the bus at vss until the first channel closes, at the first or second clock edge after reset |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## 3. Results

The table below gives the figures of the four-channel tap at the typical corner (tt, 1.2 V, 27 C) and the worst over the four locked corners (typical, slow_cold, slow_hot and fast_hot), and the worst of the eight-channel tap over the same corners. Every figure comes from the CI run of `.ci/run` on a clean clone recorded in the Run record, section 12, in which every bench that instantiates an analog block simulated its extraction by Magic (wiring capacitance only) and the control its gate netlist. The source column says which blocks a bench holds: the extracted tap is the mux, bias, core and isolation resistor, all extracted, and benches that instantiate the two stages on their own simulate the stages' schematics. The whole-circuit benches of the eight-channel tap hold nodes 4 to 7 at the rails, and its loop runs through the mux. A dash marks a figure that the eight-channel configuration does not run, because its blocks are the four-channel tap's. That run ended in SIGNOFF PASS on both taps and on each drawn block, with every planted fault caught.

| Figure | Limit | Source | Typical | Worst, four channels | Worst, eight channels |
|---|---|---|---|---|---|
| Channels routed to the pad within 8 mV | 4 (8 for eight channels) | extracted tap | 4 | 4 at every corner | 8 at every corner |
| Largest routing error | | extracted tap | 0.90 mV | 2.91 mV (fast_hot) | 2.93 mV (fast_hot) |
| Settling of a 0.1 to 0.4 V step to 1 mV, 20 pF | 10 us | extracted tap | 3.84 us | 5.40 us (slow_hot) | 5.39 us (slow_hot) |
| Settling of the step, 5 and 50 pF | | extracted tap | 4.02 and 3.96 us | 5.72 us (slow_hot, 5 pF) | - |
| Overshoot of the step, 5 to 50 pF | 30 mV | extracted tap | 8.2 mV (50 pF) | 8.2 mV (typical, 50 pF) | 0.22 mV (20 pF) |
| Phase margin, 5 to 50 pF, 0.1 V to VDD - 0.65 V | 55 deg | extracted core, bias and iso (and mux8) | 66.1 deg (50 pF) | 64.8 deg (fast_hot, 50 pF) | 64.7 deg (fast_hot, 50 pF), through the mux |
| Wake-up to 1 mV from the clock edge that registers pd released, nodes at 0.1 V and VDD - 0.65 V, 5 to 50 pF, after reset and after 3 us of power-down | 30 us | extracted tap | 5.06 us | 5.79 us (fast_hot, top node, 50 pF) | 5.80 us (fast_hot) |
| Pad excursion on the first wake, after power-up, reset or a power-down longer than C_c's hold time | aim 50 mV | extracted tap | 159 mV | 248 mV (slow_cold, 0.1 V node, 5 pF) | 248 mV (slow_cold) |
| Pad excursion on waking after 3 us of power-down, with 1 pF on ibias | aim 50 mV | extracted tap | 26.4 mV | 29.0 mV (slow_hot, 0.1 V node, 20 pF) | - |
| Pad excursion entering power-down, first 0.2 us | | extracted tap | 16.4 mV | 21.7 mV (fast_hot) | 21.7 mV (fast_hot) |
| Hold time of C_c in power-down, 10 mV of droop, 5 pF | stated | extracted core, bias and iso | 13.9 us | 2.9 us (fast_hot) | - |
| Enabled supply current, clk at 50 MHz | 16 uA | extracted tap | 10.98 uA | typical only | 10.98 uA (typical only) |
| Control's share of the supply current | 2 uA | extracted tap | 0.63 uA | typical only | 0.63 uA (typical only) |
| Pad current in power-down, pad at 0.1 V or VDD - 0.65 V | 50 nA | extracted tap | 0.16 nA | 31.4 nA (fast_hot) | - |
| Pad current in power-down, pad at vdd | | extracted tap | 0.26 nA | 52.2 nA (fast_hot) | - |
| Current into the selected node, 0.1 V or VDD - 0.65 V, open nodes at 0 V, in the range and at vdd | 2 nA | extracted tap | 0.013 nA | 0.155 nA (fast_hot) | 0.195 nA (fast_hot) |
| The same, powered down | aim 2 nA | extracted tap | 0.021 nA | 0.618 nA (fast_hot) | 1.22 nA (fast_hot) |
| Charge into a node at a change of channel, nodes at one level, well junctions added | aim 20 fC | extracted tap | 23.3 fC | 26.5 fC (fast_hot) | 26.5 fC (fast_hot) |
| The same, nodes at 0.375 V | aim 20 fC | extracted tap | | 9.9 fC (slow_cold only) | - |
| Charge into a node at a change from 0.1 V to the top of the range, the bus's own | | extracted tap | 69.4 fC | 122 fC (fast_hot) | 192 fC (fast_hot) |
| Charge into the selected node at power-down entry and wake | aim 20 fC | extracted tap | 15.3 fC | 17.2 fC (fast_hot) | 32.4 fC (fast_hot) |
| Charge into the selected node at the first close after reset, the bus's own | | extracted tap | 75.8 fC | 119 fC (fast_hot) | 168 fC (fast_hot) |
| DC error yield within 8 mV, 50 samples | 0.98 | extracted tap | | 1.00 at 1.08 V slow, -40 and 125 C (worst error 2.14 mV) | 1.00 (worst error 3.12 mV) |
| Leakage into a deselected node in the range | 2 nA | extracted tap | | 0.42 nA (fast_hot) | 0.42 nA (fast_hot) |
| Leakage into any deselected node at 0 V or at vdd | 2 nA | extracted mux, bias and iso | 0.002 nA | 0.78 nA (fast_hot) | 0.78 nA (fast_hot) |
| Closed channel resistance over the range, both switches | 2 MOhm | extracted mux | 68.2 kOhm (largest) | 1420 kOhm (slow_cold, 0.375 V) | 1420 kOhm (own configuration) |
| Loop gain at DC, 0.3 V in | | extracted core, bias and iso | 62.3 dB | 47.5 dB (fast_hot) | - |
| Boost factor k | 0.5 to 1 | schematic (input stage) | 0.782 | 0.768 (slow_hot) | the same blocks |
| Largest over quiescent tail current | 2 to 4 | schematic (input stage) | 3.50 | 3.13 (slow_hot) and 3.50 (typical) | the same blocks |
| Input difference that doubles the tail | stated | schematic (input stage) | 66.7 mV | 57.0 to 90.6 mV | the same blocks |
| Tail current with the selected node at 0 V | 4 uA | schematic stages | 1.02 uA | 1.04 uA (fast_hot) | 1.04 uA (fast_hot) |
| Untrimmed offset sigma, 50 samples (stretch) | 1.5 mV | extracted core and bias | 0.82 mV | typical only | the same blocks |
| Settling within 5 us at typical (stretch) | 5 us | extracted tap | 3.84 us | typical only | 3.84 us |
| Model settling time against the transistors, worst of 5, 20 and 50 pF | 15 % | model and extracted tap | 5.8 % | typical only | 5.9 % |
| Phase margin of the fitted model's own loop, 50 pF | 55 deg | model | 65.8 deg | 64.2 deg (fast_hot) | - |
| Control bench failures, RTL and gate netlist, 2 x 20000 cycles | 0 | RTL and gate netlist | 0 | no corner | 0 |
| Unknown control outputs after reset | 0 | RTL and gate netlist | 0 | no corner | 0 |
| Setup slack of the routed control, 50 MHz, 5 % derate | 0 ns | OpenROAD flow | | 8.32 ns (slow) | 8.59 ns (slow) |
| Hold slack of the routed control | 0 ns | OpenROAD flow | | 0.198 ns (fast) | 0.212 ns (fast) |
| Route violations of the control | 0 | OpenROAD flow | 0 | | 0 |
| R_iso | 1.2 to 1.8 kOhm | extracted iso | 1.52 kOhm | 1.70 kOhm (slow_hot) | the same block |
| V_SG of the reference diode at 1 uA | 680 mV | extracted bias | 436 mV | 507 mV (slow_cold) | the same block |
| Area of the mux, bias, core and iso | | layout | 1062, 104, 8257 and 434 um2 | | mux8 2024 um2 |
| Wiring capacitance of the mux, bias, core and iso | | extraction | 105.7, 6.6, 389 and 13.2 fF | | mux8 205.5 fF |
| Area of the control | | OpenROAD flow | 740 um2, 50 cells | | 922 um2, 63 cells |
| Area of the tap, blocks and routed control | | layout and flow | 10597 um2 | | 11740 um2 |

The limits of the model and tail-ratio rows at typical are the specification's. The upper bound of 4 on the tail ratio, the overshoot, the leakage at either rail, the selected node's current, the pad current in power-down, the tail with a node at 0 V, the model's own margin, the routing of all eight channels and the rows of each drawn block (R_iso, the reference diode, the channel resistance at 2 MOhm and the core's loop gain and margin) are rows of the project's own. The charges, the powered-down selected node, the hold time and the pad's excursions are stated, with the aims given in the limit column.

The drawn blocks are shown below (`make layout-png`, from the GDS of `make layout`) in the order of the signal: the four-channel mux (74.6 by 14.2 um, four channel slices under shared rails), the bias (11.0 by 9.5 um), the core (173.1 by 47.7 um, the input stage with its pair and load in common centroid on the left, the output stage with its two C_c units on the right) and the isolation resistor with its clamp in a ring of substrate ties (14.1 by 30.8 um). The eight-channel mux is the same script with eight slices (142.2 by 14.2 um).

![Layout of the drawn blocks](doc/lyntap_blocks.png)

The boost is k = m s/(1 + 2s) with sense fingers of s = 1/8 and a mirror gain of m = 7.5, so k = 0.75 by design and 0.78 as measured against the side currents. The tail doubles at 67 mV of input difference at typical, and the limiter holds it under 4 times its rest value. The output stage's share more than doubles the rising slew rate and removes the 103 mV overshoot that the first circuit showed at 50 pF (Departures from the published micropower op-amp, section 6).

Each channel of the mux is a T-switch. A node-side switch (thick-oxide NMOS 3/0.45 um beside an lv PMOS 2/2 um in an n-well of its own, tied to the node while the channel is closed and to vdd while it is open) and a bus-side switch (thick-oxide NMOS 3/0.9 um beside an lv PMOS 1/0.5 um) meet at a middle node. While the channel is open a thick-oxide tie holds the middle node at a guard, which is the buffer output while the tap runs, so an open bus-side switch has only the buffer's offset across it and a node at either rail cannot push its leakage into the selected node (Design failures, section 34). The bus-side PMOS's well follows the higher of the bus and the middle node, so no p+ region stands above its well when out slews away from the bus. In power-down the guard goes to vss and the bus-side wells follow the bus. Both switches of a channel in series reach at most 1.42 MOhm at slow_cold, and no thin-oxide NMOS touches a node or the bus. A change between nodes at one level moves up to 26.5 fC into a host node of 1 pF, with each well's junction capacitance added to its extracted net, since signoff's extraction gives none (signoff/pending), against the 20 fC aim. A change from a node at 0.1 V to one at the top of the range moves the bus's own charge for the step, up to 122 fC, and 192 fC with eight channels, which no switch avoids.

In power-down the selected channel stays closed, so the bus follows its node and the wake moves only what the buffer's input moves (at most 17.2 fC, and 32.4 fC with eight channels, against the 20 fC aim). Reset opens every channel and parks the bus at vss, so the first close after reset charges the bus to the node's level, up to 119 fC (168 fC with eight channels). A switch in series with C_c opens in power-down, so C_c keeps the charge of the running tap, and a foot switch holds the off driver. C_c holds its charge for 2.9 us at fast_hot and longer at the other corners. Entering power-down moves the pad by at most 22 mV in its first 0.2 us, the start of its fall into the 1 MOhm load, and waking after the bench's 3 us of power-down moves it by at most 29 mV with 1 pF on ibias, a figure that holds only for power-downs shorter than the hold time. With less capacitance on ibias the wake moves the pad further, because the charge that the vbp line dumps on the pin then moves the pin further. After a longer power-down, or after power-up or a long reset, the tap wakes with C_c empty, and the pad climbs towards the driver's V_GS first, by up to 248 mV at slow_cold with 5 pF, so a tester must read the pad no earlier than the wake-up time after the clock edge that registers pd released. A start-up that lifts out1 before the driver takes the pad brought this to 105 mV on the schematic and is not in this release (Design failures, section 40). With the pad held at vdd the powered-down tap sinks 52 nA at fast_hot, above the 50 nA that its own row holds inside the input range.

The secondary ESD clamp is two dpantenna diodes of 1.26 by 27.78 um behind R_iso, one from out to vdd and one with its p+ on vss and its well on out, in a ring of substrate ties. The kit's own secondary protection puts a dantenna on the vss side, but the dantenna model stops ngspice transients when its reverse voltage passes 3 n V_T, inside the input range (Design failures, section 27). R_iso carries about 0.7 mA for each volt between the pad and out. Within the kit's rating of rppd (1.2 mA for each um of width, 11 years at 105 C) the pad may stand at most 4.1 V above vdd continuously, 5.2 V at the lowest supply. Operating points, crossings, held-boost margins and run times are in the Run record.

## 4. Using it

The project needs the sign-off tool `signoff`, besides ngspice, Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3.11 with the packages of requirements.txt, the Python named by PYTHON_EXE with the klayout module (and gdstk, which .ci/run installs there), and the IHP SG13G2 kit under $PDK_ROOT. Each drawn block has a configuration of its own, signoff/lyntap_mux.toml, lyntap_mux8.toml, lyntap_bias.toml, lyntap_core.toml and lyntap_iso.toml, which `signoff run` checks with the kit's DRC decks, LVS, extraction and one row on that block alone (the core's also with its planted layout fault). `signoff run signoff/lyntap.toml` runs every bench of the four-channel tap at the four corners of the locked limits, on the extracted blocks, with mismatch samples where a row asks for them, and judges each figure against the specification. `signoff run signoff/lyntap8.toml` does the same for the eight-channel tap, with the same locked limits, its own eight-channel routing row and its own planted faults. Its decks in benches/eight are its own where the count shows, and links to the four-channel decks elsewhere, whose includes then read the eight-channel tap.inc beside them, which holds nodes 4 to 7 at the rails. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not yet met and every part not built yet.

Two commands set the project to work, and CI runs both on a clean clone:

```
make sim     # the whole circuit at typical: routing, step, loop and boost, then their table
make test    # pytest, then signoff run on each drawn block and on both taps, whole
```

Other targets write every drawn block's GDS to build/gds and the change bench's well junctions (`make layout`) and the blocks' picture (`make layout-png`), rebuild both control netlists from the RTL (`make ctrl`), sweep the gm/ID tables and print the first-cut sizes beside those in the cells (`make sizing`), print the operating point of the buffer at both ends of the input range at every corner (`make optable`), run the crossings of the ranges outside CI (`make crossings`, with `CROSSINGS_FLAGS=--schematic` for the schematic), compile the model (`make model`), fit it and compare it with the transistors at one corner (`make model-bench MODEL_CORNER=slow_hot`), run the control's testbench and its flow (`make ctrl-bench`, `make ctrl-flow`), and rebuild the datasheet with its plots from fresh runs (`make datasheet`, outside CI).

## 5. Files

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, the mux netlists of both counts with their generator, the generated control netlists, and the core and top levels of both counts |
| layout | one gdstk script a drawn block (mux of either count, bias, core with its two stages, isolation resistor), the shared drawing helpers, the PCell import and the layout picture's generator |
| rtl | the control in SystemVerilog |
| model | the Verilog-A model of the signal path |
| flow | OpenROAD flow settings and constraints of the control |
| scripts | Yosys script, the writer of the control netlist as SPICE of the kit's cells, the model bench, the control's testbench and flow runners, and the datasheet generator |
| sizing | gm/ID sweep, first-cut sizing and the single-device runs of the switches |
| benches | ngspice decks of the sign-off rows, with those of the eight-channel tap in benches/eight, the model's block runs, the control's testbench and the datasheet's extra decks |
| measure | settling, overshoot, excursions, slew rate, phase margin, DC error and the model's parameters from the benches' waveforms |
| signoff | sign-off configurations of the tap and of each drawn block, locked limits and the open items |
| tests | pytest cases, their inputs and the planted faults |
| doc | datasheet and its plots, design review, design failures, departures from the published form, run record, crossings configuration, picture of the drawn blocks |
