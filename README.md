# Lyntap

Lyntap is an analog test-bus tap in IHP SG13G2. It connects one of four internal nodes of a sensor-interface chip to an analog test pad for production test and field diagnostics. A 4:1 transmission-gate multiplexer selects the node, a micropower two-stage Miller op-amp in unity gain buffers it, and a series rppd resistor isolates the buffer from the pad load (20 pF parallel with 1 MOhm, 5 to 50 pF allowed), with a secondary ESD clamp behind it. The op-amp's first stage carries dynamic biasing of the tail current: a current-difference generator adds k times the difference of the pair currents to a 1 uA tail, so the tail grows only while the buffer slews, and the second stage's pull-up shares that boost on a rising step. A small clock-gated control registers the select and power-down pins. The tap runs from 1.08 to 1.32 V and -40 to 125 C, for inputs from 0.1 V to VDD - 0.65 V. It neither loads nor kicks the nodes it observes: no thin-oxide device touches a node, so the selected node draws no gate current, and a change of channel moves a few fC into the host's nodes. In power-down C_c keeps its charge and a foot switch holds the off driver, so the pad barely moves and sinks little current. Every analog block (the mux, the bias, the op-amp core and the isolation resistor with its clamp) is drawn by a gdstk script of its own, clean in the kit's DRC and in LVS, and every whole-circuit bench simulates their extraction. A Verilog-A model of the signal path, fitted to block runs of the extracted tap at each corner, serves system simulation, and the datasheet (doc/datasheet.md) gives the full characteristics.

## 1. Block diagram

The signal path runs from left to right. The unity-gain wire from out to inn is made in the top cell, outside the core.

```
 in0 ──┐                  ┌─────────────── lyntap_core ──────────────────┐             lyntap_iso
 in1 ──┤   lyntap_mux     │                                              │         ┌──────────────────────┐
 in2 ──┼── 4 x TG ── bus ─┼─► inp  lyntap_input ── out1 ──► lyntap_output├─ out ─┬─┼─┬─[ R_iso ]──────────┼── pad
 in3 ──┘      ▲           │   inn ◄─────────────────────────────────────┐│       │ │ ├─|>|─ vdd           │
              │ ch[3:0]   └──────────▲──────────────────────────────────┘┴───────┘ │ └─|<|─ vss           │
 sel[1:0] ─┐  │                      │ vbp, pd_ana, pd_n                           └──────────────────────┘
 pd ───────┼─► lyntap_ctrl ─ pd_ana ─► lyntap_bias ◄── ibias (1 uA drawn out of the pin)
 clk ──────┤
 rst_n ────┘
```

## 2. Results

The table below gives the figures of the whole circuit at the typical corner (tt, 1.2 V, 27 C) and the worst over the four locked corners (typical, slow_cold, slow_hot and fast_hot). Every figure comes from the CI run of `.ci/run` on a clean clone recorded in the Run record, section 11, in which every bench that instantiates an analog block simulated its extraction by Magic (wiring capacitance only) and the control its gate netlist. The source column says which blocks a bench holds: the extracted tap is the mux, bias, core and isolation resistor, all extracted, and benches that instantiate the two stages on their own simulate the stages' schematics. The model rows come from the model benches in the same run, and the control rows from its testbench and flow there. That run ended in SIGNOFF PASS on the tap and on each drawn block, with every planted fault caught.

