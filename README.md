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

The table below gives the figures of the whole circuit at the typical corner (tt, 1.2 V, 27 C) and the worst over the four locked corners (typical, slow_cold, slow_hot and fast_hot). Every figure comes from the schematic, simulated in ngspice with the kit's models, junction areas and estimated wire loads, in the CI run of `make test` (`signoff run signoff/lyntap.toml`, from a clean clone). No core is drawn or extracted yet, and no model exists yet, so no figure comes from either.

| Figure | Limit | Typical | Worst over the corners |
|---|---|---|---|
| Channels routed to the pad within 8 mV | 4 | 4 | 4 at every corner |
| Settling of a 0.1 to 0.4 V step to 1 mV at the pad | 10 us | 3.58 us | 4.62 us (slow_hot) |
| Phase margin, 5 to 50 pF | 55 deg | 64.5 deg (50 pF) | 61.9 deg (fast_hot, 50 pF) |
| Wake-up from power-down to 1 mV at the pad | 30 us | 4.00 us | 4.97 us (fast_hot) |
| Enabled supply current, clk at 50 MHz | 16 uA | 10.96 uA | typical only |
| Control's share of the supply current | | 0.62 uA | typical only |
| DC error yield within 8 mV, 50 samples | 0.98 | | 1.00 at 1.08 V slow, -40 and 125 C (worst error 2.85 mV) |
| Leakage into a deselected node | 2 nA | | 0.56 nA (fast_hot) |
| Loop gain at DC, 0.3 V in (`signoff sim signoff/lyntap.toml stability`) | | 62.1 dB | 53.1 dB (fast_hot) |
| Boost factor k | 0.5 to 1 | 0.782 | 0.768 (slow_hot) |
| Largest over quiescent tail current | 2 | 3.49 | 3.12 (slow_hot) |
| Input difference that doubles the tail | stated | 66.7 mV | 57.0 to 90.4 mV |
| Untrimmed offset sigma, 50 samples (stretch) | 1.5 mV | 0.89 mV | typical only |
| Settling within 5 us at typical (stretch) | 5 us | 3.58 us | typical only |

The boost is k = m s/(1 + 2s) with sense fingers of s = 1/8 and a mirror gain of m = 7.5, so k = 0.75 by design and 0.78 as measured against the side currents. The tail doubles at 67 mV of input difference at typical. Departures from the published micropower op-amp (section 5) explains the dead zone of the rectifier, which moves that figure from the ideal 54 mV. The operating points, the planted boost fault, the bad-input case and the run times are in the Run record of the first circuit.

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
