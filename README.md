# Lyntap

Lyntap is an analog test-bus tap in IHP SG13G2. It connects one of four internal nodes of a sensor-interface chip to an analog test pad for production test and field diagnostics. A 4:1 transmission-gate multiplexer selects the node, a micropower two-stage Miller op-amp in unity gain buffers it, and a series rppd resistor isolates the buffer from the pad load (20 pF parallel with 1 MOhm, 5 to 50 pF allowed). The op-amp's first stage carries dynamic biasing of the tail current: a current-difference generator adds k times the difference of the pair currents to a 1 uA tail, so the tail grows only while the buffer slews, and the second stage's pull-up shares that boost on a rising step. A small clock-gated control registers the select and power-down pins. The tap runs from 1.08 to 1.32 V and -40 to 125 C, for inputs from 0.1 V to VDD - 0.65 V. The op-amp core (both stages, the difference generator and the compensation) is drawn by a gdstk script, clean in the kit's DRC and in LVS. A Verilog-A model of the signal path, fitted to block runs of the extracted core at each corner, serves system simulation, and the datasheet (doc/datasheet.md) gives the full characteristics.

## 1. Block diagram

The signal path runs from left to right. The unity-gain wire from out to inn is made in the top cell, outside the core.

```
 in0 ──┐                  ┌─────────────── lyntap_core ──────────────────┐
 in1 ──┤   lyntap_mux     │                                              │        lyntap_iso
 in2 ──┼── 4 x TG ── bus ─┼─► inp  lyntap_input ── out1 ──► lyntap_output├─ out ─┬─[ R_iso ]── pad
 in3 ──┘      ▲           │   inn ◄─────────────────────────────────────┐│       │
              │ ch[3:0]   └──────────▲──────────────────────────────────┘┴───────┘
 sel[1:0] ─┐  │                      │ vbp, pd_ana, pd_n
 pd ───────┼─► lyntap_ctrl ─ pd_ana ─► lyntap_bias ◄── ibias (1 uA drawn out of the pin)
 clk ──────┤
 rst_n ────┘
```

## 2. Results

The table below gives the figures of the whole circuit at the typical corner (tt, 1.2 V, 27 C) and the worst over the four locked corners (typical, slow_cold, slow_hot and fast_hot). The extracted-core figures come from the CI run of `.ci/run` on a clean clone of commit 54e5fbd, in which every bench that instantiates the core simulated its extraction (wiring capacitance only) and the control, mux, bias and isolation resistor their schematics. The schematic figures beside them come from `signoff sim signoff/lyntap.toml settle stability wakeup --schematic` on the same circuit. Rows marked schematic come from the same CI run, on benches that simulate only schematics. The model and control rows come from the runs named in the Run record, sections 8 and 9: `signoff sim` of the model bench at the four corners (in `make datasheet`), `make ctrl-bench` and `make ctrl-flow`.

| Figure | Limit | Source | Typical | Worst over the corners | Schematic, worst |
|---|---|---|---|---|---|
| Channels routed to the pad within 8 mV | 4 | extracted core | 4 | 4 at every corner | |
| Settling of a 0.1 to 0.4 V step to 1 mV, 20 pF | 10 us | extracted core | 3.83 us | 5.38 us (slow_hot) | 5.14 us (slow_hot) |
| Settling at 50 pF | | extracted core | 3.97 us | 5.22 us (slow_hot) | 4.90 us (slow_hot) |
| Overshoot of the step, 5 to 50 pF | 30 mV | extracted core | 8.5 mV (50 pF) | 8.5 mV (typical, 50 pF) | 6.7 mV (typical, 50 pF) |
| Phase margin, 5 to 50 pF, 0.1 V to VDD - 0.65 V | 55 deg | extracted core | 65.9 deg (50 pF) | 64.8 deg (fast_hot, 50 pF) | 65.1 deg (fast_hot, 50 pF) |
| Wake-up from power-down to 1 mV at the pad | 30 us | extracted core | 4.19 us | 5.30 us (fast_hot) | 5.08 us (fast_hot) |
| Enabled supply current, clk at 50 MHz | 16 uA | extracted core | 10.96 uA | typical only | |
| Control's share of the supply current | | schematic | 0.62 uA | typical only | |
| DC error yield within 8 mV, 50 samples | 0.98 | extracted core | | 1.00 at 1.08 V slow, -40 and 125 C | |
| Leakage into a deselected node | 2 nA | extracted core | | 0.56 nA (fast_hot) | |
| Loop gain at DC, 0.3 V in | | extracted core | 62.3 dB | 47.5 dB (fast_hot) | |
| Boost factor k | 0.5 to 1 | schematic (input stage) | 0.782 | 0.768 (slow_hot) | |
| Largest over quiescent tail current | 2 | schematic (input stage) | 3.50 | 3.13 (slow_hot) | |
| Input difference that doubles the tail | stated | schematic (input stage) | 66.7 mV | 57.0 to 90.6 mV | |
| Tail current with the selected node at 0 V | 4 uA | schematic (stages) | 1.02 uA | 1.03 uA (fast_hot) | |
| Untrimmed offset sigma, 50 samples (stretch) | 1.5 mV | extracted core | 0.68 mV | typical only | |
| Settling within 5 us at typical (stretch) | 5 us | extracted core | 3.83 us | typical only | 3.62 us |
| Core area | 9000 um2 | layout | 8257 um2 | | |
| Core wiring capacitance | | extracted core | 371 fF | | |
| Model settling time against the transistors, 20 pF | 15 % | model and extracted core | 0.14 % | 5.2 % (slow_hot) | |
| Model settling time against the transistors, 5 pF | | model and extracted core | 0.79 % | 4.1 % (slow_hot) | |
| Model settling time against the transistors, 50 pF | | model and extracted core | 16.9 % | 20.4 % (fast_hot) | |
| Control bench failures, RTL and gate netlist, 2 x 20000 cycles | 0 | RTL and gate netlist | 0 | no corner | |
| Unknown control outputs after reset | 0 | RTL and gate netlist | 0 | no corner | |
| Setup slack of the routed control, 50 MHz, 5 % derate | 0 ns | OpenROAD flow | | 8.26 ns (slow) | |
| Hold slack of the routed control | 0 ns | OpenROAD flow | | 0.198 ns (fast) | |
| Route violations of the control | 0 | OpenROAD flow | 0 | | |
| Control area | | OpenROAD flow | 707.6 um2, 48 cells | | |