| Figure | Limit | Source | Typical | Worst over the corners |
|---|---|---|---|---|
| Channels routed to the pad within 8 mV | 4 | extracted tap | 4 | 4 at every corner |
| Settling of a 0.1 to 0.4 V step to 1 mV, 20 pF | 10 us | extracted tap | 3.84 us | 5.42 us (slow_hot) |
| Settling of the step, 5 and 50 pF | | extracted tap | 4.02 and 3.95 us | 5.73 us (slow_hot, 5 pF) |
| Overshoot of the step, 5 to 50 pF | 30 mV | extracted tap | 8.0 mV (50 pF) | 8.0 mV (typical, 50 pF) |
| Phase margin, 5 to 50 pF, 0.1 V to VDD - 0.65 V | 55 deg | extracted core, bias and iso | 66.1 deg (50 pF) | 64.8 deg (fast_hot, 50 pF) |
| Wake-up to 1 mV, nodes at 0.1 V and VDD - 0.65 V, 5 to 50 pF, after power-up and after 3 us of power-down | 30 us | extracted tap | 5.06 us | 5.79 us (fast_hot, top node, 50 pF) |
| Pad excursion on the first wake after power-up, the same cases | | extracted tap | 159 mV | 249 mV (slow_cold, 0.1 V node, 5 pF) |
| Pad excursion on waking after 3 us of power-down | | extracted tap | 26.1 mV | 28.7 mV (slow_hot, 0.1 V node, 20 pF) |
| Pad excursion entering power-down, first 0.2 us | | extracted tap | 16.4 mV | 22.1 mV (fast_hot) |
| Enabled supply current, clk at 50 MHz | 16 uA | extracted tap | 10.97 uA | typical only |
| Control's share of the supply current | | extracted tap | 0.62 uA | typical only |
| Pad current in power-down, pad at 0.1 V or VDD - 0.65 V | 50 nA | extracted tap | 0.16 nA | 31.3 nA (fast_hot) |
| Pad current in power-down, pad at vdd | | extracted tap | 0.26 nA | 52.2 nA (fast_hot) |
| Current into the selected node, 0.1 V or VDD - 0.65 V | 2 nA | extracted tap | 0.008 nA | 0.58 nA (fast_hot, 0.1 V) |
| Charge into a node at a change of channel, nodes at one level | aim 20 fC | extracted tap | 3.3 fC | 5.0 fC (fast_hot) |
| Lowest bus level in the break of a change | | extracted tap | 92 mV | 89 mV (fast_hot) |
| DC error yield within 8 mV, 50 samples | 0.98 | extracted tap | | 1.00 at 1.08 V slow, -40 and 125 C (worst error 3.29 mV) |
| Leakage into a deselected node in the range | 2 nA | extracted tap | | 0.27 nA (fast_hot) |
| Leakage into any deselected node at 0 V or at vdd | 2 nA | extracted mux, bias and iso | 0.002 nA | 0.80 nA (fast_hot, node at vdd) |
| Closed switch resistance over the range | | extracted mux | 49 kOhm | 1.13 MOhm (slow_cold, 0.375 V) |
| Loop gain at DC, 0.3 V in | | extracted core, bias and iso | 62.3 dB | 47.5 dB (fast_hot) |
| Boost factor k | 0.5 to 1 | schematic (input stage) | 0.782 | 0.768 (slow_hot) |
| Largest over quiescent tail current | 2 to 4 | schematic (input stage) | 3.50 | 3.13 (slow_hot) and 3.50 (typical) |
| Input difference that doubles the tail | stated | schematic (input stage) | 66.7 mV | 57.0 to 90.6 mV |
| Tail current with the selected node at 0 V | 4 uA | schematic stages | 1.02 uA | 1.04 uA (fast_hot) |
| Untrimmed offset sigma, 50 samples (stretch) | 1.5 mV | extracted core and bias | 0.82 mV | typical only |
| Settling within 5 us at typical (stretch) | 5 us | extracted tap | 3.84 us | typical only |
| R_iso | 1.2 to 1.8 kOhm | extracted iso | 1.52 kOhm | 1.70 kOhm (slow_hot) |
| V_SG of the reference diode at 1 uA | 680 mV | extracted bias | 436 mV | 507 mV (slow_cold) |
| Area of mux, bias, core and iso | | layout | 320, 105, 8257 and 397 um2 | |
| Area of the tap, blocks and routed control | | layout and flow | 9786 um2 | |
| Wiring capacitance of mux, bias, core and iso | | extraction | 29.0, 6.6, 389 and 11.5 fF | |
| Model settling time against the transistors, worst of 5, 20 and 50 pF | 15 % | model and extracted tap | 5.6 % | typical only |
| Phase margin of the fitted model's own loop, 50 pF | 55 deg | model | 65.8 deg | 64.2 deg (fast_hot) |
| Control bench failures, RTL and gate netlist, 2 x 20000 cycles | 0 | RTL and gate netlist | 0 | no corner |
| Unknown control outputs after reset | 0 | RTL and gate netlist | 0 | no corner |
| Setup slack of the routed control, 50 MHz, 5 % derate | 0 ns | OpenROAD flow | | 8.26 ns (slow) |
| Hold slack of the routed control | 0 ns | OpenROAD flow | | 0.198 ns (fast) |
| Route violations of the control | 0 | OpenROAD flow | 0 | |
| Control area | | OpenROAD flow | 707.6 um2, 48 cells | |

The limits of the model and tail-ratio rows at typical are the specification's. The upper bound of 4 on the tail ratio, the overshoot, the leakage at either rail, the selected node's current, the pad current in power-down, the tail with a node at 0 V, the model's own margin and the rows of each drawn block (R_iso, the reference diode, the switch resistance at 2 MOhm and the core's loop gain and margin) are rows of the project's own. The 20 fC of the channel change and the 50 mV for the pad's excursions are aims with no row.

The drawn blocks are shown below (`make layout-png`, from the GDS of `make layout`) in the order of the signal: the mux (28.8 by 11.1 um), the bias (11.0 by 9.5 um), the core (173.1 by 47.7 um, the input stage with its pair and load in common centroid on the left, the output stage with its two C_c units on the right) and the isolation resistor with its clamp (13.7 by 28.9 um).

![Layout of the drawn blocks](doc/lyntap_blocks.png)

