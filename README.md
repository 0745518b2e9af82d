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

The table below gives the figures of the whole circuit at the typical corner (tt, 1.2 V, 27 C) and the worst over the four locked corners (typical, slow_cold, slow_hot and fast_hot). Every figure comes from the CI run of `.ci/run` on a clean clone of commit c4098a3 (Run record, section 10), in which every bench that instantiates the core simulated its extraction (wiring capacitance only) and the control, mux, bias and isolation resistor their schematics. Rows marked schematic come from benches that simulate only schematics. The model rows come from the model bench in the same run, and the control rows from its testbench and flow there. That run ended in SIGNOFF PASS on both configurations, with every planted fault caught and nothing pending.

| Figure | Limit | Source | Typical | Worst over the corners |
|---|---|---|---|---|
| Channels routed to the pad within 8 mV | 4 | extracted core | 4 | 4 at every corner |
| Settling of a 0.1 to 0.4 V step to 1 mV, 20 pF | 10 us | extracted core | 3.83 us | 5.36 us (slow_hot) |
| Settling of the step, 5 and 50 pF | | extracted core | 4.00 and 3.95 us | 5.68 us (slow_hot, 5 pF) |
| Overshoot of the step, 5 to 50 pF | 30 mV | extracted core | 8.3 mV (50 pF) | 8.3 mV (typical, 50 pF) |
| Phase margin, 5 to 50 pF, 0.1 V to VDD - 0.65 V | 55 deg | extracted core | 65.9 deg (50 pF) | 64.8 deg (fast_hot, 50 pF) |
| Wake-up to 1 mV, nodes at 0.1 V and VDD - 0.65 V, 5 to 50 pF | 30 us | extracted core | 5.10 us | 5.80 us (fast_hot, top node, 50 pF) |
| Pad glitch on wake-up, the same cases | | extracted core | 167 mV | 256 mV (slow_cold, 0.1 V node, 5 pF) |
| Enabled supply current, clk at 50 MHz | 16 uA | extracted core | 10.97 uA | typical only |
| Control's share of the supply current | | schematic | 0.62 uA | typical only |
| Pad current in power-down, pad at 0.1 V or VDD - 0.65 V | | extracted core | 2.4 nA | 404 nA (fast_hot) |
| DC error yield within 8 mV, 50 samples | 0.98 | extracted core | | 1.00 at 1.08 V slow, -40 and 125 C |
| Leakage into a deselected node in the range | 2 nA | extracted core | | 0.11 nA (fast_hot) |
| Leakage into a deselected node at 0 V or at vdd | 2 nA | schematic | 0.006 nA | 1.03 nA (fast_hot, node at 0 V) |
| Closed switch resistance over the range | | schematic | 236 kOhm | 1.69 MOhm (slow_cold, top of the range) |
| Loop gain at DC, 0.3 V in | | extracted core | 62.3 dB | 47.5 dB (fast_hot) |
| Boost factor k | 0.5 to 1 | schematic (input stage) | 0.782 | 0.768 (slow_hot) |
| Largest over quiescent tail current | 2 to 4 | schematic (input stage) | 3.50 | 3.13 (slow_hot) and 3.50 (typical) |
| Input difference that doubles the tail | stated | schematic (input stage) | 66.7 mV | 57.0 to 90.6 mV |
| Tail current with the selected node at 0 V | 4 uA | schematic (stages) | 1.02 uA | 1.04 uA (fast_hot) |
| Untrimmed offset sigma, 50 samples (stretch) | 1.5 mV | extracted core | 0.68 mV | typical only |
| Settling within 5 us at typical (stretch) | 5 us | extracted core | 3.83 us | typical only |
| Core area | 9000 um2 | layout | 8257 um2 | |
| Core wiring capacitance | | extracted core | 371 fF | |
| Model settling time against the transistors, worst of 5, 20 and 50 pF | 15 % | model and extracted core | 5.5 % | 8.4 % (slow_cold, 20 pF) |
| Phase margin of the fitted model's own loop, 50 pF | 55 deg | model | 65.6 deg | 64.3 deg (fast_hot) |
| Control bench failures, RTL and gate netlist, 2 x 20000 cycles | 0 | RTL and gate netlist | 0 | no corner |
| Unknown control outputs after reset | 0 | RTL and gate netlist | 0 | no corner |
| Setup slack of the routed control, 50 MHz, 5 % derate | 0 ns | OpenROAD flow | | 8.26 ns (slow) |
| Hold slack of the routed control | 0 ns | OpenROAD flow | | 0.198 ns (fast) |
| Route violations of the control | 0 | OpenROAD flow | 0 | |
| Control area | | OpenROAD flow | 707.6 um2, 48 cells | |

The limits of the model and tail-ratio rows at typical are the specification's. The model's limit is set at typical, and its figures at the other corners are recorded against an aim of 5 %. The upper bound of 4 on the tail ratio, the overshoot, the leakage at either rail, the tail with a node at 0 V and the model's own margin are rows of the project's own.

The drawn core, 173.1 by 47.7 um, is shown below (`make layout-png`, from the GDS of `make layout`). The input stage is on the left, with its pair and load in common centroid, and the output stage with its two C_c units on the right.

![Layout of lyntap_core](doc/lyntap_core.png)

The boost is k = m s/(1 + 2s) with sense fingers of s = 1/8 and a mirror gain of m = 7.5, so k = 0.75 by design and 0.78 as measured against the side currents. The tail doubles at 67 mV of input difference at typical, and the limiter holds it under 4 times its rest value. The output stage's share more than doubles the rising slew rate and removes the 103 mV overshoot that the first circuit showed at 50 pF (Departures from the published micropower op-amp, section 6).

Each channel of the mux is a thick-oxide NMOS beside a stack of four long lv NMOS and a long lv PMOS, so a deselected node at either rail draws at most 1.03 nA at fast_hot. The closed switch then reaches 1.69 MOhm at the top of the range at slow_cold, which the bus, with no DC current, tolerates. Two figures are stated without a limit and should be known to an integrator. Waking to a node at 0.1 V, the pad first climbs towards the driver's V_GS, by up to 256 mV at slow_cold with 5 pF, because C_c holds no charge in power-down. In power-down the pad sinks up to 404 nA at fast_hot through the off driver (Design failures, sections 19 and 20). Operating points, crossings, held-boost margins and run times are in the Run record.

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