The drawn core, 173.1 by 47.7 um, is shown below (`make layout-png`, from the GDS of `make layout`). The input stage is on the left, with its pair and load in common centroid, and the output stage with its two C_c units on the right.

![Layout of lyntap_core](doc/lyntap_core.png)

The boost is k = m s/(1 + 2s) with sense fingers of s = 1/8 and a mirror gain of m = 7.5, so k = 0.75 by design and 0.78 as measured against the side currents. The tail doubles at 67 mV of input difference at typical. The output stage's share more than doubles the rising slew rate and removes the 103 mV overshoot that the first circuit showed at 50 pF (Departures from the published micropower op-amp, section 6). Two listed misses remain. A deselected node below the input range, at 0 V, leaks 7.7 nA at fast_hot. The planted fault that drops the boost from the model moves the model's settling time at 20 pF by only 7.2 %, inside the 15 % of its row, so the model row does not catch it (design failures note, section 13). Operating points, crossings, held-boost margins and run times are in the Run record.

## 3. Using it

The project needs the sign-off tool `signoff`, besides ngspice, Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3.11 with the packages of requirements.txt, the Python named by PYTHON_EXE with the klayout module (and gdstk, which .ci/run installs there), and the IHP SG13G2 kit under $PDK_ROOT. `signoff run signoff/lyntap_core.toml` checks the drawn core: the kit's DRC decks, LVS, extraction, its own rows and its planted layout fault. `signoff run signoff/lyntap.toml` runs every bench of the tap at the four corners of the locked limits, with mismatch samples where a row asks for them, and judges each figure against the specification. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not yet met and every part not built yet.

Two commands set the project to work:

```
make sim     # the whole circuit at typical, then the table of results
make test    # pytest, then signoff run on the core and on the tap, whole
```

Other targets write the core's GDS to build/gds (`make layout`) and its picture (`make layout-png`), rebuild the control netlist from its RTL (`make ctrl`), sweep the gm/ID tables and print the first-cut sizes beside those in the cells (`make sizing`), print the operating point of the buffer at both ends of the input range at every corner (`make optable`), run the crossings of the ranges outside CI (`make crossings`, with `CROSSINGS_FLAGS=--schematic` for the schematic), compile the model (`make model`), fit it and compare it with the transistors at one corner (`make model-bench MODEL_CORNER=slow_hot`), run the control's testbench and its flow (`make ctrl-bench`, `make ctrl-flow`), and rebuild the datasheet with its plots from fresh runs (`make datasheet`, outside CI).

## 4. Files

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, the generated control netlist, and the core and top levels |
| layout | the gdstk scripts of the core and its two stages, and the layout picture's generator |
| rtl | the control in SystemVerilog |
| model | the Verilog-A model of the signal path |
| flow | OpenROAD flow settings and constraints of the control |
| scripts | Yosys script, the writer of the control netlist as SPICE of the kit's cells, the model bench, the control's testbench and flow runners, and the datasheet generator |
| sizing | gm/ID sweep and first-cut sizing |
| benches | ngspice decks of the sign-off rows, the model's block runs, the control's testbench and the datasheet's extra decks |
| measure | settling, overshoot, slew rate, phase margin, DC error and the model's parameters from the benches' waveforms |
| signoff | sign-off configurations of the tap and the core, locked limits and the open items |
| tests | pytest cases, their inputs and the planted faults |
| doc | datasheet and its plots, design review, design failures, departures from the published form, run record, crossings configuration, layout picture |