The boost is k = m s/(1 + 2s) with sense fingers of s = 1/8 and a mirror gain of m = 7.5, so k = 0.75 by design and 0.78 as measured against the side currents. The tail doubles at 67 mV of input difference at typical, and the limiter holds it under 4 times its rest value. The output stage's share more than doubles the rising slew rate and removes the 103 mV overshoot that the first circuit showed at 50 pF (Departures from the published micropower op-amp, section 6).

Each channel of the mux is a thick-oxide NMOS beside an lv PMOS in an n-well of its own channel. The well is tied to the node while the channel is closed, so the PMOS has no body effect at the top of the range, and to vdd while it is open, so a node at vdd cannot forward-bias its drain. No thin-oxide NMOS touches a node, so the selected node draws at most 0.58 nA, against 41 nA through the gate oxide of the released mux's lv NMOS stack, and a change of channel moves at most 5 fC into the host's nodes, against 36 to 82 fC (Design failures, sections 24 and 26). A change from a node at 0.1 V to one at the top of the range moves the bus's own charge for the step, 23 to 46 fC, which no switch avoids.

A switch in series with C_c opens in power-down, so C_c keeps the charge of the running tap, and a foot switch holds the off driver. Entering power-down moves the pad by at most 22 mV in its first 0.2 us, the start of its fall into the 1 MOhm load, and waking again by at most 29 mV. Two figures are stated above the aims and should be known to an integrator. The first wake after power-up still moves the pad by up to 249 mV at slow_cold with 5 pF, because C_c holds no charge then and the pad climbs towards the driver's V_GS, so a tester must read the pad no earlier than the wake-up time after pd is released. With the pad held at vdd the powered-down tap sinks 52 nA at fast_hot, above the 50 nA that its own row holds inside the input range (Design failures, section 31).

The secondary ESD clamp is two dpantenna diodes of 1.26 by 27.78 um behind R_iso, one from out to vdd and one with its p+ on vss and its well on out. The kit's own secondary protection puts a dantenna on the vss side, but the dantenna model stops ngspice transients when its reverse voltage passes 3 n V_T, inside the input range (Design failures, section 27). R_iso carries about 0.7 mA for each volt between the pad and out, about 2 mA while a primary clamp holds the pad at 5 V. Operating points, crossings, held-boost margins and run times are in the Run record.

## 3. Using it

The project needs the sign-off tool `signoff`, besides ngspice, Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3.11 with the packages of requirements.txt, the Python named by PYTHON_EXE with the klayout module (and gdstk, which .ci/run installs there), and the IHP SG13G2 kit under $PDK_ROOT. Each drawn block has a configuration of its own, signoff/lyntap_mux.toml, lyntap_bias.toml, lyntap_core.toml and lyntap_iso.toml, which `signoff run` checks with the kit's DRC decks, LVS, extraction and one row on that block alone (the core's also with its planted layout fault). `signoff run signoff/lyntap.toml` runs every bench of the tap at the four corners of the locked limits, on the extracted blocks, with mismatch samples where a row asks for them, and judges each figure against the specification. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not yet met and every part not built yet.

Two commands set the project to work, and CI runs both on a clean clone:

```
make sim     # the whole circuit at typical: routing, step, loop and boost, then their table
make test    # pytest, then signoff run on each drawn block and on the tap, whole
```

Other targets write every drawn block's GDS to build/gds (`make layout`) and their picture (`make layout-png`), rebuild the control netlist from its RTL (`make ctrl`), sweep the gm/ID tables and print the first-cut sizes beside those in the cells (`make sizing`), print the operating point of the buffer at both ends of the input range at every corner (`make optable`), run the crossings of the ranges outside CI (`make crossings`, with `CROSSINGS_FLAGS=--schematic` for the schematic), compile the model (`make model`), fit it and compare it with the transistors at one corner (`make model-bench MODEL_CORNER=slow_hot`), run the control's testbench and its flow (`make ctrl-bench`, `make ctrl-flow`), and rebuild the datasheet with its plots from fresh runs (`make datasheet`, outside CI).

## 4. Files

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, the generated control netlist, and the core and top levels |
| layout | one gdstk script a drawn block (mux, bias, core with its two stages, isolation resistor), the PCell import and the layout picture's generator |
| rtl | the control in SystemVerilog |
| model | the Verilog-A model of the signal path |
| flow | OpenROAD flow settings and constraints of the control |
| scripts | Yosys script, the writer of the control netlist as SPICE of the kit's cells, the model bench, the control's testbench and flow runners, and the datasheet generator |
| sizing | gm/ID sweep and first-cut sizing |
| benches | ngspice decks of the sign-off rows, the model's block runs, the control's testbench and the datasheet's extra decks |
| measure | settling, overshoot, excursions, slew rate, phase margin, DC error and the model's parameters from the benches' waveforms |
| signoff | sign-off configurations of the tap and of each drawn block, locked limits and the open items |
| tests | pytest cases, their inputs and the planted faults |
| doc | datasheet and its plots, design review, design failures, departures from the published form, run record, crossings configuration, picture of the drawn blocks |
