# Lyntap

Lyntap is an analog test-bus tap in IHP SG13G2. It connects one of four internal nodes of a sensor-interface chip to an analog test pad for production test and field diagnostics. A 4:1 transmission-gate multiplexer selects the node, a micropower two-stage Miller op-amp in unity gain buffers it, and a series rppd resistor isolates the buffer from the pad load (20 pF parallel with 1 MOhm, 5 to 50 pF allowed). The op-amp's first stage carries dynamic biasing of the tail current: a current-difference generator adds k times the difference of the pair currents to a 1 uA tail, so the tail grows only while the buffer slews. A small clock-gated control registers the select and power-down pins. The tap runs from 1.08 to 1.32 V and -40 to 125 C, for inputs from 0.1 V to VDD - 0.65 V.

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

The table below gives the figures of the whole circuit at the typical corner (tt, 1.2 V, 27 C) unless a row names another. Every figure comes from the schematic, simulated in ngspice with the kit's models, junction areas and estimated wire loads; no core is drawn or extracted yet, and no model exists yet. The run that made each figure is named in the last column: `make sim` runs the benches at typical, and `signoff sim signoff/lyntap.toml BENCH` runs one bench at its rows' corners.

| Figure | Limit | Value | Source | Run |
|---|---|---|---|---|
| Channels routed within 8 mV | 4 | 4 (worst error 0.58 mV) | schematic | `make sim` (route) |
| Channels routed within 8 mV, every corner | 4 | 4 at each corner | schematic | `signoff sim signoff/lyntap.toml route` |
| Settling of a 0.1 to 0.4 V step to 1 mV | 10 us | 3.58 us | schematic | `make sim` (settle) |
| Settling, worst corner | 10 us | 4.62 us (slow_hot) | schematic | `signoff sim signoff/lyntap.toml settle` |
| Phase margin, 5 to 50 pF | 55 deg | 64.5 deg (50 pF) | schematic | `make sim` (stability) |
| Phase margin, worst corner | 55 deg | 61.9 deg (fast_hot, 50 pF) | schematic | `signoff sim signoff/lyntap.toml stability` |
| Unity-gain frequency, 20 pF | | 267 kHz | schematic | `make sim` (stability) |
| Enabled supply current, clk at 50 MHz | 16 uA | 10.97 uA | schematic | `make sim` (quiescent) |
| Control's share of it | | 0.62 uA | schematic | `make sim` (quiescent) |
| Wake-up to 1 mV at the pad | 30 us | 3.61 us | schematic | `make sim` (wakeup) |
| Wake-up, worst corner | 30 us | 4.98 us (fast_hot) | schematic | `signoff sim signoff/lyntap.toml wakeup` |
| Bias start-up (vbp within 1 %) | | 0.28 us | schematic | `make sim` (wakeup) |
| DC error yield within 8 mV, 1.08 V slow, -40 and 125 C | 0.98 | 1.00 (worst 2.85 mV of 100 samples) | schematic | `signoff sim signoff/lyntap.toml dc_error` |
| Leakage into a deselected node, fast_hot | 2 nA | 0.56 nA | schematic | `signoff sim signoff/lyntap.toml leakage` |
| Boost factor k | 0.5 to 1 | 0.78 | schematic | `make sim` (boost) |
| Largest over quiescent tail current | 2 | 3.49 | schematic | `make sim` (boost) |
| Input difference that doubles the tail | | 66.7 mV | schematic | `make sim` (boost) |
| Untrimmed offset sigma, 50 samples | 1.5 mV (stretch) | 0.89 mV | schematic | `make sim` (offset) |

The boost is k = m s/(1 + 2s) with sense fingers of s = 1/8 and a mirror gain of m = 7.5, so k = 0.75 by design and 0.78 as measured against the side currents. The tail doubles at 67 mV of input difference at typical, 57 to 90 mV over the corners. Section 5 of the departures note explains the dead zone that moves it from the ideal 54 mV.

## 3. Using it

The project needs the sign-off tool `signoff`, besides ngspice, Yosys with read_slang, Python 3.11 with the packages of requirements.txt, and the IHP SG13G2 kit under $PDK_ROOT. `signoff run signoff/lyntap.toml` runs every bench at the four corners of the locked limits, with mismatch samples where a row asks for them, and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row not yet met and every part not built yet.

Two commands set the project to work:

```
make sim     # the whole circuit at typical, then the table of results
make test    # pytest, then signoff run signoff/lyntap.toml whole
```

Other targets rebuild the control netlist from its RTL (`make ctrl`), sweep the gm/ID tables and print the first-cut sizes beside those in the cells (`make sizing`), and print the operating point of the buffer at both ends of the input range at every corner (`make optable`).

## 4. Files

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, the generated control netlist, and the core and top levels |
| rtl | the control in SystemVerilog |
| scripts | Yosys script and the writer of the control netlist as SPICE of the kit's cells |
| sizing | gm/ID sweep and first-cut sizing |
| benches | ngspice decks of the sign-off rows |
| measure | settling, phase margin and DC error from the benches' waveforms |
| signoff | sign-off configuration, locked limits and the open items |
| tests | pytest cases, their inputs and the planted faults |
| doc | design review, design failures, departures from the published form, run times |
